* Belcoil transmitting into the series tank with 40 Ohm
.include $ROOT/cells/belcoil.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VIN vbat vbat_pin 0

* HOST PINS
* MODE high, PD low, CLK a 6.78 MHz square wave with 2 ns edges
VHIGH high 0 {vdd}
RMODE high mode 1k
VLOW low 0 0
RPD low pd 1k
VCLOCK clock 0 pulse(0 {vdd} 20n 2n 2n 71.75n 147.49n)
RCLK clock clk 100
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

* 0.75 us of settling, then 10 cycles. The loaded tank settles in about
* 30 ns and the battery current is taken behind the decoupling. A bare tank
* (rterm = 0) runs away, so that run goes on for 6 us and stops at 1.5 A.
.param tstop={rterm > 1 ? 2.2249u : 6u}
.options klu
.tran 1n {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ac1) v(ac2) i(vtank) v(vbat) i(vin) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(freq)

stop when i(vtank) > 1.5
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
meas tran tank_peak max i(vtank)
let tank_peak_ma = 1000 * tank_peak
echo "tank_peak_ma = $&tank_peak_ma"
.endc
.end
