* Belcoil stepped from receive to transmit and back with the coil driven
.include $ROOT/cells/belcoil.spice
.include $ROOT/benches/link.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VOUT vbat_pin vbat 0

* HOST PINS
* MODE rises at 0.8 us and falls at 2.0 us, each through 1 kOhm with a 2 ns
* edge. CLK runs throughout, VREF at 1.30 V keeps the trip clear.
.param period={1/fdrive}
VMODE mode_src 0 PWL(0 0 0.8u 0 0.802u {vdd} 2.0u {vdd} 2.002u 0)
RMODE mode_src mode 1k
VPD pd_src 0 0
RPD pd_src pd 1k
VCLK clk_src 0 PULSE(0 {vdd} 0 2n 2n {period/2-2n} {period})
RCLK clk_src clk 100
VREFERENCE reference 0 1.30
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

VFREQ freq 0 {fdrive}

* STARTING STATE
* receive at 50 mA, as the rx bench starts
.include $ROOT/benches/start_receive.spice

.options klu
.tran 1n 3u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ac1) v(ac2) i(vi) i(vout) v(vbat) v(mode) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(freq)
run
let icoil = i(vi)
let iout = i(vout)
let mode = v(mode)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let gatep1 = v(xdut.gp1)
let gatep2 = v(xdut.gp2)
let vbat = v(vbat)
let freq = v(freq)
wrdata modestep.dat icoil iout mode gate1 gate2 gatep1 gatep2 vbat freq
.endc
.end
