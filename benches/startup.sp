bias reference start-up from a battery ramp, then an enable restart

* BATTERY
* 0 V to the corner voltage in 50 us, 50 mOhm and 1 uF
VBATT SUPPLY 0 PWL(0 0 50u {vdd})
RBATT SUPPLY VBAT 50m
CBATT VBAT 0 1u

* ENABLE
* follows the battery as RX does, then steps low for 20 us
VEN ENSRC 0 PWL(0 0 50u {vdd} 80u {vdd} 80.01u 0 100u 0 100.01u {vdd})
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
tran 20n 110u 0 50n
let i1 = -i(VA1)
let i2 = -i(VA2)
let i3 = -i(VA3)
let iown = i(VOWN)

* FINAL VALUES
meas tran f1 avg i1 from=77u to=79u
meas tran f2 avg i2 from=77u to=79u
meas tran f3 avg i3 from=77u to=79u
meas tran fown avg iown from=77u to=79u
meas tran foff avg iown from=98u to=99.9u

* SETTLING AFTER THE RAMP
let e1 = abs(i1/f1 - 1)
let e2 = abs(i2/f2 - 1)
let e3 = abs(i3/f3 - 1)
let emax = e1 * (e1 ge e2) + e2 * (e2 gt e1)
let emax = emax * (emax ge e3) + e3 * (e3 gt emax)
let okd = v(BIASOK) - 0.5 * v(VBAT)
let ts = 1
let tok = 1
let tv = 1
let th = 1
let tr = 1
let iv = 0
let okend = -1
meas tran ts when emax=0.02 fall=last from=0 to=79u
meas tran tok when okd=0 rise=last from=0 to=79u
meas tran okend find okd at=79u
let settle = ts
if tok gt ts
  let settle = tok
end
let settle = (settle - 50u) * 1e6
if settle lt 0
  let settle = 0
end
if okend lt 0
  let settle = 999
end

* ACTIVE AFTER 2.0 V
meas tran tv when v(VBAT)=2.0 rise=1
meas tran iv find i1 when v(VBAT)=2.0 rise=1
meas tran th when i1=0.5*f1 rise=1 from=0 to=79u
let active = (th - tv) * 1e6
if active lt 0
  let active = 0
end
if iv gt 0.5*f1
  let active = 0
end

* RESTART AFTER ENABLE
meas tran tr when e1=0.02 fall=last from=100u to=110u
let restart = (tr - 100u) * 1e6
let tb = 1
meas tran tb when okd=0 rise=1 from=100u to=110u
let okdelay = (tb - 100u) * 1e6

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
