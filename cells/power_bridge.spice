* POWER BRIDGE

* Two power PMOS, high side of both legs. Receive: gates coupled to the
* opposite AC node. Transmit: gates from the tri-state drivers.
.subckt power_pmos AC1 AC2 GP1 GP2 VBAT
* 11.6 mm: Rp 0.8 Ohm at VGS -3.0 V, ss_hot (1.0 Ohm budget)
XMP1 AC1 GP1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=11600 l=0.5 nf=1160 ad=3364 as=3364 pd=673 ps=673
XMP2 AC2 GP2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=11600 l=0.5 nf=1160 ad=3364 as=3364 pd=673 ps=673

* ESTIMATED WIRE LOAD
* drain straps to the bridge pads, 0.6 pF each
CW1 AC1 0 0.6p
CW2 AC2 0 0.6p
* gate bus along 1160 fingers, 0.4 pF each
CWG1 GP1 0 0.4p
CWG2 GP2 0 0.4p
.ends power_pmos

* Power NMOS of one leg, the active diode's switch.
.subckt power_nmos AC GN GND
* 4.9 mm: Rn 0.59 Ohm at VGS 3.0 V, ss_hot (0.7 Ohm budget)
XMN AC GN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4900 l=0.5 nf=490 ad=1421 as=1421 pd=284 ps=284
* The drain straps and gate bus are drawn in layout/active_diode.tcl, so the
* extracted netlist carries their capacitance and none is estimated here.
.ends power_nmos
