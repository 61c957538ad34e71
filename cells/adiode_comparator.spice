* ACTIVE DIODE COMPARATOR

.subckt adiode_comparator AC GN GNX EN FORCE IB OUT VBAT GND

* BIAS
* IB sits one VSG below VBAT. Every PMOS current source below is built from
* the same 2 um by 2 um unit, so the ratios hold across the model bins.
XMPIB IB IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 5 uA reference diode, two 2.5 uA units
* The kit's 2 um by 2 um PMOS bin models strong impact ionization, which
* adds its own current to the drain above about 2.5 V across the device
* (0.8 times the channel current at 3.2 V, ff_hot). The series device takes
* that voltage, so XMPVG sits near 0.3 V. Its extra current raises the input
* pair's bias at ff_hot by about 1.7 times, and the receiver needs it there:
* with the series device in the 2 um by 1 um bin, which models almost none,
* the switch let go at the end of the minimum on-time in half the cycles at
* ff_hot and 4.2 V.
XMPVG VGM IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units, so VG recovers from the AC kick
XMPVG2 VG IB VGM VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ self-cascode of XMPVG
XMN0 VG VG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two fingers of the input devices, 12.5 uA per branch
XMPVC VC IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.3 uA into the cascode bias
XMNVC VC VC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, holds the cascode sources near 0.3 V
XCVG VG GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, holds VG against the AC swing coupled through XMN1B

* COMMON-GATE INPUT PAIR
* The two input devices are matched and drawn interdigitated. The A side
* is the replica of the AC side, with its source on GND.
XMN1A CA VG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1.25 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ weak inversion, 1.6 mV sigma with its twin
XMN1B CB VG AC GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1.25 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ matched to XMN1A
XMNCA RA VC CA GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ cascode, hides the input drain from RA
XMNCB RB VC CB GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to XMNCA
XMPDA RA RA SA VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ diode load
XMPDB RB RB SB VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to XMPDA
XMPLA SA IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ caps the branch at 30 uA, 2.4 times its bias
XMPLB SB IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ caps the branch at 30 uA while AC sits on the body diode

* REVERSE-CURRENT OFFSET
* Extra current into RB moves the trip below GND, so the switch opens
* before the current reverses. The offset leads the zero by most of the
* comparator's delay on its drawn loads at the slow corners, so it errs
* early elsewhere, which costs little. A third unit left one of 30 samples
* at tt letting go at the 50 mA peak.
XMPOS OS IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units, about 17 to 24 mV
XMPSW RB RCCB OS VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset switch

* SECOND STAGE
* The tail doubles while the gate is on, which is when the turn-off is
* decided, so the idle and body-diode currents are unchanged.
XMPT T IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 12.5 uA tail
XMPTB TB IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 22.5 uA more while on, for the drawn load on Z
XMPTS T GNB TB VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost switch
XMP2A DA RA T VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two fingers, gm into the drawn load on Z
XMP2B Z RB T VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XMP2A
XMN2A DA DA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMN2B Z DA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMN2A

* DECISION
XMPT1 T1M Z VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, raises the Z threshold
XMPT2 T1 MINON T1M VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic
XMNT1 T1 Z GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, raises the Z threshold
XMNT2 T1 MINON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* AC INTERLOCK
* ACHI is high while AC is above about 0.8 V and blocks the output, so the
* switch never turns on while its drain is up at the battery. Without it a
* comparator still settling after enable decided late in a wake run and
* shorted a leg through the cross-coupled PMOS.
XMPAL ACLO AC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips near 0.8 V
XMNAL ACLO AC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, trips near 0.8 V
XMPAH ACHI ACLO VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNAH ACHI ACLO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* TURN-ON FILTER
* BODY is high while RB is pulled below an NMOS threshold, which happens only
* while the body diode conducts. The output may rise only once BODY has held
* for about 9 ns (ONOK), and then holds itself through OUTB until the
* comparator lets go. At a low point of the link's beat the coil current can
* ring back through zero just after the node commutes. A switch turned on
* there carries reverse current for the whole minimum on-time, and the
* hard-off latch then leaves the real forward current to the body diode for
* the rest of the half cycle. A 6 ns filter still let this through at ff_hot.
* XMPBD holds about 4 V while BODY is low, so it is drawn in 1 um fingers,
* whose bin models almost no impact ionization.
XMPBD BODY IB BE VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ six 1/2 fingers, about 10 uA, lifts BODY and its wiring within a few ns
XMPBE BE GNS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the pull-up while the gate is on
XMNBD BODY RB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on RB, trips near its threshold
XMPBB BODYB BODY VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNBB BODYB BODY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPBR CHARGE BODYB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well below the resistor
XMNBR CHARGE BODYB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XRON CHARGE RAMP GND sky130_fd_pr__res_high_po_0p35 l=25 $ 23 kOhm
XCON RAMP GND sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, about 9 ns to mid-rail with XRON
XMNRR RAMP BODYB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the ramp within 1 ns once RB recovers
* The ramp is held empty while the comparator is disabled: AC floats below
* GND after the shorted state, and a ramp filled then let both legs fire at
* once on enable, each PMOS following the other leg's AC node down.
XMNRE RAMP ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the ramp empty while disabled
XMPOK ONOKB RAMP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNOK ONOKB RAMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPOB OUTB OUT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNOB OUTB OUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* OUTPUT
* OUT = !(T1 | OFFQ | !EN | ACHI | !ONOK & !OUT)
XMPO1 O1 T1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, stack of five
XMPO2 O2 OFFQ O1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, stack of five
XMPO3 O3 ENB O2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, stack of five
XMPO4 O4 ACHI O3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, stack of five
XMPO5 OUT ONOKB O4 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ logic, stack of five
XMPO6 OUT OUTB O4 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the output, parallel to XMPO5
XMNO1 OUT T1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast on the turn-off edge into the drawn load on OUT
XMNO2 OUT OFFQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNO3 OUT ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNO4 OUT ACHI GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNO5 OUT ONOKB O5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, stack of two
XMNO6 O5 OUTB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, stack of two

