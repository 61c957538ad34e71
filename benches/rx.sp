* Belcoil receiver charging the battery through the link
.include $ROOT/cells/belcoil.spice
.include $ROOT/benches/link.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
.param cdecouple=1u
CDECOUPLE vbat 0 {cdecouple}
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

* AMPLITUDE LOOP
* The bench regulates the primary amplitude on the charge current, as a
* transmitter's power control would, and keeps regulating through the measured
* cycles. The charge current is filtered over about one cycle. The loop waits
* for the start's own transient to pass, 0.3 us at 50 mA and 0.7 us at light
* load, where the link's starting energy holds each switch on through its
* whole current lobe for about 0.6 us. The light-load gain is six times
* higher, because there the charge current moves little with the drive (at
* ss_cold the loop at three times was still climbing at the end of the run,
* 4.37 mA), and the loop's time constant would otherwise be 2 to 3 us.
.param loopgain={icharge < 0.01 ? 3.6e7 : 6e6} tfilter=150n
.param tstart={icharge < 0.01 ? 0.7u : 0.3u}
.param tmeasure={icharge < 0.01 ? 2.4u : 1.2u}
BSENSE 0 chargesense I = i(VOUT)
RSENSE chargesense 0 1
CSENSE chargesense 0 {tfilter}
BLOOP 0 drivetrim I = {loopgain}*({icharge}-v(chargesense))*(time > {tstart})

* RECORDED PARAMETERS
VTARGET target 0 {icharge}
VFREQ freq 0 {fdrive}
VDECOUPLE decouple 0 {cdecouple}

* END OF RUN
* the measured cycles, 8 at light load, whose ringing varies from cycle to
* cycle, and 6 at 50 mA, where the cycles repeat
.param cycles={icharge < 0.01 ? 8 : 6}
VCYCLES ncycles 0 {cycles}
VSTOP stop 0 PWL(0 0 {tmeasure+cycles/fdrive} 0 {tmeasure+cycles/fdrive+0.1n} 1)
VMEASURE measure 0 {tmeasure}

* STARTING STATE
.include $ROOT/benches/start_receive.spice

.options klu
.tran 1n 3.9u 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(measure) v(stop) v(ac1) v(ac2) i(vi) v(vbat) v(vbat_pin) i(vout) v(xdut.gn1) v(xdut.gn2) v(eoc) v(target) v(freq) v(ncycles) v(decouple) v(chargesense) v(drivetrim)
save @m.xdut.xpmos.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpmos.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xpmos.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xdut.xpmos.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
stop when v(stop) > 0.5
run
let tmeasure = v(measure)[0]

* FIGURES
let trim_end = v(drivetrim)[length(v(drivetrim))-1]
let drive = 1 + trim_end
echo "drive = $&drive"
meas tran eoc_max max v(eoc) from=$&tmeasure to=3.9u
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
let cycles = v(ncycles)
let decouple = v(decouple)
let sense = v(chargesense)
let trim = v(drivetrim)
let ac1 = v(ac1)
let ac2 = v(ac2)

* POWER SWITCH CURRENTS
* The kit devices report the channel current's magnitude as id, so its sign
* is taken from the drain-source voltage, and the drain junction adds ibd.
* Positive from the AC node into VBAT.
let above1 = 2*(v(ac1) gt v(vbat_pin)) - 1
let above2 = 2*(v(ac2) gt v(vbat_pin)) - 1
let pmos1 = above1*@m.xdut.xpmos.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xpmos.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let pmos2 = above2*@m.xdut.xpmos.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xpmos.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
wrdata rx.dat pin pout icoil iout gate1 gate2 vbat target freq cycles decouple sense trim ac1 ac2 pmos1 pmos2
.endc
.end
