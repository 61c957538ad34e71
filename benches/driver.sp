Belcoil gate drivers and non-overlap into the power bridge, transmitting

* BATTERY
VBAT vbat_src 0 {vdd}
RBAT vbat_src VBAT 50m
CBAT VBAT 0 1u

* MODE CONTROL LEVELS
* transmit selected, HOLD, FORCE and ENC low, each through 1 kOhm
VTX tx_src 0 {vdd}
RTX tx_src TX 1k
VHOLD hold_src 0 0
RHOLD hold_src HOLD 1k
VFORCE force_src 0 0
RFORCE force_src FORCE 1k
VENC enc_src 0 0
RENC enc_src ENC 1k

* The bias reference is off in transmit: its output device is held off.
XIB1 IB1 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XIB2 IB2 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1

* CLOCK
* 6.78 MHz from the host, 2 ns edges through 100 Ohm
.param period = {1/6.78e6}
VCLK clk_src 0 PULSE(0 {vdd} 20n 2n 2n {period/2-2n} {period})
RCLK clk_src CLK 100

* DRIVERS
XNO CLK TX GN1 GN2 GP1 GP2 PH1N PH2N PH1P PH2P VBAT 0 nonoverlap
XHS1 PH1P AC2 GP1 TX HOLD VBAT 0 highside_driver
XHS2 PH2P AC1 GP2 TX HOLD VBAT 0 highside_driver
XAD1 AC1 GN1 GN2 PH1N TX FORCE ENC IB1 VBAT 0 active_diode
XAD2 AC2 GN2 GN1 PH2N TX FORCE ENC IB2 VBAT 0 active_diode

* BRIDGE
XPP AC1 AC2 GP1 GP2 VBAT power_pmos

* TANK
* series coil and capacitor with 40 Ohm of termination
LT AC1 t1 560n
CT t1 t2 1n
RT t2 t3 0.35
RTERM t3 AC2 40

.save v(GN1) v(GN2) v(GP1) v(GP2) v(VBAT) v(vbat_src) v(t3) v(AC2) i(VBAT)

* 3.5 cycles of settling, then the 10 cycles that the post step measures
.control
set num_threads=1
tran 1n 2.0u
let pbat = -v(vbat_src)*i(VBAT)
let ptank = (v(t3)-v(AC2))^2/40
let gn1 = v(GN1)
let gn2 = v(GN2)
let gp1 = v(GP1)
let gp2 = v(GP2)
let vbat = v(VBAT)
let freq = 6.78e6 + 0*time
set wr_vecnames
set wr_singlescale
wrdata tx.dat pbat ptank gn1 gn2 gp1 gp2 vbat freq
.endc
.end
