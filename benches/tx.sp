* Belcoil transmitting into the series tank with 40 Ohm
.include $ROOT/cells/belcoil.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VIN vbat vbat_pin 0

* HOST PINS
* MODE high, PD low, CLK a 6.78 MHz square wave with 2 ns edges, each pin
* with 1 pF of pad and line
VHIGH high 0 {vdd}
RMODE high mode 1k
VLOW low 0 0
RPD low pd 1k
VCLOCK clock 0 pulse(0 {vdd} 20n 2n 2n 71.75n 147.49n)
RCLK clock clk 100
CMODE mode 0 1p
CPD pd 0 1p
CCLK clk 0 1p
VREFERENCE reference 0 1.20
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

* TANK
* the series coil of the link with its termination, 40 Ohm unless a run sets rterm
VTANK ac1 t1 0
RTANK t1 t2 {0.35+rterm}
LTANK t2 t3 560n
CTANK t3 ac2 1n

.param rterm=40
VFREQ freq 0 6.78e6

* CURRENT-LIMIT LATCH
* clear at the start, as MODE's rise from receive would leave it
.ic v(xdut.xmode.limit)=0

* 0.75 us of settling, then 5 cycles. The loaded tank settles in about
* 30 ns and the battery current is taken behind the decoupling. A bare tank
* (rterm = 0) reaches the current limit's trip near 0.4 us, and its shorted
* coil then rings down with a time constant of about 1 us, so that run goes
* on to 2.2249 us.
.param tstop={rterm > 1 ? 1.4874u : 2.2249u}
* With the drawn active diodes the bare-tank run crawled after the trip at the
* default tolerance and had not ended in 30 minutes; at 3e-3 it takes 146 s
* and the 40 Ohm efficiency moves by 0.04 points (tx, txopen, tt).
.options klu reltol=3e-3
.tran 1n {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ac1) v(ac2) i(vtank) v(vbat) i(vin) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(freq) v(xdut.force1) v(xdut.force2) v(xdut.xmode.limit)

run
let pbat = v(vbat) * i(vin)
let ptank = (v(ac1) - v(ac2)) * i(vtank)
let gn1 = v(xdut.gn1)
let gn2 = v(xdut.gn2)
let gp1 = v(xdut.gp1)
let gp2 = v(xdut.gp2)
let vbat = v(vbat)
let freq = v(freq)
wrdata tx.dat pbat ptank gn1 gn2 gp1 gp2 vbat freq

* PEAK COIL CURRENT
* Over the whole run, and over the last 5 cycles (1.49 to 2.22 us). Once the
* limit has tripped, the last 5 cycles show where the shorted coil has rung
* down to, and they count only if FORCE has held the coil shorted through
* all of them on both legs; otherwise the figure is the whole run's peak.
let vlast = v(vbat)[length(v(vbat))-1]
let half = vlast / 2
let icoil = abs(i(vtank))
meas tran peak_all max icoil
meas tran peak_late max icoil from=1.4873u to=2.2249u
let force1_low = 0
let force2_low = 0
meas tran force1_low min v(xdut.force1) from=1.4873u to=2.2249u
meas tran force2_low min v(xdut.force2) from=1.4873u to=2.2249u
let force_low = force1_low
if force2_low lt force_low
  let force_low = force2_low
end
let limit_v = 0
meas tran limit_v max v(xdut.xmode.limit)
let tank_peak_all_ma = 1000 * peak_all
let tank_peak_ma = 1000 * peak_late
if (limit_v gt half) and (force_low lt half)
  let tank_peak_ma = tank_peak_all_ma
end
let tripped_us = 0
if limit_v gt half
  meas tran tripped_us when v(xdut.xmode.limit)=$&half rise=1
  let tripped_us = 1e6 * tripped_us
end

* SHOOT-THROUGH: time with both switches of a leg on, thresholds of the modes bench
let on1 = (v(xdut.gn1) gt 0.5) * (v(xdut.gp1) lt (v(vbat) - 0.65))
let on2 = (v(xdut.gn2) gt 0.5) * (v(xdut.gp2) lt (v(vbat) - 0.65))
let both = on1 + on2
meas tran overlap integ both
let overlap_ns = 1e9 * overlap

echo "tank_peak_ma = $&tank_peak_ma"
echo "tank_peak_all_ma = $&tank_peak_all_ma"
echo "limit_v = $&limit_v"
echo "tripped_us = $&tripped_us"
echo "overlap_ns = $&overlap_ns"
.endc
.end
