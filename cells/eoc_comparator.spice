* END-OF-CHARGE COMPARATOR

.subckt eoc_comparator VBAT VREF EN IB EOC GND

* ENABLE
XIE1 ENB EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIE2 ENB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic

* DIVIDER
* The switch is at the top, so the tap sits at 0 V while disabled and the comparator
* already reads "below trip" when EN rises. Its 140 Ohm adds 0.03% to the ratio, 1 mV at VBAT.
XDS TOP ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 28 equal units of 18.7 kOhm, 8.0 uA at 4.2 V. 8 of them below TAP give 3.5 against VREF,
* and 9 below D19 give 28/9 against the coarse reference.
XR1 TOP H1 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR2 H1 D2 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR3 D2 D3 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR4 D3 D4 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR5 D4 D5 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR6 D5 D6 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR7 D6 D7 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR8 D7 D8 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR9 D8 D9 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR10 D9 D10 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR11 D10 D11 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR12 D11 D12 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR13 D12 D13 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR14 D13 D14 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR15 D14 D15 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR16 D15 D16 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR17 D16 D17 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR18 D17 D18 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR19 D18 D19 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR20 D19 TAP GND sky130_fd_pr__res_high_po w=1.41 l=80
XR21 TAP B1 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR22 B1 B2 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR23 B2 B3 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR24 B3 B4 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR25 B4 B5 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR26 B5 B6 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR27 B6 B7 GND sky130_fd_pr__res_high_po w=1.41 l=80
XR28 B7 GND GND sky130_fd_pr__res_high_po w=1.41 l=80
* shorts the top unit while tripped, ratio 27/8 for the 4.05 V release. About 1 kOhm
* against the 18.7 kOhm unit.
XHY H1 EOCB TOP VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOST REFERENCE PULL-DOWN
* 160 um of minimum-width channel with the gates at VBAT, about 0.3 uA from a 1.2 V host,
* so an open VREF reads as missing.
XPD1 VREF VBAT PD1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, longest binned length
XPD2 PD1 VBAT PD2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1
XPD3 PD2 VBAT PD3 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1
XPD4 PD3 VBAT PD4 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1
XPD5 PD4 VBAT PD5 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1
XPD6 PD5 VBAT PD6 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1
XPD7 PD6 VBAT PD7 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1
XPD8 PD7 VBAT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPD1

* COARSE REFERENCE
* VBE of XQ3 plus a PTAT drop across R2, set by the VBE difference of XQ1 and the eight
* XQ2 across XRP. Ten such units in series is close to zero temperature coefficient, 1.22 V.
XMA1 N1 PG PA VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 0.93 uA, L of 20 um for mirror matching
XMA2 PA PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMA1
XMB1 PG PG PB VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMA1
XMB2 PB PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMA1
XMC1 BG PG PC VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMA1
XMC2 PC PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMA1
* Their VGS offset is gained tenfold into BG. Two 50 um2 devices a side keep the gate load
* small, so the core settles within about 2 us of enable, at about 14 mV of BG sigma.
XNA1 N1 N1 EA GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNA2 N1 N1 EA GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB1 PG N1 SB GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNB2 PG N1 SB GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP SB EB GND sky130_fd_pr__res_high_po w=1 l=180  $ 58 kOhm unit
XQ1 GND GND EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
* VTH, two units down, is about 1.1 V.
XRTA BG R21 GND sky130_fd_pr__res_high_po w=1 l=180
XRTB R21 VTH GND sky130_fd_pr__res_high_po w=1 l=180
XRTC VTH R23 GND sky130_fd_pr__res_high_po w=1 l=180
XRTD R23 R24 GND sky130_fd_pr__res_high_po w=1 l=180
XRTE R24 R25 GND sky130_fd_pr__res_high_po w=1 l=180
XRTF R25 R26 GND sky130_fd_pr__res_high_po w=1 l=180
XRTG R26 R27 GND sky130_fd_pr__res_high_po w=1 l=180
XRTH R27 R28 GND sky130_fd_pr__res_high_po w=1 l=180
XRTI R28 R29 GND sky130_fd_pr__res_high_po w=1 l=180
XRTJ R29 EC GND sky130_fd_pr__res_high_po w=1 l=180
XQ3 GND GND EC sky130_fd_pr__pnp_05v5_W3p40L3p40

* off state
XOFP PG EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
XOFN N1 ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current

