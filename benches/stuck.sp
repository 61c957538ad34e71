* Belcoil parking with one PMOS gate held 2 V below the battery

* BATTERY
VBAT vbat_src 0 PWL(0 0 0.4u {vdd})
RBAT vbat_src VBAT 50m
CBAT VBAT 0 1u

* HOST PINS
* receive, then PD raised at 1.0 us, through 1 kOhm with 2 ns edges
VMODE mode_src 0 0
RMODE mode_src MODE 1k
VPD pd_src 0 PWL(0 0 1.0u 0 1.002u {vdd})
RPD pd_src PD 1k
RCLK 0 CLK 1k

* BIAS, END OF CHARGE AND CURRENT LIMIT
* BIASOK stands in for the reference, EOC and the limit's TRIP stay low
VBOK bok_src 0 PWL(0 0 0.6u 0 0.602u {vdd})
RBOK bok_src BIASOK 1k
REOC 0 EOC 1k
RTRIP 0 TRIP 1k
RIB1 IB1 ib1_sink 470k
XIB1 ib1_sink RX 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
RIB2 IB2 ib2_sink 470k
XIB2 ib2_sink RX 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1

* CONTROL AND DRIVERS
* Leg 1's high-side driver is missing and its PMOS gate is held 2 V below
* VBAT, as a driver that never pulls the gate up would leave it.
XMC MODE PD EOC BIASOK TRIP GN1 GN2 GP1 GP2 RX TX FORCE1 FORCE2 HOLD ENC VBAT 0 mode_control
XNO CLK TX GN1 GN2 GP1 GP2 PH1N PH2N PH1P PH2P VBAT 0 nonoverlap
VSTUCK stuck VBAT -2
RSTUCK stuck GP1 100
XHS2 PH2P AC1 GP2 TX HOLD VBAT 0 highside_driver
XAD1 AC1 GN1 GN2 PH1N TX FORCE1 ENC IB1 VBAT 0 active_diode
XAD2 AC2 GN2 GN1 PH2N TX FORCE2 ENC IB2 VBAT 0 active_diode
XPP AC1 AC2 GP1 GP2 VBAT power_pmos
CWF1 FORCE1 0 50f
CWF2 FORCE2 0 50f
CWH HOLD 0 0.1p
CWE ENC 0 0.1p
CWT TX 0 0.1p

* TANK
* series coil and capacitor with 40 Ohm of termination, undriven
LT AC1 t1 560n
CT t1 t2 1n
RT t2 t3 0.35
RTERM t3 AC2 40

.options klu
.save v(VBAT) v(GN1) v(GN2) v(GP1) v(FORCE1) v(FORCE2)

.control
set num_threads=1
tran 1n 1.5u 0 1n

* The run measures the last 0.3 us, well after the park's entry.
let vlast = v(VBAT)[length(v(VBAT))-1]
let gn1_high = 99
let gn2_low = -99
meas tran gn1_high max v(GN1) from=1.2u to=1.5u
meas tran gn2_low min v(GN2) from=1.2u to=1.5u

* leg 1 stays off with its PMOS on, and leg 2 still shorts the coil
let stuck_leg_v = gn1_high
let parked_leg_drop_v = vlast - gn2_low
echo "stuck_leg_v = $&stuck_leg_v"
echo "parked_leg_drop_v = $&parked_leg_drop_v"
.endc
.end
