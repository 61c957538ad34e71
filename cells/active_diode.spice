* ACTIVE DIODE

.include adiode_comparator.spice
.include gate_driver.spice
.include power_bridge.spice

.subckt active_diode AC GN GNX PH SEL FORCE EN IB VBAT GND
XCMP AC GN GNX EN FORCE IB OUT VBAT GND adiode_comparator
XDRV OUT PH SEL FORCE GN VBAT GND lowside_driver
XSW AC GN GND power_nmos

* The layout carries the Kelvin sense to the switch drain and every wire
* inside the cell, so no wire load is estimated here. The gate sense from
* the other leg (GNX) runs outside the cell, and its load is in
* cells/belcoil.spice; the bias line's is in bias_reference.
.ends active_diode