* start-up
* A weak copy of IB holds SU high until the core lifts N1 to about 1.5 V. The zero-current
* state leaves N1 well below the sense threshold.
XSUP SU IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.1 uA
XSUS SU N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ many times the pull-up once N1 is up
XSUD SU ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XSUI PG SU GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA, a stronger pull overshoots BG by 1 V

* VREF DETECTOR
XDT1 DT PG DTM VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, 0.93 uA
XDT2 DTM PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
XDV DO VREF DT DT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a few mV of offset is enough here
XDR DR VTH DT DT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XDV
XDL1 DR DR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long-channel mirror load
XDL2 DO DR GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XDL1

* VALIDITY FILTER
* DO high (VREF below VTH) or EN low empties CF at once. Otherwise 0.12 uA from four mirror
* copies in series charges it, so VREF is taken as valid about 40 us after it last crossed VTH
* or EN last rose.
XFD FILT DO GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA against the charging current
XFC1 FC1 PG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-width unit, four in series
XFC2 FC2 PG FC1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFC1
XFC3 FC3 PG FC2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFC1
XFC4 FILT PG FC3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFC1
XFE FILT ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XCF FILT GND sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF
XSF FILT VALIDB VBAT GND eoc_schmitt
XVN VALID VALIDB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four switches and two gates
XVP VALID VALIDB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XVN

* REFERENCE SELECT
* NMOS switches only, so a host driving VREF with VBAT down sees no junction to VBAT
XSR1 INR VALID VREF GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no DC current, small
XSR2 INR VALIDB BG GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSR1
XSD1 IND VALID TAP GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSR1
XSD2 IND VALIDB D19 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSR1

* VALIDITY CHANGE
* DLY follows VALID through about 2 us of RC. While they differ RSTB is low and the trip
* and its hysteresis are held off. DRV is high while disabled, so the first 2 us after EN
* rises are blanked too, while the coarse reference starts.
XDRP1 DRV VALIDB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XDRP2 DRV EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XDRN1 DRV VALIDB DRN GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XDRN2 DRN EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XRD DRV DLY GND sky130_fd_pr__res_high_po_0p35 l=2000  $ 1.9 MOhm
* precharges DLY while disabled, because the RC cannot follow a battery that rises from 0 V
XDLP DLY EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XCD DLY GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.15 pF
XSDL DLY DLYB VBAT GND eoc_schmitt
XLN VALIDD DLYB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XLP VALIDD DLYB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
* RSTB is VALID XNOR VALIDD, an AOI22
XXN1 RSTB VALID XA GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XXN2 XA DLYB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XXN3 RSTB VALIDB XB GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XXN4 XB VALIDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XXP1 XC VALID VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
XXP2 XC DLYB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
XXP3 RSTB VALIDB XC VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
XXP4 RSTB VALIDD XC VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic

* BIAS
* consumer end of the IBE line, 5 uA. Two units in series give 2.5 uA each for the tail and
* the second stage.
XPB IB IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPT1 TAIL IB PT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPT2 PT IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP21 O2 IB P2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP22 P2 IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT STAGE
* PMOS pair in its own well, 160 um2 each for about 1 mV of offset sigma
XINR D1 INR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XIND O1 IND TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* long-channel mirror load, its offset is scaled down by gm ratio
XL1 D1 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 O1 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
* twice the W/L of the load, 2.5 uA at the balance point. Short, so that O1 stays light and
* the trip lags the ramp by only 0.2 mV.
XN2 O2 O1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
* NAND3 with EN and RSTB holds EOC low while disabled or after a validity change
XGN1 EOCB O2 GN GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates
XGN2 GN EN GN3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates
XGN3 GN3 RSTB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates
XGP1 EOCB O2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates
XGP2 EOCB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates
XGP3 EOCB RSTB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gates
* drives the EOC pin and mode_control
XBN EOC EOCB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP EOC EOCB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOAD
* VREF from its pad, EOC to its pad and mode_control, the reference lines across the cell
CW1 VREF GND 0.2p
CW2 EOC GND 0.2p
CW3 BG GND 0.05p
CW4 VTH GND 0.05p
.ends eoc_comparator

* Inverting Schmitt trigger for the slow filter and delay nodes
.subckt eoc_schmitt A Y VBAT GND
XP1 p1 A VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, centres the window
XP2 Y A p1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XP3 p1 Y GND VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XP1, sets the falling threshold
XN1 n1 A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XN2 Y A n1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XN3 n1 Y VBAT GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XN1, sets the rising threshold
.ends eoc_schmitt
