* LOGIC PRIMITIVES
* Every gate runs from VBAT on g5v0d10v5 devices. The callers set the widths.
* Junction areas take 0.29 um of diffusion beside each gate edge.

.subckt gd_inv A Y VBAT GND wp=1 wn=0.5 lenp=0.5 lenn=0.5 nfp=1 nfn=1
XP Y A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lenp} nf={nfp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*nfp} ps={2*wp+0.58*nfp} $ set by the caller
XN Y A GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lenn} nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn} $ set by the caller
.ends gd_inv

.subckt gd_nand2 A B Y VBAT GND wp=1 wn=1
XPA Y A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XPB Y B VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XNA Y A mid GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of two
XNB mid B GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of two
.ends gd_nand2

.subckt gd_nand3 A B C Y VBAT GND wp=1 wn=1.5
XPA Y A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XPB Y B VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XPC Y C VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XNA Y A mid1 GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of three
XNB mid1 B mid2 GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of three
XNC mid2 C GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of three
.ends gd_nand3

.subckt gd_nand4 A B C D Y VBAT GND wp=1 wn=2
XPA Y A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XPB Y B VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XPC Y C VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XPD Y D VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller
XNA Y A mid1 GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of four
XNB mid1 B mid2 GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of four
XNC mid2 C mid3 GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of four
XND mid3 D GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller, stack of four
.ends gd_nand4

.subckt gd_nor2 A B Y VBAT GND wp=2 wn=0.5
XPA mid A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller, stack of two
XPB Y B mid VBAT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the caller, stack of two
XNA Y A GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller
XNB Y B GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller
.ends gd_nor2

* Inverting Schmitt trigger, for the host pins and the slow RC nodes
.subckt gd_schmitt A Y VBAT GND
XP1 p1 A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, centres the window
XP2 Y A p1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XP3 p1 Y GND VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XP1, sets the falling threshold
XN1 n1 A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XN2 Y A n1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XN3 n1 Y VBAT GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of XN1, sets the rising threshold
.ends gd_schmitt

* Rising edge delayed by the RC, falling edge passed at once
.subckt gd_delay_rise IN OUT VBAT GND rl=100 cw=10
XI IN INB VBAT GND gd_inv wp=1 wn=1                       $ minimum logic
XP charge INB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ far below the resistor
XR charge ramp GND sky130_fd_pr__res_high_po_0p35 l={rl}  $ set by the caller
XN ramp INB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the capacitor within a few ns
XC ramp GND sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}      $ set by the caller
XS ramp LATE VBAT GND gd_schmitt
XO LATE INB OUT VBAT GND gd_nor2 wp=2 wn=1                $ minimum logic
.ends gd_delay_rise

* One quarter of a pin pull-down: eight 20 um devices in series, gates at VBAT
.subckt gd_pulldown TOP BOTTOM VBAT GND
XN0 TOP VBAT s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, longest binned length
XN1 s1 VBAT s2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
XN2 s2 VBAT s3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
XN3 s3 VBAT s4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
XN4 s4 VBAT s5 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
XN5 s5 VBAT s6 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
XN6 s6 VBAT s7 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
XN7 s7 VBAT BOTTOM GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN0
.ends gd_pulldown


* LOW-SIDE DRIVER

.subckt lowside_driver IN PH SEL FORCE GN VBAT GND

* SELECT
XMPS SELB SEL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNS SELB SEL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* MUX
* DB = !(FORCE | SEL & PH | !SEL & IN). The receive path, IN through
* XMPI, is sized for the turn-off edge.
XMPF M1 FORCE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack of three on the turn-off edge
XMPSA M2 SEL M1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack of three
XMPP M2 PH M1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack of three
XMPSB DB SELB M2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack of three
XMPI DB IN M2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack of three
XMNF DB FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNSA DB SEL N1 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two
XMNP N1 PH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two
XMNSB DB SELB N2 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two
XMNI N2 IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two

* TAPER
XMP1 E DB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5x up from the mux
XMN1 E DB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5x up from the mux

* SPLIT PRE-DRIVER
* The pull-up reaches P first and the pull-down reaches N first, with the
* transmission gate between them, so the output PMOS is already off when
* the output NMOS turns on, and the other way round.
XMP2 P E VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 5x, drives both output gates on the turn-off edge
XMN2 N E GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 5x
XMTN N VBAT P GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ skew against shoot-through, about 0.1 ns into N
XMTP N GND P VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ skew against shoot-through

