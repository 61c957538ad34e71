Belcoil mode control sequences through the shorted state, with the drivers and bridge

* BATTERY
* ramps from 0 V with the host unpowered, then holds
VBAT vbat_src 0 PWL(0 0 0.4u {vdd})
RBAT vbat_src VBAT 50m
CBAT VBAT 0 1u

* HOST PINS
* Each pin is driven through 1 kOhm with 2 ns edges. Both start low, as an
* unpowered host leaves them. PD is raised at 1.4 us and MODE at 2.4 us, and the
* clock starts just before transmit is requested.
VMODE mode_src 0 PWL(0 0 2.4u 0 2.402u {vdd} 3.1u {vdd} 3.102u 0)
RMODE mode_src MODE 1k
VPD pd_src 0 PWL(0 0 1.4u 0 1.402u {vdd} 1.9u {vdd} 1.902u 0)
RPD pd_src PD 1k
.param period = {1/6.78e6}
VCLK clk_src 0 PULSE(0 {vdd} 2.3u 2n 2n {period/2-2n} {period})
RCLK clk_src CLK 100

* BIAS AND END OF CHARGE
* BIASOK and EOC stand in for the reference and the trip. BIASOK is dropped
* while the bias is off (transmit, parked) and returns 0.3 to 0.4 us after RX.
* EOC is high from 0.8 us to 1.1 us.
VBOK bok_src 0 PWL(0 0 0.6u 0 0.602u {vdd} 1.45u {vdd} 1.452u 0 2.2u 0 2.202u {vdd} 2.45u {vdd} 2.452u 0 3.5u 0 3.502u {vdd})
RBOK bok_src BIASOK 1k
VEOC eoc_src 0 PWL(0 0 0.8u 0 0.802u {vdd} 1.1u {vdd} 1.102u 0)
REOC eoc_src EOC 1k

* Comparator bias: a 5 uA sink switched by RX
RIB1 IB1 ib1_sink 470k
XIB1 ib1_sink RX 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
RIB2 IB2 ib2_sink 470k
XIB2 ib2_sink RX 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1

* CONTROL AND DRIVERS
XMC MODE PD EOC BIASOK TRIP GN1 GN2 GP1 GP2 RX TX FORCE1 FORCE2 HOLD ENC VBAT 0 mode_control
XNO CLK TX GN1 GN2 GP1 GP2 PH1N PH2N PH1P PH2P VBAT 0 nonoverlap
XHS1 PH1P AC2 GP1 TX HOLD VBAT 0 highside_driver
XHS2 PH2P AC1 GP2 TX HOLD VBAT 0 highside_driver
XAD1 AC1 GN1 GN2 PH1N TX FORCE1 ENC IB1 VBAT 0 active_diode
XAD2 AC2 GN2 GN1 PH2N TX FORCE2 ENC IB2 VBAT 0 active_diode
XPP AC1 AC2 GP1 GP2 VBAT power_pmos
XLIMIT AC1 AC2 GN1 GN2 PH1N PH2N TX TRIP VBAT 0 current_limit

* estimated wire load of the control lines to both legs, FORCE to one each
CWF1 FORCE1 0 50f
CWF2 FORCE2 0 50f
CWH HOLD 0 0.1p
CWE ENC 0 0.1p
CWT TX 0 0.1p

* TANK
* series coil and capacitor with 40 Ohm of termination, undriven in receive
LT AC1 t1 560n
CT t1 t2 1n
RT t2 t3 0.35
RTERM t3 AC2 40

* KLU and a 1 ns step: at the default step of about 70 ns the drawn cell left
* HOLD set at ff_hot after the mode step, and the run found no release.
.options klu
.save v(VBAT) v(HOLD) v(FORCE1) v(FORCE2) v(TX) v(ENC) v(RX) v(GN1) v(GN2) v(GP1) v(GP2) i(VMODE) i(VPD)

.control
set num_threads=1
tran 1n 3.6u 0 1n

let half = v(VBAT)[length(v(VBAT))-1]/2

* The higher of the two FORCE lines rises with the earlier and falls with the
* later, so its edges give the worst lead and the worst gap.
let force = (v(FORCE1) + v(FORCE2) + abs(v(FORCE1) - v(FORCE2)))/2

* BREAK BEFORE MAKE AT EACH ENTRY: HOLD rises, then FORCE
let hold_eoc = -1
let force_eoc = -2
meas tran hold_eoc when v(HOLD)=$&half rise=1 from=0.7u to=1.0u
meas tran force_eoc when force=$&half rise=1 from=0.7u to=1.0u
let hold_up = -1
let force_up = -2
meas tran hold_up when v(HOLD)=$&half rise=1 from=2.3u to=2.6u
meas tran force_up when force=$&half rise=1 from=2.3u to=2.6u
let hold_down = -1
let force_down = -2
meas tran hold_down when v(HOLD)=$&half rise=1 from=3.05u to=3.3u
meas tran force_down when force=$&half rise=1 from=3.05u to=3.3u
let hold_park = -1
let force_park = -2
meas tran hold_park when v(HOLD)=$&half rise=1 from=1.3u to=1.6u
meas tran force_park when force=$&half rise=1 from=1.3u to=1.6u

