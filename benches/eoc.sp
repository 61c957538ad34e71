End-of-charge trip against VREF, the battery ramping through the rising and falling trips

* BATTERY
* The run starts at 4.00 V, below the falling trip, so the operating point has EOC low.
* From 4.15 V the rising trip is crossed at 0.2 mV/us, then the falling trip at
* 1 mV/us from 4.10 V.
VBATT SUPPLY 0 PWL(0 4.00 20u 4.00 40u 4.15 60u 4.15 660u 4.27 670u 4.30 690u 4.30 700u 4.10 800u 4.00
+ 820u 4.00)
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
* VREF at 1.20 V from the start, valid for longer than the validity filter's delay,
* so the filter starts charged
VHOST HOST 0 1.20
RHOST HOST VREF 1k
CHOST VREF 0 10p
.ic v(xeoc.filt)=4.00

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
tran 1u 820u 0 1u

* Every figure starts at a failing value, and a failed measure keeps it.
let early = 5
let trip = 0
let fall = 0

* no trip before the ramp
meas tran early max v(EOC) from=0 to=60u

meas tran trip find v(VBAT) when v(EOC)=2.1 rise=1 from=60u to=690u
meas tran fall find v(VBAT) when v(EOC)=2.0 fall=1 from=690u to=820u

* a trip before the ramp voids every trip figure
if early gt 1
  let trip = 0
  let fall = 0
end
echo "trip_v = $&trip"
echo "fall_v = $&fall"
rusage time
.endc
.end
