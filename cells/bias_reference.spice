* BIAS REFERENCE

.subckt bias_reference VBAT EN IBC1 IBC2 IBE BIASOK GND

* ENABLE
* minimum-size inverter, it drives four small gates
XIE1 ENB EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIE2 ENB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BETA MULTIPLIER
* PMOS mirror, long channel for matching of the two branches
XMP1 NB PB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 PB PB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* unit NMOS, weak inversion at 2.4 uA
XMN1 NB NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four units against one set the PTAT voltage across XRC
XMN2A PB NB DEG GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2B PB NB DEG GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2C PB NB DEG GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2D PB NB DEG GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 25 kOhm sets 2.3 uA a branch. HV n-diffusion in place of high_po: its +1.4e-3/K and
* 10% process spread keep the PTAT current within 0.83 to 1.20 times its tt value.
XRC DEG GND GND sky130_fd_pr__res_generic_nd__hv w=1 l=225

* off state, gates at their rails, minimum size as they carry no current
XOFP PB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFN NB ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds DEG at GND while disabled, 2/0.5 for a few kOhm against XRC. Without it the falling
* NB drags DEG 0.15 V below GND through the XMN2 gates, and the transient stops in the 11v0
* junction model of XRC there.
XOFD DEG ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* F is held high while disabled, so the injection starts at the enable edge. Minimum size.
XSH F EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A stack of long devices keeps the pull-up near 1 uA, under half of the 2.4 uA that XSD
* sinks, so F falls once the core passes about 40% of its current.
XSU1 F ENB SU1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2 SU1 ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the unit, pulls F low once the core runs
XSD F NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pulls the PMOS mirror on until then, open while disabled. 2/1 starts the core within
* 0.3 us, at the cost of a short current overshoot at the outputs.
XSI PB F SI GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSE SI EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SINKS
* twice the unit, 5 uA each
XO1 IBC1 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XO2 IBC2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XO3 IBE NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* BATTERY LEVEL
* 1.4 MOhm, 5/11 of VBAT, 2.6 uA at 3.7 V, open while disabled. The switch adds 0.1%.
XRD1 VBAT TAP GND sky130_fd_pr__res_high_po w=0.69 l=1620
XRD2 TAP DB GND sky130_fd_pr__res_high_po w=0.69 l=1350
XRDS DB EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XSP copies the branch current. XSN, a copy of the unit, takes it once TAP exceeds its VGS
* plus the drop on XRS.
XSP E PB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSN E TAP SRC GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 103 kOhm, 0.24 V at tt. The same diffusion as XRC at 4.1 times its length, so this PTAT
* drop cancels the falling VGS and the trip holds over temperature.
XRS1 SRC HY GND sky130_fd_pr__res_generic_nd__hv w=1 l=825
XRS2 HY GND GND sky130_fd_pr__res_generic_nd__hv w=1 l=96
* shorts a tenth of the drop while BIASOK is high, about 0.15 V of hysteresis at VBAT
XHS HY BIASOK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIASOK
* enabled, core running (F low) and VBAT above the trip (E low). NOR3, PMOS stack 3x wider
XNA1 OK F GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 OK E GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 OK ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 OK F PA1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA2 PA1 E PA2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA3 PA2 ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The rising edge waits about 0.5 us while a core-mirrored 1 uA discharges 0.3 pF, so BIASOK
* follows the settled reference. The falling edge is immediate. XCDL returns to VBAT so that
* OKB follows the battery up from 0 V and BIASOK stays low on the way.
XDLN OKB OK DL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLS DL NB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDLP OKB OK VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCDL OKB VBAT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* line driver for 0.3 pF of wire and two gate loads
XB2N BIASOK OKB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P BIASOK OKB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOAD
* bias lines to the two active diodes and the EOC comparator, BIASOK to its two loads
CW1 IBC1 GND 0.3p
CW2 IBC2 GND 0.3p
CW3 IBE GND 0.3p
CW4 BIASOK GND 0.3p
.ends bias_reference
