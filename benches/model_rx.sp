* Belcoil receiver model charging the battery through the link
.include $ROOT/model/receiver.spice
.include $ROOT/benches/link.spice
.include model_parameters.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
.param cdecouple=1u
CDECOUPLE vbat 0 {cdecouple}
VOUT vbat_pin vbat 0

XDUT ac1 ac2 vbat_pin 0 belcoil_receiver rn={rn} vtn={vtn} rp={rp} vtp={vtp} ton={ton} toff={toff}
+ vos={vos} ibias={ibias} qgn={qgn} cac={cac} cgp={cgp} rcouple={rcouple}

* AMPLITUDE LOOP
* as in the transistor receiver's bench
.param loopgain=6e6 tfilter=150n tstart=0.3u
.param tfreeze={icharge < 0.01 ? 2.4u : 1.6u}
BSENSE 0 chargesense I = i(VOUT)
RSENSE chargesense 0 1
CSENSE chargesense 0 {tfilter}
BLOOP 0 drivetrim I = {loopgain}*({icharge}-v(chargesense))*(time > {tstart})*(time < {tfreeze})

* RECORDED PARAMETERS
VTARGET target 0 {icharge}
VFREQ freq 0 {fdrive}
VDECOUPLE decouple 0 {cdecouple}

* END OF RUN
.param cycles={icharge < 0.01 ? 10 : 6}
VCYCLES ncycles 0 {cycles}
VSTOP stop 0 PWL(0 0 {tfreeze+cycles/fdrive} 0 {tfreeze+cycles/fdrive+0.1n} 1)

* STARTING STATE
* The link starts with the current leaving AC1, so MN1 is on. The gates pick
* the model's operating point, whose latch states are otherwise ambiguous.
.ic v(xdut.gn1)={vstart} v(xdut.gn2)=0

.options klu method=gear
* Gear integration is used because trapezoidal steps ring on the AC nodes,
* whose 0.4 Ohm and 27 pF time constant is far shorter than the 1 ns step,
* and the ringing moves every loss term.
.tran 1n 3.9u 0 1n

.control
pre_osdi $ROOT/build/model/belcoil.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(stop) v(ac1) v(ac2) i(vi) v(vbat) i(vout) v(xdut.gn1) v(xdut.gn2) v(target) v(freq) v(ncycles) v(decouple) v(drivetrim)
save i(v.xdut.vn1) i(v.xdut.vn2) i(v.xdut.vp1) i(v.xdut.vp2)
stop when v(stop) > 0.5
run

* FIGURES
let trim_end = v(drivetrim)[length(v(drivetrim))-1]
let drive = 1 + trim_end
echo "drive = $&drive"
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
let ac1 = v(ac1)
let ac2 = v(ac2)
let nmos1 = i(v.xdut.vn1)
let nmos2 = i(v.xdut.vn2)
let pmos1 = i(v.xdut.vp1)
let pmos2 = i(v.xdut.vp2)
wrdata model_rx.dat pin pout icoil iout gate1 gate2 vbat target freq cycles decouple ac1 ac2 nmos1 nmos2 pmos1 pmos2
.endc
.end
