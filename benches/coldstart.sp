* Belcoil starting from a flat output through the body diodes
.include $ROOT/cells/belcoil.spice
.include $ROOT/benches/link.spice

* The link starts at rest and is driven as for 50 mA into the corner's battery
.param steady=0

* A host reference of 0 V stands for a host that has not started. rhost = 1t leaves VREF
* open, at vrefin until the pin's pull-down takes it.
.param vrefin=1.20 rhost=1k

* OUTPUT
* no battery, only the output capacitor
COUT vbat_pin 0 100n

* HOST PINS
* host unpowered, its pins held near ground by its own protection
RPD pd 0 100k
RMODE mode 0 100k
RCLK clk 0 100k
VREFERENCE reference 0 {vrefin}
RREF reference vref {rhost}
CREF vref 0 10p

* 1 V while a host drives a reference, which ends the run at 3.3 V
VHOSTED hosted 0 {rhost < 1e6 ? (vrefin > 0.6) : 0}

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

VFREQ freq 0 {fdrive}

* TRIP TIMER
* rises 1 V for every microsecond that EOC is high
BTRIP 0 tripped I = 1u*(v(eoc) > 1.5)
CTRIP tripped 0 1p
RTRIP tripped 0 1g

.options klu
.tran 1n 10u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LINK OPERATING POINT
op
let vcoil = v(ac1) - v(ac2)
let hosted = v(hosted)
alterparam vcoilop = $&vcoil
reset

* The save list is lost at reset, so it follows it.
save v(ac1) v(ac2) i(vi) v(vbat_pin) v(xdut.gn1) v(xdut.gn2) v(eoc) v(freq) v(tripped)

* The run ends 1 us after the end-of-charge trip. With a host reference it also ends once
* the output passes 3.3 V, above the 3.0 V that the active start must come below, because
* the VREF trip is far above that.
if hosted > 0.5
  stop when v(vbat_pin) > 3.3
end
stop when v(tripped) > 1
run
rusage time
let icoil = i(vi)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let vbat = v(vbat_pin)
let eoc = v(eoc)
let freq = v(freq)
wrdata coldstart.dat icoil gate1 gate2 vbat eoc freq
.endc
.end
