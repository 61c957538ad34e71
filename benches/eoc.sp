end-of-charge trip, battery ramp through the rising and falling trips

* BATTERY
* starts below the falling trip at every corner, then crosses each trip at 0.2 mV/us
.param vstart = {min(vdd, 3.9)}
VBATT SUPPLY 0 PWL(0 {vstart} 30u {vstart} 50u 4.10 1050u 4.30 1070u 4.40 1090u 4.40 1110u 4.15 2110u 3.95)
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
VHOST HOST 0 1.20
RHOST HOST VREF 1k
CHOST VREF 0 10p

* COMPARATOR
XEOC VBAT VREF BIASOK IBE EOC 0 eoc_comparator
* mode_control input
CLOAD EOC 0 20f

.options method=gear

.control
set num_threads=1
save v(VBAT) v(EOC)
tran 1u 2110u 0 1u
let trip = 0
let fall = 0
let early = 1
meas tran early max v(EOC) from=0 to=50u
meas tran trip find v(VBAT) when v(EOC)=2.1 rise=1 from=50u to=1090u
meas tran fall find v(VBAT) when v(EOC)=2.0 fall=1 from=1090u to=2110u
* a trip before the slow ramp voids both figures
if early gt 1
  let trip = 0
  let fall = 0
end
echo "trip_v = $&trip"
echo "fall_v = $&fall"
.endc
.end