* OUTPUT STAGE
XMPO GN P VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=23 ps=23 $ GN rise within 1.5 ns into 10 pF
XMNO GN N GND GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=12 ps=12 $ GN fall below threshold within 0.5 ns
.ends lowside_driver

* HIGH-SIDE DRIVER

.subckt highside_driver PH GX GP TXEN HOLD VBAT GND

* control inverses
XIH HOLD HOLDB VBAT GND gd_inv wp=2 wn=1                  $ one NAND input
XIP PH PHB VBAT GND gd_inv wp=4 wn=2                      $ one NAND input, light load on the phase line

* pull-down path: transmit, PH high, and the pull-up seen off
XND PH TXEN HOLDB UPOFF DOWNB VBAT GND gd_nand4 wp=2 wn=6 $ drives a 6 um inverter
XD1 DOWNB DOWN1 VBAT GND gd_inv wp=4 wn=2                 $ fan-out 4
XD2 DOWN1 DOWN2B VBAT GND gd_inv wp=16 wn=6               $ fan-out 4
XD3 DOWN2B DOWN VBAT GND gd_inv wp=60 wn=20 nfp=6 nfn=2   $ 0.6 pF gate of the pull-down in well under 1 ns
XSD DOWN DOWNOFF VBAT GND gd_inv wp=1 wn=4                $ skewed, trips near 1 V

* pull-up path: transmit with PH low, or HOLD, each once the pull-down is seen off
XNU TXEN PHB DOWNOFF AWAYB VBAT GND gd_nand3 wp=4 wn=6    $ fan-out 4
XHU HOLD DOWNOFF HELDB VBAT GND gd_nand2 wp=4 wn=4        $ fan-out 4
XU1 HELDB AWAYB UPN VBAT GND gd_nand2 wp=32 wn=32         $ fan-out 4 into the gate buffer
XU2 UPN UPB VBAT GND gd_inv wp=200 wn=66 nfp=20 nfn=6     $ 2 pF gate of the pull-up in under 1 ns
XSU UPB UPOFFB VBAT GND gd_inv wp=8 wn=0.42 lenn=1        $ skewed, trips near VBAT - 1.2 V
XSV UPOFFB UPOFF VBAT GND gd_inv wp=2 wn=1                $ one NAND input

* output stage
* In receive both halves are steered off through the paths above, with no series
* device in the stack.
* The pull-up holds GP while HOLD is high and the NMOS of the leg is forced
* on under a driven coil: the AC node then falls by about 5 V in 0.25 ns and
* pulls GP down through the power PMOS's gate-drain overlap. At 600 um it
* let GP dip 0.69 V below VBAT.
XMU GP UPB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=290 as=290 pd=117 ps=117 $ holds GP within 0.45 V of VBAT through the forced turn-on
XMD GP DOWN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=87 as=87 pd=35 ps=35 $ 22 pF down through 1 V in about 1 ns at 3.0 V

* coupling switch enable
* The switch opens at once and closes about 2 ns late: weak devices slow the closing
* edge, so that the gap of a few tens of ps between HOLD falling and TXEN rising on
* entry to transmit leaves it open.
XCO TXEN HOLD OPENB VBAT GND gd_nor2 wp=4 wn=2            $ minimum logic
XCI OPENB OPEN VBAT GND gd_inv wp=8 wn=4                  $ fan-out 3
XCN OPEN CPL VBAT GND gd_inv wp=2 wn=20 nfn=2             $ opens in 0.3 ns, 2 um pull-up delays the close
XCP CPL CPLB VBAT GND gd_inv wp=40 wn=2 nfp=4             $ opens in 0.3 ns, 2 um pull-down delays the close

* coupling switch
* The AC node swings from -0.7 V to VBAT + 0.7 V. The NMOS passes the low half and
* the PMOS the high half, and their body diodes only parallel those of the bridge.
XSN GP CPL GX GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=24 ps=24 $ with XSP, GP within 0.6 ns of GX at 3.0 V
XSP GP CPLB GX VBAT sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=47 ps=47 $ strong near VBAT, where the power PMOS switches

* ESTIMATED WIRE LOAD
* opposite AC node across the bridge to the switch
CWGX GX GND 0.1p
.ends highside_driver


* NON-OVERLAP

.subckt nonoverlap CLK EN GN1 GN2 GP1 GP2 PH1N PH2N PH1P PH2P VBAT GND

* clock input
XC1 CLK CLKB VBAT GND gd_inv wp=4 wn=2                    $ light load on the host line
XC2 CLKB CLKA VBAT GND gd_inv wp=8 wn=4                   $ two NAND3 inputs

