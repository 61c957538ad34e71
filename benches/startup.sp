bias reference start-up from a battery ramp, then an enable restart

* BATTERY
* 0 V to the corner voltage at 1 V/us, twice the cold start's slope on 100 nF,
* 50 mOhm and 1 uF
VBATT SUPPLY 0 PWL(0 0 {vdd*1u} {vdd})
RBATT SUPPLY VBAT 50m
CBATT VBAT 0 1u

* ENABLE
* follows the battery as RX does, then steps low for 10 us
VEN ENSRC 0 PWL(0 0 {vdd*1u} {vdd} 20u {vdd} 20.01u 0 30u 0 30.01u {vdd})
REN ENSRC EN 10k

* REFERENCE
* own supply through an ammeter, the consumers take theirs from VBAT directly
VOWN VBAT VREFSUP 0
XREF VREFSUP EN IBC1 IBC2 IBE BIASOK 0 bias_reference

* CONSUMERS
* diode-connected PMOS at each bias input
VA1 IBC1 L1 0
XL1 L1 L1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
VA2 IBC2 L2 0
XL2 L2 L2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
VA3 IBE L3 0
XL3 L3 L3 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

.options method=gear

.control
set num_threads=1
save v(VBAT) v(BIASOK) i(VA1) i(VA2) i(VA3) i(VOWN)
tran 20n 40u 0 50n
let i1 = -i(VA1)
let i2 = -i(VA2)
let i3 = -i(VA3)
let iown = i(VOWN)

* FINAL VALUES
meas tran f1 avg i1 from=17u to=19u
meas tran f2 avg i2 from=17u to=19u
meas tran f3 avg i3 from=17u to=19u
meas tran fown avg iown from=17u to=19u
meas tran foff avg iown from=28u to=29.9u

* SETTLING AFTER VBAT CROSSES 2.0 V
* Times count from the crossing and are not clipped, so a reference that
* is active before 2.0 V reads negative.
let e1 = abs(i1/f1 - 1)
let e2 = abs(i2/f2 - 1)
let e3 = abs(i3/f3 - 1)
let emax = e1 * (e1 ge e2) + e2 * (e2 gt e1)
let emax = emax * (emax ge e3) + e3 * (e3 gt emax)
let okd = v(BIASOK) - 0.5 * v(VBAT)
let ts = 999u
let tok = 999u
let tv = 0
let th = 999u
let tr = 999u
let okend = -1
meas tran tv when v(VBAT)=2.0 rise=1
meas tran ts when emax=0.02 fall=last from=0 to=19u
meas tran tok when okd=0 rise=last from=0 to=19u
meas tran okend find okd at=19u
let settle = ts
if tok gt ts
  let settle = tok
end
let settle = (settle - tv) * 1e6
if okend lt 0
  let settle = 999
end

* ACTIVE: HALF THE FINAL CURRENT
meas tran th when i1=0.5*f1 rise=1 from=0 to=19u
let active = (th - tv) * 1e6

* RESTART AFTER ENABLE
meas tran tr when e1=0.02 fall=last from=30u to=40u
let restart = (tr - 30u) * 1e6
let tb = 999u
meas tran tb when okd=0 rise=1 from=30u to=40u
let okdelay = (tb - 30u) * 1e6

let ibias = fown * 1e6
let ioff = foff * 1e9
let iout1 = f1 * 1e6
let iout2 = f2 * 1e6
let iout3 = f3 * 1e6
echo "settle_us = $&settle"
echo "active_us = $&active"
echo "restart_us = $&restart"
echo "biasok_us = $&okdelay"
echo "ibias_ua = $&ibias"
echo "ioff_na = $&ioff"
echo "ibc1_ua = $&iout1"
echo "ibc2_ua = $&iout2"
echo "ibe_ua = $&iout3"
.endc
.end
