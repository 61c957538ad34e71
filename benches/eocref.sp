End-of-charge coarse trip with VREF missing, the hand-over to VREF and a VREF dip

* BATTERY
* The corner's voltage, at most 3.40 V, with VREF open, a ramp through the coarse trip to
* 4.20 V, then 4.10 V while VREF comes up and through the VREF dip.
.param vstart = {min(vdd, 3.4)}
VBATT SUPPLY 0 PWL(0 {vstart} 100u {vstart} 500u 4.20 520u 4.20 540u 4.10 1140u 4.10)
RBATT SUPPLY VBAT 50m
CBATT VBAT 0 1u

* REFERENCE
* enabled through 10 kOhm, as RX follows the battery
REN VBAT EN 10k
XREF VBAT EN IBC1 IBC2 IBE BIASOK 0 bias_reference

* active-diode bias inputs
XL1 IBC1 IBC1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
XL2 IBC2 IBC2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

* HOST REFERENCE
* The host output is stuck at 2.0 V and is then left open at 5 us. It is connected again
* at 555 us as it ramps from 0 V to 1.20 V in 300 us, and dips to 0 V for 1 us at 1000 us.
VHOST HOST 0 PWL(0 2.0 5u 2.0 5.01u 0 560u 0 860u 1.20 1000u 1.20 1000.01u 0 1001u 0
+ 1001.01u 1.20)
VLINK LINK 0 PWL(0 1 5u 1 5.01u 0 555u 0 555.01u 1)
SHOST HOST VREF LINK 0 HOSTSWITCH
.model HOSTSWITCH sw vt=0.5 vh=0.1 ron=1k roff=1t
CHOST VREF 0 10p

* COMPARATOR
* own supply through an ammeter
VOWN VBAT EOCSUP 0
XEOC EOCSUP VREF BIASOK IBE EOC 0 eoc_comparator
* mode_control input
CLOAD EOC 0 20f

.options method=gear

.control
set num_threads=1
save v(VBAT) v(EOC) v(VREF) i(VOWN)
tran 1u 1140u 0 1u

* Every figure starts at a failing value, and a failed measure keeps it.
let early = 5
let coarse = 0
let handover = 5
let dip = 5
let idd = 1000

* VREF open below the coarse trip: the coarse reference, not a false trip
meas tran early max v(EOC) from=0 to=100u
meas tran coarse find v(VBAT) when v(EOC)=2.1 rise=1 from=100u to=520u

* VREF valid again at 4.10 V: the coarse trip is cleared with its hysteresis
meas tran handover max v(EOC) from=930u to=950u

* VREF dip at 4.10 V: the trip is released once VREF is valid again
meas tran dip max v(EOC) from=1090u to=1140u

* whole cell with its divider, at 4.10 V with VREF valid
meas tran idd avg i(VOWN) from=1090u to=1140u
let idd = 1e6 * idd

* a trip before the coarse ramp voids the trip figure
if early gt 1
  let coarse = 0
end
echo "coarse_v = $&coarse"
echo "handover_eoc_v = $&handover"
echo "dip_eoc_v = $&dip"
echo "idd_ua = $&idd"
rusage time
.endc
.end