* gate sensing
* NMOS gates are read by inverters skewed low (about 1 V) and PMOS gates by inverters
* skewed high (about VBAT - 1.2 V), so that each phase waits for the other switch of
* its leg to be off.
XSN1 GN1 N1OFFA VBAT GND gd_inv wp=1 wn=4                 $ skewed, trips near 1 V
XSN2 GN2 N2OFFA VBAT GND gd_inv wp=1 wn=4                 $ skewed, trips near 1 V
XSP1 GP1 P1ONB VBAT GND gd_inv wp=8 wn=0.42 lenn=1        $ skewed, trips near VBAT - 1.2 V
XSP2 GP2 P2ONB VBAT GND gd_inv wp=8 wn=0.42 lenn=1        $ skewed, trips near VBAT - 1.2 V

* dead-time margin
* Two more stages on every sensed gate keep the dead time above 1 ns at ff_hot.
XDN1 N1OFFA N1ONA VBAT GND gd_inv                         $ minimum logic
XDN2 N2OFFA N2ONA VBAT GND gd_inv                         $ minimum logic
XEN1 N1ONA N1OFF VBAT GND gd_inv wp=2 wn=1                $ two NAND3 inputs
XEN2 N2ONA N2OFF VBAT GND gd_inv wp=2 wn=1                $ two NAND3 inputs
XDP1 P1ONB P1OFFA VBAT GND gd_inv                         $ minimum logic
XDP2 P2ONB P2OFFA VBAT GND gd_inv                         $ minimum logic
XEP1 P1OFFA P1ONC VBAT GND gd_inv                         $ minimum logic
XEP2 P2OFFA P2ONC VBAT GND gd_inv                         $ minimum logic
XBP1 P1ONC P1OFF VBAT GND gd_inv wp=2 wn=1                $ one NAND3 input
XBP2 P2ONC P2OFF VBAT GND gd_inv wp=2 wn=1                $ one NAND3 input

* phase A: CLK high, PMOS 1 and NMOS 2
XA1 CLKA EN N1OFF PH1PB VBAT GND gd_nand3 wp=3 wn=6       $ fan-out 4
XA2 CLKA EN P2OFF PH2NB VBAT GND gd_nand3 wp=3 wn=6       $ fan-out 4
XO1P PH1PB PH1P VBAT GND gd_inv wp=24 wn=12               $ 0.1 pF line to the high-side mux
XO2N PH2NB PH2N VBAT GND gd_inv wp=24 wn=12               $ 0.1 pF line to the low-side mux

* phase B: CLK low, PMOS 2 and NMOS 1
XB2 CLKB EN N2OFF PH2PB VBAT GND gd_nand3 wp=3 wn=6       $ fan-out 4
XB1 CLKB EN P1OFF PH1NB VBAT GND gd_nand3 wp=3 wn=6       $ fan-out 4
XO2P PH2PB PH2P VBAT GND gd_inv wp=24 wn=12               $ 0.1 pF line to the high-side mux
XO1N PH1NB PH1N VBAT GND gd_inv wp=24 wn=12               $ 0.1 pF line to the low-side mux

* ESTIMATED WIRE LOAD
* phase lines out to the four drivers, gate sense lines in from the four gate buses
CWP1 PH1P GND 0.1p
CWP2 PH2P GND 0.1p
CWN1 PH1N GND 0.1p
CWN2 PH2N GND 0.1p
CWSN1 GN1 GND 50f
CWSN2 GN2 GND 50f
CWSP1 GP1 GND 50f
CWSP2 GP2 GND 50f
.ends nonoverlap


* MODE CONTROL

.subckt mode_control MODE PD EOC BIASOK TRIP GN1 GN2 GP1 GP2 RX TX FORCE1 FORCE2 HOLD ENC VBAT GND

* pin pull-downs
* Each pin is pulled down through 640 um of minimum-width channel with its gates at
* VBAT, with no bias. Three sections passed 0.51 uA a pin at 4.2 V and -20 C, ff.
XLM1 MODE m1 VBAT GND gd_pulldown
XLM2 m1 m2 VBAT GND gd_pulldown
XLM3 m2 m3 VBAT GND gd_pulldown
XLM4 m3 GND VBAT GND gd_pulldown
XLP1 PD p1 VBAT GND gd_pulldown
XLP2 p1 p2 VBAT GND gd_pulldown
XLP3 p2 p3 VBAT GND gd_pulldown
XLP4 p3 GND VBAT GND gd_pulldown