* AT EACH EXIT: FORCE falls, then HOLD
let free_eoc = -1
let drop_eoc = -2
meas tran free_eoc when force=$&half fall=1 from=1.0u to=1.4u
meas tran drop_eoc when v(HOLD)=$&half fall=1 from=1.0u to=1.4u
let free_up = -1
let drop_up = -2
meas tran free_up when force=$&half fall=1 from=2.5u to=3.05u
meas tran drop_up when v(HOLD)=$&half fall=1 from=2.5u to=3.05u
let free_down = -1
let drop_down = -2
meas tran free_down when force=$&half fall=1 from=3.1u to=3.6u
meas tran drop_down when v(HOLD)=$&half fall=1 from=3.1u to=3.6u
let free_park = -1
let drop_park = -2
meas tran free_park when force=$&half fall=1 from=1.8u to=2.3u
meas tran drop_park when v(HOLD)=$&half fall=1 from=1.8u to=2.3u

* ORDER OF THE MODE OUTPUTS AGAINST HOLD
let tx_on = -2
let tx_off = -2
meas tran tx_on when v(TX)=$&half rise=1 from=2.5u to=3.05u
meas tran tx_off when v(TX)=$&half fall=1 from=3.05u to=3.3u
let enc_on = -2
meas tran enc_on when v(ENC)=$&half rise=1 from=1.1u to=1.4u

* BLANKING: last NMOS gate below 1 V to HOLD falling, at PD release
let low1 = -1
let low2 = -1
meas tran low1 when v(GN1)=1.0 fall=1 from=1.8u to=2.3u
meas tran low2 when v(GN2)=1.0 fall=1 from=1.8u to=2.3u

* SHOOT-THROUGH: time with both switches of a leg on
* A switch counts as on at about 15 nA/um at ff_hot: 0.5 V from its rail
* for the NMOS and 0.65 V for the PMOS, whose thresholds there are 0.76 V
* and 0.97 V. Each PMOS must have switched, or the figure keeps its
* failing preset.
let on1 = (v(GN1) gt 0.5) * (v(GP1) lt (v(VBAT) - 0.65))
let on2 = (v(GN2) gt 0.5) * (v(GP2) lt (v(VBAT) - 0.65))
let both = on1 + on2
let overlap = 1
let gp1_low = 99
let gp2_low = 99
meas tran gp1_low min v(GP1) from=2.4u to=3.1u
meas tran gp2_low min v(GP2) from=2.4u to=3.1u
let vlast = v(VBAT)[length(v(VBAT))-1]
if (gp1_low lt (vlast - 0.65)) and (gp2_low lt (vlast - 0.65))
  meas tran overlap integ both from=0 to=3.6u
end

let hold_lead_ns = 1e9 * min(min(force_eoc - hold_eoc, force_up - hold_up), min(force_down - hold_down, force_park - hold_park))
let release_gap_ns = 1e9 * min(min(drop_eoc - free_eoc, drop_up - free_up), min(drop_down - free_down, drop_park - free_park))
let pass_up_ns = 1e9 * (free_up - force_up)
let pass_down_ns = 1e9 * (free_down - force_down)
let tx_lag_ns = 1e9 * min(tx_on - drop_up, tx_off - hold_down)
let enc_lag_ns = 1e9 * (enc_on - drop_eoc)
let blank_ns = 1e9 * (drop_park - max(low1, low2))
let overlap_ns = 1e9 * overlap
echo "hold_lead_ns = $&hold_lead_ns"
echo "release_gap_ns = $&release_gap_ns"
echo "pass_up_ns = $&pass_up_ns"
echo "pass_down_ns = $&pass_down_ns"
echo "tx_lag_ns = $&tx_lag_ns"
echo "enc_lag_ns = $&enc_lag_ns"
echo "blank_ns = $&blank_ns"
echo "overlap_ns = $&overlap_ns"

* PULL-DOWNS
* A second run from the operating point with both pins held at the battery, because
* the long pull-down channels take microseconds to settle after an edge.
let vb = v(VBAT)[length(v(VBAT))-1]
alter @VBAT[pwl] = [ 0 $&vb 1u $&vb ]
alter @VMODE[pwl] = [ 0 $&vb 1u $&vb ]
alter @VPD[pwl] = [ 0 $&vb 1u $&vb ]
tran 5n 50n
let imode = -1
let ipd = -1
meas tran imode avg i(VMODE) from=20n to=50n
meas tran ipd avg i(VPD) from=20n to=50n
let pulldown_ua = -1e6 * (imode + ipd)

echo "pulldown_ua = $&pulldown_ua"
.endc
.end
