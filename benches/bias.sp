* Belcoil receiving with no coil input
.include $ROOT/cells/belcoil.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VIN vbat vbat_pin 0

* HOST PINS
* PD and MODE held low
RPD low pd 1k
VLOW low 0 0
RMODE low mode 1k
RCLK low clk 1k
VREFERENCE reference 0 1.20
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

* STARTING STATE
.param vstart={vdd}
.include $ROOT/benches/start_eoc.spice

* UNDRIVEN COIL
RCOIL ac1 c1 0.35
LCOIL c1 c2 560n
CCOIL c2 ac2 1n

.options klu
.tran 10n 20u 0 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) v(vbat) v(xdut.gn1) v(xdut.gn2)
run
let ibat = i(vin)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let vbat = v(vbat)
wrdata bias.dat ibat gate1 gate2 vbat
.endc
.end