* pin inputs
XSM MODE MODEB VBAT GND gd_schmitt
XSD PD PDB VBAT GND gd_schmitt
XIM MODEB MODEI VBAT GND gd_inv wp=2 wn=1                 $ five gate inputs
XID PDB PDI VBAT GND gd_inv wp=2 wn=1                     $ one gate input

* mode, late by the pass through the shorted state (about 150 ns)
XR1 MODEI mslowb VBAT GND gd_inv wp=1 wn=1                $ far below the resistor
XRM mslowb mramp GND sky130_fd_pr__res_high_po_0p35 l=500 $ 470 kOhm
XCM mramp GND sky130_fd_pr__cap_mim_m3_1 w=14 l=14        $ 0.4 pF, 190 ns with the resistor
XSL mramp MODEL VBAT GND gd_schmitt
XIL MODEL MODELB VBAT GND gd_inv wp=1 wn=1                $ minimum logic

* current-limit latch, set by TRIP, held clear unless transmit is requested
XK1 MODEI PDB TXREQB VBAT GND gd_nand2                    $ minimum logic
XK2 TXREQB LIMITB LIMIT VBAT GND gd_nor2                  $ minimum logic
XK3 TRIP LIMIT LIMITB VBAT GND gd_nor2                    $ minimum logic

* shorted-state request: PD, EOC in receive, the current limit, or a mode change in progress
XQ1 MODEI MODELB NEWTX VBAT GND gd_nand2                  $ minimum logic
XQ2 MODEB MODEL NEWRX VBAT GND gd_nand2                   $ minimum logic
XQ3 MODEB EOC FULLB VBAT GND gd_nand2                     $ minimum logic
XQ6 FULLB LIMITB STOP VBAT GND gd_nand2                   $ minimum logic
XQ7 STOP KEEP VBAT GND gd_inv                             $ minimum logic
XQ4 NEWTX NEWRX KEEP PDB SHORT VBAT GND gd_nand4          $ minimum logic
XQ5 SHORT SHORTB VBAT GND gd_inv wp=2 wn=1                $ two gate inputs

* HOLD: at once on a request, released only by the latch below
XH1 SHORTB RELEASED HOLDSEQ VBAT GND gd_nand2 wp=2 wn=2   $ fan-out 3
XH2 HOLDSEQ HOLDSEQB VBAT GND gd_inv wp=2 wn=1            $ three gate inputs
XH3 HOLDSEQB BOTHHIB HOLDI VBAT GND gd_nand2 wp=4 wn=4    $ fan-out 3
XH4 HOLDI HOLDIB VBAT GND gd_inv wp=8 wn=4                $ fan-out 5
XH5 HOLDIB HOLD VBAT GND gd_inv wp=40 wn=20 nfp=4 nfn=2   $ two high-side drivers and the bus, 0.3 pF in 0.2 ns

* FORCE request: about 35 ns after HOLD is seen high
XF1 SHORT HOLD FORCEPB VBAT GND gd_nand2                  $ minimum logic
XF2 FORCEPB FORCEP VBAT GND gd_inv                        $ minimum logic
XF3 FORCEP FORCEI VBAT GND gd_delay_rise rl=160 cw=11     $ 150 kOhm and 0.24 pF

* PMOS gate sensing
* Each leg's NMOS is forced on only once its own PMOS gate is seen within about
* 1.2 V of VBAT, and then stays forced until the request falls. A gate that
* never rises keeps only its own leg off, so the other leg still shorts the coil.
XS1 GP1 P1FAR VBAT GND gd_inv wp=8 wn=0.42 lenn=1         $ skewed, trips near VBAT - 1.2 V
XS2 GP2 P2FAR VBAT GND gd_inv wp=8 wn=0.42 lenn=1         $ skewed, trips near VBAT - 1.2 V

* FORCE1
* The request drives the NAND's device at GND. On the device at the output its rising
* edge shared the output's charge with the stack's middle node, and the dip set the
* latch with the PMOS gate still far from VBAT (stuck bench, tt).
XF11 P1FAR F1N HELD1 VBAT GND gd_nand2                    $ minimum logic
XF12 HELD1 FORCEI F1N VBAT GND gd_nand2 wp=2 wn=2         $ fan-out 3, the request on the device at GND
XF13 F1N F1 VBAT GND gd_inv wp=4 wn=2                     $ fan-out 4
XF14 F1 F1B VBAT GND gd_inv wp=12 wn=6                    $ fan-out 3
XF15 F1B FORCE1 VBAT GND gd_inv wp=40 wn=20 nfp=4 nfn=2   $ low-side mux, comparator resets and the line

