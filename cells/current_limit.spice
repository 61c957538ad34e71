* TRANSMIT CURRENT LIMIT

.include gate_driver.spice

* One leg: the power NMOS's drain against a replica, read in the blanked on-phase
.subckt limit_leg AC GN PH TXB TRIPB VBAT GND

* replica and reference
* The replica shares the power NMOS's gate, so its on-resistance follows Rn over
* the corners, and the trip sits where both drains reach the same voltage (about
* 0.6 V at 1.3 A, tt). The reference current is VBAT less that voltage over a poly
* resistor. Its spread over the corners partly cancels the replica ratio's.
XREP REP GN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/248000 of the power NMOS's W/L, within the 20 um bin
XPREF RTOP TXB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference switch, far below the resistor
XRREF RTOP REP GND sky130_fd_pr__res_high_po_0p35 l=620 $ about 690 kOhm, 5.2 uA at 4.2 V, 1.3 A

* comparator
* The tail PMOS is switched by the phase, so the comparator draws only while
* its NMOS is on and nothing outside transmit.
XPT TAIL PHB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail of about 4 uA, OUTC past 1 V within about 10 ns
XPA DA AC TAIL VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input on the power drain, long for matching
XPB OUTC REP TAIL VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XPA
XNA DA DA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XNB OUTC DA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XNA
XNOFF OUTC PHB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds OUTC low while the phase is off
XIC OUTC CMPB VBAT GND gd_inv wp=0.42 wn=1 lenp=4 lenn=0.5 $ skewed, trips near 1 V, below the top of OUTC's swing
XIO CMPB CMP VBAT GND gd_inv                              $ minimum logic

* blanking
* BLANK rises through a weak pull-up about 10 ns after PH, and falls at once.
XIP PH PHB VBAT GND gd_inv                                $ minimum logic
XPK1 BM PHB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 10 ns from GN to WINDOW
XPK2 BLANK PHB BM VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the pull-up
XNK BLANK PHB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties BLANK within 1 ns
XIB BLANK BLANKB VBAT GND gd_inv wp=0.42 wn=0.42 lenp=1 lenn=1 $ long, limits the crowbar on the slow edge
XIW BLANKB WINDOW VBAT GND gd_inv                         $ minimum logic

* trip: phase on, blanking over, drain above the replica
XTR PH WINDOW CMP TRIPB VBAT GND gd_nand3                 $ minimum logic

* ESTIMATED WIRE LOAD
CWREP REP GND 10f
CWRTOP RTOP GND 2f
CWTAIL TAIL GND 5f
CWDA DA GND 3f
CWOUTC OUTC GND 3f
CWCMPB CMPB GND 2f
CWCMP CMP GND 2f
CWPHB PHB GND 5f
CWBM BM GND 1f
CWBLANK BLANK GND 3f
CWBLANKB BLANKB GND 2f
CWWINDOW WINDOW GND 2f
CWTRIPB TRIPB GND 5f
.ends limit_leg

.subckt current_limit AC1 AC2 GN1 GN2 PH1 PH2 TX TRIP VBAT GND
XIT TX TXB VBAT GND gd_inv                               $ two reference switches
XLEG1 AC1 GN1 PH1 TXB TRIP1B VBAT GND limit_leg
XLEG2 AC2 GN2 PH2 TXB TRIP2B VBAT GND limit_leg
XOR TRIP1B TRIP2B TRIP VBAT GND gd_nand2                  $ minimum logic

* ESTIMATED WIRE LOAD
* Kelvin sense from each switch drain, and the taps of the gate and phase lines
CWAC1 AC1 GND 20f
CWAC2 AC2 GND 20f
CWGN1 GN1 GND 20f
CWGN2 GN2 GND 20f
CWPH1 PH1 GND 20f
CWPH2 PH2 GND 20f
CWTXB TXB GND 10f

.ends current_limit
