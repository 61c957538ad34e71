* BELCOIL TOP
* Every block below is a cell of signoff/belcoil.toml, which writes each one
* into the run from its own file, so this file includes none of them.

.subckt belcoil VBAT GND AC1 AC2 MODE PD CLK VREF EOC

* BIAS AND END OF CHARGE
XBIAS VBAT RX IBC1 IBC2 IBE BIASOK GND bias_reference
XEOC VBAT VREF BIASOK IBE EOC GND eoc_comparator

* CONTROL
XMODE MODE PD EOC BIASOK TRIP GN1 GN2 GP1 GP2 RX TX FORCE1 FORCE2 HOLD ENC VBAT GND mode_control
XPHASE CLK TX GN1 GN2 GP1 GP2 PH1N PH2N PH1P PH2P VBAT GND nonoverlap

* HIGH SIDE
XHIGH1 PH1P AC2 GP1 TX HOLD VBAT GND highside_driver
XHIGH2 PH2P AC1 GP2 TX HOLD VBAT GND highside_driver
XPMOS AC1 AC2 GP1 GP2 VBAT power_pmos

* LOW SIDE
XDIODE1 AC1 GN1 GN2 PH1N TX FORCE1 ENC IBC1 VBAT GND active_diode
XDIODE2 AC2 GN2 GN1 PH2N TX FORCE2 ENC IBC2 VBAT GND active_diode

* CURRENT LIMIT
XLIMIT AC1 AC2 GN1 GN2 PH1N PH2N TX TRIP VBAT GND current_limit

* ESTIMATED WIRE LOAD
* control lines to both legs; the bias lines carry theirs in bias_reference,
* and each leg's FORCE line runs to its own leg only
CWF1 FORCE1 GND 50f
CWF2 FORCE2 GND 50f
CWH HOLD GND 0.1p
CWE ENC GND 0.1p
CWT TX GND 0.1p
* gate sense from each leg across to the other active diode
CWGX1 GN2 GND 50f
CWGX2 GN1 GND 50f
.ends belcoil