* FORCE2
XF21 P2FAR F2N HELD2 VBAT GND gd_nand2                    $ minimum logic
XF22 HELD2 FORCEI F2N VBAT GND gd_nand2 wp=2 wn=2         $ fan-out 3, the request on the device at GND
XF23 F2N F2 VBAT GND gd_inv wp=4 wn=2                     $ fan-out 4
XF24 F2 F2B VBAT GND gd_inv wp=12 wn=6                    $ fan-out 3
XF25 F2B FORCE2 VBAT GND gd_inv wp=40 wn=20 nfp=4 nfn=2   $ low-side mux, comparator resets and the line

* NMOS gate sensing
XG1 GN1 N1LOW VBAT GND gd_inv wp=1 wn=4                   $ skewed, trips near 1 V
XG2 GN2 N2LOW VBAT GND gd_inv wp=1 wn=4                   $ skewed, trips near 1 V
XG3 N1LOW N2LOW BOTHLOWB VBAT GND gd_nand2                $ minimum logic
XG4 GN1 N1HIGHB VBAT GND gd_inv wp=2 wn=1                 $ trips near mid-rail
XG5 GN2 N2HIGHB VBAT GND gd_inv wp=2 wn=1                 $ trips near mid-rail
XG6 N1HIGHB N2HIGHB BOTHHI VBAT GND gd_nor2               $ minimum logic
XG7 BOTHHI BOTHHIB VBAT GND gd_inv                        $ minimum logic

* release latch, cleared by the request or FORCE, set by both NMOS gates low
XL1 SHORT FORCEI CLEARB VBAT GND gd_nor2                  $ minimum logic
XL2 CLEARB CLEAR VBAT GND gd_inv                          $ minimum logic
XL3 BOTHLOWB CLEAR SETI VBAT GND gd_nor2                  $ minimum logic
XL4 SETI SEEN SEENB VBAT GND gd_nor2                      $ minimum logic
XL5 SEENB CLEAR SEEN VBAT GND gd_nor2                     $ minimum logic

* blanking: about 100 ns from both gates low to the release
XL6 SEEN RELEASED VBAT GND gd_delay_rise rl=500 cw=10     $ 470 kOhm and 0.2 pF

* outputs
* TX and ENC are taken from the release one stage behind HOLD, so that on every
* transition HOLD rises before they fall and falls before they rise.
XT1 HOLDSEQB MODEL TXB VBAT GND gd_nand2                  $ minimum logic
XT2 TXB TX1 VBAT GND gd_inv wp=4 wn=2                     $ fan-out 4
XT3 TX1 TX1B VBAT GND gd_inv wp=12 wn=6                   $ fan-out 3
XT4 TX1B TX VBAT GND gd_inv wp=40 wn=20 nfp=4 nfn=2       $ non-overlap, four muxes and the bus
XE1 HOLDSEQB BIASOK MODEB MODELB ENCB VBAT GND gd_nand4   $ minimum logic
XE2 ENCB ENC1 VBAT GND gd_inv wp=2 wn=1                   $ fan-out 3
XE3 ENC1 ENC1B VBAT GND gd_inv wp=6 wn=3                  $ fan-out 3
XE4 ENC1B ENC VBAT GND gd_inv wp=16 wn=8                  $ two comparator enables and the bus
XX1 PDI MODEI RX1 VBAT GND gd_nor2 wp=4 wn=1              $ minimum logic
XX2 RX1 RX1B VBAT GND gd_inv wp=2 wn=1                    $ fan-out 4
XX3 RX1B RX VBAT GND gd_inv wp=8 wn=4                     $ bias reference enable

* ESTIMATED WIRE LOAD
* NMOS and PMOS gate sense lines from both legs, and the trip line from the current limit
CWG1 GN1 GND 50f
CWG2 GN2 GND 50f
CWP1 GP1 GND 50f
CWP2 GP2 GND 50f
CWTRIP TRIP GND 50f
* short local wires of the FORCE latches
CWS1 P1FAR GND 5f
CWS2 P2FAR GND 5f
CWH1 HELD1 GND 5f
CWH2 HELD2 GND 5f
CWN1 F1N GND 5f
CWN2 F2N GND 5f
CWD1 F1 GND 5f
CWD2 F2 GND 5f
CWB1 F1B GND 5f
CWB2 F2B GND 5f
* release and limit latches
* Unloaded, the release latch flipped within one 0.7 ns time step at a gate's
* fall with no input, and the receiver parked for 80 ns (rx, ff_hot, 4.2 V).
CWR1 SEEN GND 5f
CWR2 SEENB GND 5f
CWK1 LIMIT GND 5f
CWK2 LIMITB GND 5f
.ends mode_control
