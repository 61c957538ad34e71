* ACTIVE DIODE PORT WIRING
* The drawn active diode carries this wiring on its switch ports in its
* extraction (make pex). Its schematic has none, so every circuit that runs
* the schematic adds it here, beside each active diode.

.subckt active_diode_wiring AC GN GND
CWAC AC GND 1.4p $ drain strap and Kelvin sense
CWGN GN GND 0.7p $ gate straps over the finger array
.ends active_diode_wiring
