* BELCOIL RECEIVER MODEL

.subckt belcoil_receiver AC1 AC2 VBAT GND rn=0.401 vtn=0.838 rp=0.531 vtp=0.965 ton=13.1n toff=5.71n
+ vos=12.6m ibias=105u qgn=33p cac=27p cgp=22p rcouple=15

* POWER SWITCHES
VN1 AC1 DN1 0
VN2 AC2 DN2 0
VP1 AC1 DP1 0
VP2 AC2 DP2 0
NMN1 DN1 GN1 GND belcoil_nmos
NMN2 DN2 GN2 GND belcoil_nmos
NMP1 DP1 GP1 VBAT belcoil_pmos
NMP2 DP2 GP2 VBAT belcoil_pmos

* COUPLING SWITCHES
* Each PMOS gate follows the opposite AC node through its closed coupling
* switch, and its capacitance is taken out of that node's cac.
RCOUPLE1 AC2 GP1 {rcouple}
RCOUPLE2 AC1 GP2 {rcouple}
CGATE1 GP1 VBAT {cgp}
CGATE2 GP2 VBAT {cgp}

* ACTIVE DIODES
NAD1 AC1 GN1 VBAT GND belcoil_control
NAD2 AC2 GN2 VBAT GND belcoil_control

* BIAS
NBIAS VBAT GND belcoil_supply

* channel shape and body diodes fitted to the power devices at tt
.model belcoil_nmos belcoil_switch polarity=1 ron={rn} vt={vtn} vdrive={vdd} theta=0.40
+ isat=2.29e-9 nbody=1.62 rbody=2.25
.model belcoil_pmos belcoil_switch polarity=-1 ron={rp} vt={vtp} vdrive={vdd} theta=0.27
+ isat=1.26e-8 nbody=2.32 rbody=5.95
.model belcoil_control belcoil_adiode ton={ton} toff={toff} vos={vos} qgn={qgn} cac={cac-cgp} vdrive={vdd}
.model belcoil_supply belcoil_bias ibias={ibias}
.ends belcoil_receiver
