active diodes of the whole receiver, driven through the link

.param kpre=0

.include $ROOT/cells/belcoil.spice

* BATTERY
VBATTERY battery 0 {vdd}
RBATTERY battery vbat 50m
CDECOUPLE vbat 0 1u
VSUP vbat vbat1 0

* HOST PINS
* PD and MODE held low, CLK idle, VREF at 1.30 V to keep the trip clear
VHOST host 0 0
RMODE host mode 1k
RPD host pd 1k
RCLK host clk 1k
VREFERENCE reference 0 1.30
RREF reference vref 1k
CREF vref 0 10p

* RECEIVER
* The blocks of cells/belcoil.spice, connected as there, except that the
* first active diode takes its supply through VSUP.
XBIAS vbat RX IBC1 IBC2 IBE BIASOK 0 bias_reference
XEOC vbat vref BIASOK IBE eoc 0 eoc_comparator
XMODE mode pd eoc BIASOK GN1 GN2 RX TX FORCE HOLD ENC vbat 0 mode_control
XPHASE clk TX GN1 GN2 GP1 GP2 PH1N PH2N PH1P PH2P vbat 0 nonoverlap
XHIGH1 PH1P ac2 GP1 TX HOLD vbat 0 highside_driver
XHIGH2 PH2P ac1 GP2 TX HOLD vbat 0 highside_driver
XPMOS ac1 ac2 GP1 GP2 vbat power_pmos
XDIODE1 ac1 GN1 GN2 PH1N TX FORCE ENC IBC1 vbat1 0 active_diode
XDIODE2 ac2 GN2 GN1 PH2N TX FORCE ENC IBC2 vbat 0 active_diode
CWF FORCE 0 0.1p
CWH HOLD 0 0.1p
CWE ENC 0 0.1p
CWT TX 0 0.1p
CEOC eoc 0 0.1p

* LINK
* The coil is driven through the link with the receive bench's amplitude
* loop, so both benches see the same coil current. A sinusoidal current
* source does not do: the coil current crosses zero about 2.7 times faster
* than a sine of the same mean, because the bridge's square wave drives the
* coil's own inductance. The ramp source is used alone in the first run to
* find the trip point. The link is undriven there and its coils are set to
* 1 H, so the tank carries none of the ramp and is not rung by the bridge.
.include $ROOT/benches/link.spice
IRAMP ac1 ac2 PWL(0 0 250n 0 300n {60m*kpre} 400n {60m*kpre} 1300n 0)

* AMPLITUDE LOOP
.param loopgain=6e6 tfilter=150n tfreeze=1.6u
BSENSE 0 chargesense I = i(VBATTERY)
RSENSE chargesense 0 1
CSENSE chargesense 0 {tfilter}
BLOOP 0 drivetrim I = {loopgain}*({icharge}-v(chargesense))*(time > 1p)*(time < {tfreeze})

* RECORDED PARAMETERS
VTARGET target 0 {icharge}
VFREQ freq 0 {fdrive}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LINK OPERATING POINT
* The coil terminals' difference at the operating point sets the start of
* the secondary capacitor in the link run, as in the receive bench. A plain
* op fails here where the transient's own start converges, so the
* difference is read from the first point of a short transient.
tran 0.1n 0.2n
let vcoil = v(ac1)[0] - v(ac2)[0]
set vcoilval = $&vcoil
destroy all

* STATIC CURRENT AND TRIP POINT
* The receiver idles with no coil current until 250 ns. The current then
* rises to 60 mA through the first leg, whose switch turns on, and falls
* at 67 mA/us, so the AC level at which the comparator lets go, with its
* offset applied, is found within 0.5 mV. The body diode carries the rest
* of the ramp. The trip level is read 2 ns before OUT falls, ahead of the
* switch's own turn-off. The static current is the largest of idle, switch
* on, and body diode from 100 ns after the trip, once the turn-on filter's
* capacitor has charged.
alterparam kpre=1
alterparam drive=0
alterparam steady=0
alterparam lcoil=1
reset
save v(ac1) v(xdiode1.out) v(vbat) i(vsup)
tran 2n 1.3u 0 2n
let vhalf = v(vbat)[0]/2
let iidle = -1
let ion = -1
let idiode = -1
meas tran iidle avg i(vsup) from=150n to=240n
meas tran ion avg i(vsup) from=330n to=390n
let tfall = -1
meas tran tfall when v(xdiode1.out)=$&vhalf fall=1 td=400n
let vtrip = 1
if tfall > 0
  let tdecide = tfall - 2n
  meas tran vtrip find v(ac1) at=$&tdecide
  let ta = tfall + 100n
  let tb = tfall + 160n
  if tb < 1.29u
    meas tran idiode avg i(vsup) from=$&ta to=$&tb
  end
end
set vtripval = $&vtrip
let istatic = -1
if (iidle > 0) and (ion > 0) and (idiode > 0)
  let istatic = iidle
  if ion > istatic
    let istatic = ion
  end
  if idiode > istatic
    let istatic = idiode
  end
end
set istaticval = $&istatic
destroy all

* LINK RUN
alterparam kpre=0
alterparam drive=1
alterparam steady=1
alterparam lcoil=5.6e-7
alterparam vcoilop=$vcoilval
reset
save v(ac1) v(ac2) i(vi) i(vbattery) v(vbat) v(gn1) v(gn2) v(target) v(freq) v(drivetrim)
tran 1n 2.4855u 0 1n
let trim_end = v(drivetrim)[length(v(drivetrim))-1]
let drive = 1 + trim_end
echo "drive = $&drive"
let trip = 0*v(ac1) + $vtripval
let idle = 0*v(ac1) + $istaticval
let ac1 = v(ac1)
let ac2 = v(ac2)
let icoil = i(vi)
let ibat = i(vbattery)
let gate1 = v(gn1)
let gate2 = v(gn2)
let vbat = v(vbat)
let target = v(target)
let freq = v(freq)
wrdata adiode.dat ac1 ac2 icoil ibat gate1 gate2 vbat target freq trip idle
.endc
.end
