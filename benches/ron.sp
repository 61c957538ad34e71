active diode switch resistance with FORCE high

* FORCE holds GN at VBAT through the driver, and the current leaves AC as in
* the rectifier's conduction, at the 78.5 mA peak of a 50 mA charge current.
.param iload=78.5m

* BATTERY
VBATT BATT 0 {vdd}
RBATT BATT VBAT 0.05
CBATT VBAT 0 1u

* DEVICE UNDER TEST
XDUT AC GN GNX PH SEL FORCE EN IB VBAT 0 active_diode
VFORCE FORCES 0 {vdd}
RFORCE FORCES FORCE 1k
RSEL SEL 0 1k
RPH PH 0 1k
REN EN 0 1k
RGNX GNX 0 1k
IIB IB 0 5u
RIB IB 0 50meg
ILOAD AC 0 PWL(0 0 100n 0 200n {iload})

.control
set num_threads=1
save v(ac) v(gn) v(vbat)
tran 1n 300n
let vac = 1
let vgn = 0
meas tran vac avg v(ac) from=250n to=300n
meas tran vgn avg v(gn) from=250n to=300n
if vac < 0
  let ron_ohm = -vac/78.5m
  echo "ron_ohm = $&ron_ohm"
end
echo "gate_v = $&vgn"
.endc
.end
