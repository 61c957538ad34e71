* Belcoil parked or tripped under a Belcoil transmitting at 4.2 V
.include $ROOT/cells/belcoil.spice

* parked = 1 holds PD high at the corner's battery; parked = 0 leaves the
* macro in receive with a full battery at 4.25 V, above the 4.20 V trip
.param parked=1
.param fdrive=6.78e6 lcoil=560n ccoil=1n rcoil=0.35 kcoil=0.3 rsource=1.7
.param period={1/fdrive}

* BATTERY
VBATTERY battery 0 {vdd*parked + 4.25*(1-parked)}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VOUT vbat_pin vbat 0

* HOST PINS
VPD pd_src 0 {vdd*parked}
RPD pd_src pd 1k
VLOW low 0 0
RMODE low mode 1k
RCLK low clk 1k
VREFERENCE reference 0 1.20
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

* TRANSMITTER
* The primary is a full bridge at 4.2 V, square wave with 1 ns edges, through
* the 1.7 Ohm of its two switches. The link starts at rest.
VBRIDGE p1 0 PULSE(-4.2 4.2 0 1n 1n {period/2-1n} {period})
R1 p1 p2 {rcoil+rsource}
L1 p2 p3 {lcoil}
C1 p3 0 {ccoil}
VI ac1 s1 0
R2 s1 s2 {rcoil}
L2 s2 s3 {lcoil}
C2 s3 ac2 {ccoil}
K12 L1 L2 {kcoil}

VFREQ freq 0 {fdrive}

.options klu
.tran 1n 6u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ac1) v(ac2) i(vi) i(vout) v(vbat) v(eoc) v(xdut.gn1) v(xdut.gn2) v(freq)
run
let icoil = i(vi)
let iout = i(vout)
let pcoil = (v(ac2) - v(ac1)) * i(vi)
let eoc = v(eoc)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let vbat = v(vbat)
let freq = v(freq)
wrdata parked.dat icoil iout pcoil eoc gate1 gate2 vbat freq
.endc
.end