* GATE SENSING
XMPS1 GNB GN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNS1 GNB GN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPS2 GNS GNB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNS2 GNS GNB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPS3 GNXB GNX VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNS3 GNXB GNX GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* MINIMUM ON-TIME
* A copy of the input bias empties the delay capacitor, so the minimum
* on-time follows the bias and not the supply. A starved inverter held it
* for 21 to 26 ns on the drawn cell, and for 36 ns at ss_hot and 3.0 V on
* the first drawing, by which time a light-load burst had ended.
XMPD1 DLY GNS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starved, recharges after the pulse
XMND1 DLY GNS DM GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMND4 DM VG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.25 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 7.5 uA, three fingers of an input device
XMCD1 GND DLY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay capacitor
XMPD2 GNLATE DLY VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMND2 GNLATE DLY GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPD3 GNLATEB GNLATE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMND3 GNLATEB GNLATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* MINON = GN & !GNLATE, for the first 10 ns of every gate pulse
XMPM1 M1 GNB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMPM2 MINON GNLATE M1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNM1 MINON GNB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNM2 MINON GNLATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* Z HOLD
* Z is held at the tail node through the minimum on-time. The first stage is
* still recovering from the body-diode swing then, and a Z left low would
* let the switch go at the end of the minimum on-time with the full current
* flowing. Held high, the comparator needs a whole turn-off delay to let go.
XMPM3 MINONB MINON VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNM3 MINONB MINON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPZH Z MINONB T VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds Z against the whole tail

* SETOFF = !GN & GNLATE, for the first 10 ns after every gate pulse
XMPF1 F1 GNS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMPF2 SETOFF GNLATEB F1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNF1 SETOFF GNS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNF2 SETOFF GNLATEB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* POWER-ON RESET
* PO follows a fast VBAT step through the capacitor and decays through
* the long NMOS, so PORB stays low for some tens of ns.
XMCPO VBAT PO VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ coupling capacitor
XMNPO PO VBAT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak discharge, sets the pulse length
XMPPO PORB PO VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNPO2 PORB PO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* CLEAR = FORCE | !EN | power-on
XMPE1 ENB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNE1 ENB EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPE2 FORCEB FORCE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNE2 FORCEB FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPC1 CLR FORCEB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPC2 CLR EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPC3 CLR PORB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNC1 CLR FORCEB C1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, stack of three
XMNC2 C1 EN C2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, stack of three
XMNC3 C2 PORB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, stack of three
XMPC4 CLRB CLR VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNC4 CLRB CLR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* AC COMMUTATED
* ACLB falls once AC has swung up to the battery, which ends the half cycle
* even when the other leg missed its pulse and ran on its body diode.
XMPAC ACLB AC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNAC ACLB AC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* RESET = GNX | CLEAR | AC high, for both latches
* Without the AC term one missed pulse leaves both hard-off latches set,
* each waiting for the other gate, and both switches stay off.
XMPR1 RST GNXB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPR2 RST CLRB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPR3 RST ACLB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNR1 RST GNXB R1 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ logic, stack of three
XMNR2 R1 CLRB R2 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ logic, stack of three
XMNR3 R2 ACLB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ logic, stack of three

* OFFSET LATCH
* Set while GN is high, cleared when the other leg turns on.
XMPA1 A1 RST VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMPA2 RCCQ RCCB A1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNA1 RCCQ RST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNA2 RCCQ RCCB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPA3 A2 GNS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMPA4 RCCB RCCQ A2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNA3 RCCB GNS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNA4 RCCB RCCQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic

* HARD-OFF LATCH
* Set on the falling edge of GN, cleared when the other leg turns on. It
* keeps the body-diode conduction that follows an early turn-off from
* firing a second pulse.
XMPB1 B1 RST VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMPB2 OFFQ OFFB B1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNB1 OFFQ RST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNB2 OFFQ OFFB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMPB3 B2 SETOFF VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMPB4 OFFB OFFQ B2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic
XMNB3 OFFB SETOFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
XMNB4 OFFB OFFQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
.ends adiode_comparator
