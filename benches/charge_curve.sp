* Model receiver charging a 0.47 mF capacitor from 1.0 V to 4.20 V through the link

* MODEL
* vdd is the battery of the tt block runs, at which the switch resistances
* and the gate charge were fitted. The switches follow their own gate drive,
* which comes from the capacitor as it charges.
.param vdd=3.7
.include $PARAMETERS
.include $ROOT/model/receiver.spice

* LINK
* The link of benches/link.spice, 0.8% above its resonance, started at rest.
* The primary is the fundamental of a class-D bridge on a 4.2 V battery,
* 4/pi times 4.2 V, behind the 1.7 Ohm of the bridge's two switches. The
* amplitude is fixed for the whole charge, as in the maximum-current mode.
.param pinum=3.141592653589793 fdrive=6.78e6 lcoil=560n ccoil=1n rcoil=0.35 kcoil=0.3
.param rsource=1.7 vsupply=4.2 vfundamental={4/pinum*vsupply}

VPA p1 0 SIN(0 {vfundamental} {fdrive})
R1 p1 p2 {rcoil+rsource}
L1 p2 p3 {lcoil}
C1 p3 0 {ccoil}
RP1 p3 0 1g

* secondary, coil current i(VI) flows from ac1 into the coil
VI ac1 s1 0
R2 s1 s2 {rcoil}
L2 s2 s3 {lcoil}
C2 s3 ac2 {ccoil}
RP2 s3 ac2 1g
K12 L1 L2 {kcoil}

* RECEIVER
XRX ac1 ac2 vbat_pin 0 belcoil_receiver rn={rn} vtn={vtn} rp={rp} vtp={vtp}
+ ton={ton} toff={toff} vos={vos} ibias={ibias} qgn={qgn} cac={cac} cgp={cgp} rcouple={rcouple}

* BATTERY
* An ideal capacitor, so its voltage is the charge integral exactly.
.param cbat=0.47m vstart=1.0 vend=4.2
VOUT vbat_pin vbat 0
CBAT vbat 0 {cbat}
.ic v(vbat)={vstart}

* INPUT ENERGY
* Energy into the coil terminals on a 1 F integrator, in J
BEIN 0 ein I = (v(ac2)-v(ac1))*i(VI)
CEIN ein 0 1
REIN ein 0 1e15
.ic v(ein)=0

* RECORDED PARAMETERS
* read back through each source's dc value, so none is saved at every step
VFREQ freq 0 {fdrive}
VLCOIL lcoil 0 {lcoil}
VCCOIL ccoil 0 {ccoil}
VRCOIL rcoil 0 {rcoil}
VKCOIL kcoil 0 {kcoil}
VCBAT capacitance 0 {cbat}
VSUPPLY supply 0 {vsupply}
VRSOURCE sourceres 0 {rsource}
VSTART startvoltage 0 {vstart}
VEND endvoltage 0 {vend}

* RUN LENGTH
* At most 40,000 cycles (5.9 ms), with a step of at most 1/48 of a cycle.
* The output step of one cycle sets the grid that linearize samples on.
.temp 25
.options klu
.tran 147.4926253687316n 5.899705014749263m 0 3.072763028515242n uic

.control
pre_osdi $ROOT/build/model/belcoil.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(ein)
* the same 4.20 V as vend
stop when v(vbat) > 4.2
run
let tlast = time[length(time)-1]
set stopped = "$&tlast"

* CYCLE AVERAGES
* Both integrals are sampled at whole cycles, so their difference over a
* cycle is the cycle average, whatever the phase of the grid. linearize
* fills its grid up to the .tran stop time, past the point where the run
* was stopped, so only the cycles before the stop are kept.
linearize v(vbat) v(ein)
let frequency = @vfreq[dc]
let capacitance = @vcbat[dc]
let count = floor($stopped * frequency)
let previous = count - 1
let vsample = v(vbat)
let esample = v(ein)
let tcycle = time[1,$&count]
let vcycle = vsample[1,$&count]
let icharge = capacitance * frequency * (vsample[1,$&count] - vsample[0,$&previous])
let pin = frequency * (esample[1,$&count] - esample[0,$&previous])
let pout = 0.5 * capacitance * frequency * (vsample[1,$&count]^2 - vsample[0,$&previous]^2)
let unit = vcycle * 0 + 1
let freq = frequency * unit
let cbat = capacitance * unit
let lcoil = @vlcoil[dc] * unit
let ccoil = @vccoil[dc] * unit
let rcoil = @vrcoil[dc] * unit
let kcoil = @vkcoil[dc] * unit
let supply = @vsupply[dc] * unit
let rsource = @vrsource[dc] * unit
let vstart = @vstart[dc] * unit
let vend = @vend[dc] * unit
echo "charge_curve: $&count cycles to $stopped s"

* TABLE
* wrdata takes the plot's own scale, so the cycle vectors move to a plot
* whose scale is the cycle end time.
set cyclesplot = $curplot
setplot new
let time = {$cyclesplot}.tcycle
let vbat = {$cyclesplot}.vcycle
let icharge = {$cyclesplot}.icharge
let pin = {$cyclesplot}.pin
let pout = {$cyclesplot}.pout
let freq = {$cyclesplot}.freq
let cbat = {$cyclesplot}.cbat
let lcoil = {$cyclesplot}.lcoil
let ccoil = {$cyclesplot}.ccoil
let rcoil = {$cyclesplot}.rcoil
let kcoil = {$cyclesplot}.kcoil
let supply = {$cyclesplot}.supply
let rsource = {$cyclesplot}.rsource
let vstart = {$cyclesplot}.vstart
let vend = {$cyclesplot}.vend
setscale time
wrdata charge_curve.dat vbat icharge pin pout freq lcoil ccoil rcoil kcoil cbat supply rsource vstart vend
.endc
.end
