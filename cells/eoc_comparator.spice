* END-OF-CHARGE COMPARATOR

.subckt eoc_comparator VBAT VREF EN IB EOC GND

* ENABLE
XIE1 ENB EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XIE2 ENB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* DIVIDER
* The switch is at the top, so the tap sits at 0 V while disabled and the comparator
* already reads "below trip" when EN rises. Its 140 Ohm adds 0.03% to the ratio, 1 mV at VBAT.
XDS TOP ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
* 28 equal units of 18.7 kOhm, 8.0 uA at 4.2 V: 8 of them below the tap give 3.5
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
XHY H1 EOCB TOP VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

* BIAS
* consumer end of the IBE line, 1:1 copies of 5 uA for the tail and the second stage
XPB IB IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XPT TAIL IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XP2 O2 IB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4

* INPUT STAGE
* PMOS pair in its own well, 160 um2 each for about 1 mV of offset sigma
XINR D1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4
XIND O1 TAP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4
* long-channel mirror load, its offset is scaled down by gm ratio
XL1 D1 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XL2 O1 D1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8

* SECOND STAGE
* twice the W/L of the load, 5 uA at the balance point. Short, so that O1 stays light and
* the trip lags the ramp by only 0.2 mV.
XN2 O2 O1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* OUTPUT
* NAND with EN holds EOC low while disabled, small gates
XGN1 EOCB O2 GN GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XGN2 GN EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XGP1 EOCB O2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XGP2 EOCB EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
* drives the EOC pin and mode_control
XBN EOC EOCB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XBP EOC EOCB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

* ESTIMATED WIRE LOAD
* VREF from its pad, EOC to its pad and mode_control
CW1 VREF GND 0.2p
CW2 EOC GND 0.2p
.ends eoc_comparator
