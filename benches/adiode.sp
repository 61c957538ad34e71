* one active diode with its bias reference, driven by the coil current's shape at its zero crossings

.param icharge=0.05
.param fsw=6.78e6
.param ipk={3.14159265/2*icharge}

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
* The PMOS are held off. Their body diodes take AC up to the battery when
* the current reverses, as the coupled PMOS and the commutation would.
XPMOS ac acx vbat vbat vbat power_pmos
RACX acx 0 1meg

* COIL CURRENT
* Positive current leaves AC, so the switch conducts it from GND. A reverse
* pulse first takes AC up to the battery, as the other half cycle does, which
* resets the latches. The switch then closes on the body diode at the half
* cycle's peak current, which falls slowly through zero to find the trip
* point and the static currents. A second pulse falls through zero at the
* slope of the receive run's coil current at its zero crossings, 8.8 mA/ns
* at 3.7 V, which scales with the battery and barely with the load, because
* the coil's inductance sets it. The zero crossing is at tzero.
.param slope={8.8e6*vdd/3.7}
.param tzero={1070n+ipk/slope}
VTZERO tzero 0 {tzero}
VIC ac aci 0
ICOIL aci 0 PWL(0 0 100n 0 105n -40m 130n -40m 135n 0 150n 0 160n {ipk} 300n {ipk} 900n -10m
+ 910n -40m 980n -40m 990n 0 1000n 0 1010n {ipk} 1070n {ipk} {tzero} 0 {tzero+40m/slope} -40m 1180n -40m)
VPAR par 0 {icharge}

.options klu

.control
set num_threads=1
save v(ac) v(gn) v(vbat) v(xdut.out) v(tzero) v(par) i(vsup) i(vic)
tran 0.1n 1180n 0 0.5n

let vth = 0.5
let vhalf = v(vbat)[0]/2
let ich = v(par)[0]
let tz = v(tzero)[0]
let per = 1/6.78e6

* STATIC CURRENTS
* idle before the first pulse, and at the peak with the switch on (50 mA)
* or on its body diode (5 mA), once the turn-on has settled
let iidle = -1
let ion = -1
meas tran iidle avg i(vsup) from=50n to=95n
meas tran ion avg i(vsup) from=260n to=295n

* SWITCH RESISTANCE AT THE PEAK
let vpk = 0
meas tran vpk avg v(ac) from=260n to=295n
let ron = -vpk/(3.14159265/2*ich)

* TRIP POINT
* The comparator's output falls during the slow fall, with the offset
* applied. The level is read 2 ns before OUT falls.
let tfall = -1
let vtrip = 1
meas tran tfall when v(xdut.out)=$&vhalf fall=1 from=300n to=910n
if tfall > 0
  let tdecide = tfall - 2n
  meas tran vtrip find v(ac) at=$&tdecide
end

* GATE PULSES
* exactly one rise through VBAT/2 in each forward pulse
let faults = 0
let r1 = -1
let r2 = -1
meas tran r1 when v(gn)=$&vhalf rise=1 from=140n to=980n
meas tran r2 when v(gn)=$&vhalf rise=2 from=140n to=980n
if (r1 < 0) or (r2 > 0)
  let faults = faults + 1
end
let r3 = -1
let r4 = -1
meas tran r3 when v(gn)=$&vhalf rise=1 from=990n to=1180n
meas tran r4 when v(gn)=$&vhalf rise=2 from=990n to=1180n
if (r3 < 0) or (r4 > 0)
  let faults = faults + 1
end

* TURN-ON DELAY
* from AC falling through GND in the second forward pulse to the gate's rise
let tacfall = -1
meas tran tacfall when v(ac)=0 fall=1 from=990n to=1070n

* LATENESS AND DELAY
* lateness from the current's zero crossing to the gate below its on level,
* delay from AC crossing the trip level to the same point
let toff = -1
let tgate = -1
meas tran toff when v(gn)=$&vth fall=1 from=1010n to=1180n
meas tran tgate when v(gn)=$&vhalf fall=1 from=1010n to=1180n
let vx = vtrip
let tx = -1
if (toff > 0) and (vtrip < 0)
  meas tran tx when v(ac)=$&vx rise=1 from=1070n to=$&toff
end

* REVERSE CHARGE
* charge returned through the switch after the zero crossing, as a share
* of the forward charge of the half cycle, icharge / (2 fsw)
let irev = -i(vic)*(i(vic) lt 0)*(v(gn) gt vth)
let qrev = -1
meas tran qrev integ irev from=1070n to=1180n
let qhalf = ich*per/2

* SUPPLY IN OPERATION
let iavg = -1
meas tran iavg avg i(vsup) from=1000n to=1180n

* FIGURES
if (tfall > 0) and (vtrip < 0) and (ich > 0.02)
  let vos_mv = -vtrip*1e3
  echo "vos_mv = $&vos_mv"
end
if (ron > 0) and (ich > 0.02)
  echo "ron_ohm = $&ron"
end
if (tacfall > 0) and (r3 > tacfall)
  let ton_ns = (r3 - tacfall)*1e9
  echo "ton_ns = $&ton_ns"
end
if toff > 0
  let late_ns = (toff - tz)*1e9
  echo "late_ns = $&late_ns"
end
if (tx > 0) and (ich > 0.02)
  let delay_ns = (toff - tx)*1e9
  echo "delay_ns = $&delay_ns"
end
if (tx > 0) and (tgate > tx) and (ich > 0.02)
  let toff_ns = (tgate - tx)*1e9
  echo "toff_ns = $&toff_ns"
end
if qrev >= 0
  let reverse_pct = 100*qrev/qhalf
  echo "reverse_pct = $&reverse_pct"
end
echo "pulse_faults = $&faults"
if (iidle > 0) and (ion > 0)
  let istatic = iidle
  if ion > istatic
    let istatic = ion
  end
  let idd_ua = istatic*1e6
  echo "idd_ua = $&idd_ua"
end
if iavg > 0
  let iavg_ua = iavg*1e6
  echo "iavg_ua = $&iavg_ua"
end

* SUPPLY CHARGE PER PULSE
* The window of the second pulse holds one turn-on and one turn-off, so its
* charge above the idle current is what a gate pulse takes from the battery.
if (iavg > 0) and (iidle > 0)
  let qpulse_pc = (iavg - iidle)*180e-9*1e12
  echo "qpulse_pc = $&qpulse_pc"
end
.endc
.end
