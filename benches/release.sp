* Belcoil entering and leaving the end-of-charge short with the coil driven
.include $ROOT/cells/belcoil.spice
.include $ROOT/benches/link.spice

* BATTERY
* charging at 4.00 V, below the falling trip so that EOC starts low, a ramp
* through the 4.20 V trip, then a step back to 4.00 V that releases it
VBATTERY battery 0 pwl(0 4.00 0.3u 4.00 0.9u 4.25 2.0u 4.25 2.1u 4.00)
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VOUT vbat_pin vbat 0

* HOST PINS
VLOW low 0 0
RPD low pd 1k
RMODE low mode 1k
RCLK low clk 1k
VREFERENCE reference 0 1.20
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

VFREQ freq 0 {fdrive}

* the battery starts at 4.00 V, whatever the corner's
.param vstart=4.00

* STARTING STATE
.include $ROOT/benches/start_receive.spice

.options klu
.tran 1n 5.2u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(ac1) v(ac2) i(vi) v(vbat) i(vout) v(eoc) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(freq)
run
let icoil = i(vi)
let iout = i(vout)
let eoc = v(eoc)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let gatep1 = v(xdut.gp1)
let gatep2 = v(xdut.gp2)
let vbat = v(vbat)
let freq = v(freq)
wrdata release.dat icoil iout eoc gate1 gate2 gatep1 gatep2 vbat freq
.endc
.end
