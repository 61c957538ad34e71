* ACTIVE DIODE

.include adiode_comparator.spice
.include gate_driver.spice
.include power_bridge.spice

.subckt active_diode AC GN GNX PH SEL FORCE EN IB VBAT GND
XCMP AC GN GNX EN FORCE IB OUT VBAT GND adiode_comparator
XDRV OUT PH SEL FORCE GN VBAT GND lowside_driver
XSW AC GN GND power_nmos

* ESTIMATED WIRE LOAD
* Kelvin sense from the switch drain and the gate sense from the other leg
CWAC AC GND 20f
CWGX GNX GND 50f
CWIB IB GND 50f
.ends active_diode
