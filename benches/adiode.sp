active diode, one leg of the cross-coupled bridge under a sinusoidal coil current

.param icharge=0.05
.param fsw=6.78e6
.param period={1/fsw}
.param ipk={3.14159265/2*icharge}
.param ksin=1
.param kpre=0
* the other leg turns on once AC2 has commutated, later at light load
.param tgxon={14n*sqrt(0.05/icharge)}

.include $ROOT/cells/power_bridge.spice

* BATTERY
VBATT BATT 0 {vdd}
RBATT BATT VBAT 0.05
CBATT VBAT 0 1u
VSUP VBAT VBATD 0

* DEVICE UNDER TEST
XDUT AC1 GN1 GN2 PH SEL FORCE EN IB VBATD 0 active_diode
RPH PH 0 1k
RSEL SEL 0 1k
RFORCE FORCE 0 1k
VEN ENS 0 PULSE(0 {vdd} 20n 2n 2n 1 2)
REN ENS EN 1k
IIB IB 0 5u
RIB IB 0 50meg

* BRIDGE
* The PMOS gates are coupled to the opposite node through the resistance
* of the coupling switches. The other NMOS is switched by a pulse, as the
* other active diode would switch it.
XPMOS AC1 AC2 GP1 GP2 VBAT power_pmos
RC1 AC2 GP1 200
RC2 AC1 GP2 200
XN2 AC2 GN2 0 power_nmos
VGN2 GN2S 0 PULSE({vdd*ksin} 0 {period/4-2n} 1n 1n {period/2+tgxon+1n} {period})
RGN2 GN2S GN2 10

* COIL
* The current leaves AC1 during this leg's half cycle. The run starts at
* the negative peak, with the other leg conducting. The ramp source is
* used alone in the first run to find the trip point.
VIC AC1 ACI 0
ICOIL ACI AC2 SIN(0 {ipk*ksin} {fsw} 0 0 -90)
IRAMP ACI AC2 PWL(0 0 300n 0 330n {80m*kpre} 370n {80m*kpre} 1970n 0)
VPAR PAR 0 {icharge}

.control
set num_threads=1
let vth = 0.8
let per = 1/6.78e6

* STATIC CURRENT AND TRIP POINT
* The comparator idles with no coil current until 300 ns. A slow ramp of
* the current through the closed switch then finds the AC level at which
* the comparator lets go with its offset applied. The static current is
* the largest of idle, switch on, and body diode after the trip.
alterparam ksin=0
alterparam kpre=1
reset
save v(ac1) v(xdut.out) v(vbat) i(vsup)
tran 0.5n 2u 0 0.5n
let vhalf = v(vbat)[0]/2
let iidle = -1
let ion = -1
let idiode = -1
meas tran iidle avg i(vsup) from=200n to=290n
meas tran ion avg i(vsup) from=450n to=650n
meas tran idiode avg i(vsup) from=1750n to=1900n
let tfall = -1
meas tran tfall when v(xdut.out)=$&vhalf fall=1 td=380n
let vtrip = 1
if tfall > 0
  meas tran vtrip find v(ac1) at=$&tfall
end
set vtripval = $&vtrip
let istatic = -1
if (iidle > 0) and (ion > 0) and (idiode > 0)
  let istatic = iidle
  if ion > istatic
    let istatic = ion
  end
  if idiode > istatic
    let istatic = idiode
  end
end
set istaticval = $&istatic
destroy all

* SINUSOIDAL RUN
alterparam ksin=1
alterparam kpre=0
reset
save v(ac1) v(gn1) i(vic) i(vsup) v(vbat) v(par)
tran 0.05n 1.04u 0 0.05n
let ich = v(par)[0]
let vos = -$vtripval
let istatic = $istaticval
let vhalf = v(vbat)[0]/2
let first = 3
let last = 7

* per-cycle windows start at the negative current peak
let late = -1e3
let delay = -1e3
let ron = 0
let faults = 0
let k = first
while k < last
  let t0 = k*per
  let t1 = (k+1)*per
  let trev = t0 + 0.75*per
  let tpk = t0 + 0.5*per

  * exactly one rise through VBAT/2 in every cycle
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(gn1)=$&vhalf rise=1 td=$&t0
  meas tran r2 when v(gn1)=$&vhalf rise=2 td=$&t0
  if (r1 < 0) or (r1 > t1)
    let faults = faults + 1
  else
    if (r2 > 0) and (r2 < t1)
      let faults = faults + 1
    end
  end

  * lateness from the current reversal to the gate below threshold
  let toff = -1
  meas tran toff when v(gn1)=$&vth fall=1 td=$&t0
  if (toff > 0) and (toff < t1)
    let dt = toff - trev
    if dt > late
      let late = dt
    end
  else
    let late = 1e3
  end

  * turn-off delay from the trip level, while the switch carries the current
  if (toff > 0) and (toff < t1) and (vos > 0)
    let vx = -vos
    let tx = -1
    let tfrom = toff - 40n
    meas tran tx when v(ac1)=$&vx rise=last from=$&tfrom to=$&toff
    if tx > 0
      let d = toff - tx
      if d > delay
        let delay = d
      end
    end
  end

  * switch resistance at the current peak
  let vpk = 0
  let ipeak = 1
  meas tran vpk find v(ac1) at=$&tpk
  meas tran ipeak find i(vic) at=$&tpk
  let r = -vpk/ipeak
  if r > ron
    let ron = r
  end
  let k = k + 1
end

* reverse charge while the gate is above threshold, against forward charge
let ta = first*per
let tb = last*per
let ifwd = i(vic)*(i(vic) gt 0)
let irev = -i(vic)*(i(vic) lt 0)*(v(gn1) gt vth)
let qfwd = 0
let qrev = -1
meas tran qfwd integ ifwd from=$&ta to=$&tb
meas tran qrev integ irev from=$&ta to=$&tb

* supply current in operation, gate drive included
let iavg = -1
meas tran iavg avg i(vsup) from=$&ta to=$&tb

* FIGURES
if vos > 0
  let vos_mv = vos*1e3
  echo "vos_mv = $&vos_mv"
end
if ron > 0
  echo "ron_ohm = $&ron"
end
if (late > -1e3) and (late < 1e3)
  let late_ns = late*1e9
  echo "late_ns = $&late_ns"
end
if (delay > -1e3) and (ich > 0.02)
  let delay_ns = delay*1e9
  echo "delay_ns = $&delay_ns"
end
if (qrev >= 0) and (qfwd > 0)
  let reverse_pct = 100*qrev/qfwd
  echo "reverse_pct = $&reverse_pct"
end
echo "pulse_faults = $&faults"
if istatic > 0
  let idd_ua = istatic*1e6
  echo "idd_ua = $&idd_ua"
end
if iavg > 0
  let iavg_ua = iavg*1e6
  echo "iavg_ua = $&iavg_ua"
end
.endc
.end
