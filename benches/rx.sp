* Belcoil receiver charging the battery through the link
.include $ROOT/cells/belcoil.spice
.include $ROOT/benches/link.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VOUT vbat_pin vbat 0

* HOST PINS
* PD and MODE held low, CLK idle, VREF at 1.30 V to keep the trip clear
VHOST host 0 0
RMODE host mode 1k
RPD host pd 1k
RCLK host clk 1k
VREFERENCE reference 0 1.30
RREF reference vref 1k
CREF vref 0 10p

XDUT vbat_pin 0 ac1 ac2 mode pd clk vref eoc belcoil
CEOC eoc 0 0.1p

* RECORDED PARAMETERS
VTARGET target 0 {icharge}
VFREQ freq 0 {fdrive}
VZERO zeroscale 0 {zeroscale}
VDRIVECOS drivecos 0 {drive*vsre}
VDRIVESIN drivesin 0 {-drive*vsim}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ac1) v(ac2) i(vi) v(vbat) i(vout) v(xdut.gn1) v(xdut.gn2) v(eoc) v(target) v(freq) v(zeroscale) v(drivecos) v(drivesin)

* LINK OPERATING POINT
op
let vcoil = v(ac1) - v(ac2)
alterparam vcoilop = $&vcoil
reset

* DRIVE CORRECTION
* 4 us of settling and 10 cycles at the phasor drive, then the drive is
* scaled once and the run goes on for 3 us of settling and 10 cycles.
stop when time > 5.4749u
tran 1n 9.9498u 0 1n
meas tran first_charge avg i(vout) from=4u to=5.4749u
let zero = v(zeroscale)[0]
let scale = zero + (1 - zero) * v(target)[0] / first_charge
let first_ma = 1000 * first_charge
echo "first_charge_ma = $&first_ma"
echo "drive = $&scale"
let cosine = v(drivecos)[0] * scale
let sine = v(drivesin)[0] * scale
let frequency = v(freq)[0]
alter @vsa[sin] = [ 0 $&cosine $&frequency 0 0 90 ]
alter @vsb[sin] = [ 0 $&sine $&frequency 0 0 0 ]
delete all
resume

* FIGURES
meas tran eoc_max max v(eoc) from=8.4749u to=9.9498u
echo "eoc_v = $&eoc_max"
let pin = (v(ac2) - v(ac1)) * i(vi)
let pout = v(vbat) * i(vout)
let icoil = i(vi)
let iout = i(vout)
let gate1 = v(xdut.gn1)
let gate2 = v(xdut.gn2)
let vbat = v(vbat)
let target = v(target)
let freq = v(freq)
wrdata rx.dat pin pout icoil iout gate1 gate2 vbat target freq
.endc
.end
