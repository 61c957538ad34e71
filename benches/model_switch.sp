* power switch on-resistance and threshold for the receiver model

.include $ROOT/cells/power_bridge.spice

* The receive run's current peak at 50 mA, pi/2 times the charge current
.param ipeak=78.5m

* Threshold at a drain current of 0.1 uA a square, 0.1 V across the switch
.param nsquares={4900/0.5} psquares={11600/0.5}

* NMOS
* at full gate drive conducting from GND into AC, as in rectification, and
* at 0.1 V for the threshold with its gate swept
XNFULL acf gnf 0 power_nmos
VGNF gnf 0 {vdd}
IDNF acf 0 {ipeak}
XNTH acn gsweep 0 power_nmos
VDSN acn 0 0.1
VSWEEP gsweep 0 0

* PMOS
* the pair, one at full drive conducting from AC into VBAT, the other at
* 0.1 V with its gate swept down from VBAT
VSUP vbat 0 {vdd}
XP ac1 ac2 gp1 gp2 vbat power_pmos
VGP1 gp1 0 0
IDP1 0 ac1 {ipeak}
VDSP vbat ac2 0.1
EGP2 gp2 0 vbat gsweep 1

VIPEAK ipk 0 {ipeak}
VNLEVEL nlevel 0 {0.1u*nsquares}
VPLEVEL plevel 0 {0.1u*psquares}

.control
set num_threads=1
op
let ipk = v(ipk)
let rn_ohm = -v(acf)/ipk
let rp_ohm = (v(ac1) - v(vbat))/ipk
echo "rn_ohm = $&rn_ohm"
echo "rp_ohm = $&rp_ohm"

dc vsweep 0 3 2m
let nlevel = v(nlevel)[0]
let plevel = v(plevel)[0]
let ndrain = -i(vdsn)
let psource = -i(vdsp)
let vtn_v = -1
let vtp_v = -1
meas dc vtn_v when ndrain=$&nlevel rise=1
meas dc vtp_v when psource=$&plevel rise=1
if vtn_v > 0
  echo "vtn_v = $&vtn_v"
end
if vtp_v > 0
  echo "vtp_v = $&vtp_v"
end
.endc
.end
