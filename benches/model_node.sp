* AC node capacitance, PMOS gate capacitance and coupling switch for the receiver model

* AC NODE
* AC1 rises from GND to VBAT with both switches of its leg off. The active
* diode is disabled and unbiased, so its driver holds the NMOS gate low.
* PMOS2's gate rises with AC1 from GND to VBAT, as its coupling switch makes
* it follow AC1, with its drain at VBAT.
VSUP vbat 0 {vdd}
VLOW low 0 0
XP ac1 vbat vbat gp2 vbat power_pmos
XN1 ac1 gn1 low low low low low vbat vbat 0 active_diode
VAC1 ac1 0 PWL(0 0 20n 0 30n {vdd})
VGP2 gp2 0 PWL(0 0 20n 0 30n {vdd})

* COUPLING SWITCH
* receive mode, the driver tri-stated, 1 mA through the switch at mid-rail
XH low gx gp low low vbat 0 highside_driver
VGX gx 0 {vdd/2}
ICOUPLE 0 gp 1m

.options klu
.control
set num_threads=1
op
let rcouple_ohm = (v(gp) - v(gx))/1m
echo "rcouple_ohm = $&rcouple_ohm"

tran 10p 45n
let qac = -1
let qgp = -1
meas tran qac integ i(vac1) from=19n to=40n
meas tran qgp integ i(vgp2) from=19n to=40n

* the sources deliver the charge, so a measure that failed leaves a positive -1
if (qac < 0) and (qgp < 0)
  let cac_pf = -(qac + qgp)/v(vbat)[0]*1e12
  let cgp_pf = -qgp/v(vbat)[0]*1e12
  echo "cac_pf = $&cac_pf"
  echo "cgp_pf = $&cgp_pf"
end
.endc
.end
