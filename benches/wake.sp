* Belcoil waking from power-down with the coil driven
.include $ROOT/cells/belcoil.spice
.include $ROOT/benches/link.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VOUT vbat_pin vbat 0

* HOST PINS
* PD released at 0.5 us with a 5 ns edge, VREF at 1.30 V to keep the trip clear
VPARK park 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
RPD park pd 1k
VLOW low 0 0
RMODE low mode 1k
RCLK low clk 1k
VREFERENCE reference 0 1.30
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

VFREQ freq 0 {fdrive}

.options klu
.tran 1n 3.3u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LINK OPERATING POINT
op
let vcoil = v(ac1) - v(ac2)
alterparam vcoilop = $&vcoil
reset

* The save list is lost at reset, so it follows it.
save v(ac1) v(ac2) v(pd) i(vi) v(vbat) i(vout) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(freq)
run
let pd = v(pd)
let icoil = i(vi)
let iout = i(vout)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let gatep1 = v(xdut.gp1)
let gatep2 = v(xdut.gp2)
let vbat = v(vbat)
let freq = v(freq)
wrdata wake.dat pd icoil iout gate1 gate2 gatep1 gatep2 vbat freq
.endc
.end
