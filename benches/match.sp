* active diode trip point and turn-off lateness, for mismatch samples

.include $ROOT/cells/power_bridge.spice
.include $ROOT/cells/bias_reference.spice
.include $ROOT/cells/active_diode.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VSUP vbat vbatd 0

* BIAS
* the reference enabled from the start, its other outputs loaded as in the macro
REN vbat en 1k
XBIAS vbat en ibc1 ibc2 ibe biasok 0 bias_reference
XL2 ibc2 ibc2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XL3 ibe ibe vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

* DEVICE UNDER TEST
* The other leg stays off. PH, SEL and FORCE are held low.
XDUT ac gn gnx ph sel force en ibc1 vbatd 0 active_diode
RGNX gnx 0 1k
RPH ph 0 1k
RSEL sel 0 1k
RFORCE force 0 1k

* BRIDGE
* The PMOS are held off; their body diodes take AC up to the battery when
* the current reverses, as the coupled PMOS and the commutation would.
XPMOS ac acx vbat vbat vbat power_pmos
RACX acx 0 1meg

* COIL CURRENT
* Positive current leaves AC, so the switch conducts it from GND. A reverse
* pulse first takes AC up to the battery, as the other half cycle does, which
* resets the latches. The switch then closes on the body diode, the current
* falls slowly through zero to find the trip point, the switch opens, and the
* current reverses again. A second pulse falls through zero at the slope of the receive
* run's coil current at its zero crossings, 8.8 mA/ns at 3.7 V, which scales
* with the battery. The zero crossing is at tzero.
.param slope={8.8e6*vdd/3.7}
.param tfall={60m/slope}
.param tzero={690n+tfall}
VTZERO tzero 0 {tzero}
ICOIL ac 0 PWL(0 0 100n 0 105n -40m 130n -40m 135n 0 150n 0 160n 60m 220n 60m 520n -10m 530n -40m 600n -40m 610n 0
+ 620n 0 630n 60m 690n 60m {tzero} 0 {tzero+40m/slope} -40m 800n -40m)

.options klu

.control
set num_threads=1
save v(ac) v(gn) v(vbat) v(xdut.out) v(tzero)
tran 0.1n 800n 0 0.5n

let vth = 0.5
let vhalf = v(vbat)[0]/2

* TRIP POINT
* the comparator's output falls during the slow fall, with the offset applied
let tfall = -1
let vtrip = 1
meas tran tfall when v(xdut.out)=$&vhalf fall=1 from=220n to=530n
if tfall > 0
  meas tran vtrip find v(ac) at=$&tfall
end

* LATENESS
* from the current's zero crossing to the gate below its on level
let toff = -1
meas tran toff when v(gn)=$&vth fall=1 from=690n to=800n
let late = 1
let tz = v(tzero)[0]
if toff > 0
  let late = toff - tz
end

* FIGURES
if (tfall > 0) and (vtrip < 0)
  let vos_mv = -vtrip*1e3
  echo "vos_mv = $&vos_mv"
end
if toff > 0
  let late_ns = late*1e9
  echo "late_ns = $&late_ns"
end
.endc
.end
