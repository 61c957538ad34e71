* Transmit current limit on both legs, drain current ramped through the trip

* BATTERY
* The limit's own supply is taken through VIDD.
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VIDD vbat vlimit 0

* CONTROL
* Parked (TX low, FORCE high) until 0.4 us, then transmit with the phases of a
* 6.78 MHz clock from 0.5 us, each high for 66 ns through 100 Ohm.
.param period = {1/6.78e6}
.param start = 0.5u
VTX tx_src 0 PWL(0 0 0.4u 0 0.402u {vdd})
RTX tx_src tx 1k
VFORCE force_src 0 PWL(0 {vdd} 0.4u {vdd} 0.402u 0)
RFORCE force_src force 1k
VPH1 ph1_src 0 PULSE(0 {vdd} {start} 1n 1n 66n {period})
RPH1 ph1_src ph1 100
VPH2 ph2_src 0 PULSE(0 {vdd} {start + period/2} 1n 1n 66n {period})
RPH2 ph2_src ph2 100

* LEGS
* Each active diode's comparator is disabled and unbiased, as in transmit.
XAD1 ac1 gn1 gn2 ph1 tx force 0 vbat vbat 0 active_diode
XAD2 ac2 gn2 gn1 ph2 tx force 0 vbat vbat 0 active_diode
XLIMIT ac1 ac2 gn1 gn2 ph1 ph2 tx trip vlimit 0 current_limit
CTRIP trip 0 50f

* DRAIN CURRENT
* A tank current in phase with each leg's on-time: the top 150 degrees of a
* 6.78 MHz cosine, centred 38 ns after the phase rises, scaled by AMP.
* 200 Ohm to the battery lifts the drain while the switch is off. Leg 1 is
* ramped from 0.8 to 2.2 A over 1.5 to 3.5 us (104 mA a cycle), then leg 2
* over 3.5 to 5.5 us.
VAMP1 amp1 0 PWL(0 0.8 1.5u 0.8 3.5u 2.2 3.51u 0.8)
VAMP2 amp2 0 PWL(0 0.8 3.5u 0.8 5.5u 2.2)
.param centre = {start + 38n}
BI1 0 acin1 I = u(time - start) * v(amp1) * max(cos(2 * pi * 6.78e6 * (time - centre)) - 0.26, 0) / 0.74
BI2 0 acin2 I = u(time - start) * v(amp2) * max(-cos(2 * pi * 6.78e6 * (time - centre)) - 0.26, 0) / 0.74
RUP1 vbat acin1 200
RUP2 vbat acin2 200
VSENSE1 acin1 ac1 0
VSENSE2 acin2 ac2 0

.options klu
.tran 0.5n 5.5u 0 0.5n

.control
set num_threads=1
save v(gn1) v(xlimit.xleg1.window) v(trip) v(amp1) v(amp2) i(vsense1) i(vsense2) i(vidd) v(vbat)
run
let half = v(vbat)[length(v(vbat))-1]/2

* CURRENT: parked, then transmitting at 0.8 A, over 6 whole cycles
let ipd = 1
let itx = 1
meas tran ipd avg i(vidd) from=0.2u to=0.4u
meas tran itx avg i(vidd) from=0.6u to=1.48494u
let idd_pd_ua = 1e6 * ipd
let idd_tx_ua = 1e6 * itx

* NO TRIP at 0.8 A: time with TRIP above half the battery
let high = v(trip) gt half
let early = 1
meas tran early integ high from=0.5u to=1.5u
let early_trip_ns = 1e9 * early

* BLANKING: GN rising through half the battery to WINDOW rising, one cycle at 0.8 A
let tgate = 0
let twindow = -1
meas tran tgate when v(gn1)=$&half rise=1 from=0.6u
meas tran twindow when v(xlimit.xleg1.window)=$&half rise=1 from=$&tgate
let blank_ns = 1e9 * (twindow - tgate)

* TRIP on each ramp: the drain current and the half cycle's peak at the first trip
let t1 = 0
let t2 = 0
meas tran t1 when v(trip)=$&half rise=1 from=1.5u to=3.5u
meas tran t2 when v(trip)=$&half rise=1 from=3.6u to=5.5u
let i1 = 0
let i2 = 0
let a1 = 0
let a2 = 0
if t1 > 0
  meas tran i1 find i(vsense1) at=$&t1
  meas tran a1 find v(amp1) at=$&t1
end
if t2 > 0
  meas tran i2 find i(vsense2) at=$&t2
  meas tran a2 find v(amp2) at=$&t2
end
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_tx_ua = $&idd_tx_ua"
echo "early_trip_ns = $&early_trip_ns"
echo "blank_ns = $&blank_ns"

* A ramp that never trips leaves its leg's figures unprinted, so the rows fail.
if (t1 > 0) and (t2 > 0)
  let trip1_ma = 1000 * i1
  let trip2_ma = 1000 * i2
  let trip1_peak_ma = 1000 * a1
  let trip2_peak_ma = 1000 * a2
  let trip_peak_ma = trip1_peak_ma
  let trip_peak_low_ma = trip2_peak_ma
  if trip2_peak_ma gt trip1_peak_ma
    let trip_peak_ma = trip2_peak_ma
    let trip_peak_low_ma = trip1_peak_ma
  end
  echo "trip1_ma = $&trip1_ma"
  echo "trip2_ma = $&trip2_ma"
  echo "trip1_peak_ma = $&trip1_peak_ma"
  echo "trip2_peak_ma = $&trip2_peak_ma"
  echo "trip_peak_ma = $&trip_peak_ma"
  echo "trip_peak_low_ma = $&trip_peak_low_ma"
end
.endc
.end
