* LINK
* Two identical series tanks (560 nH, 1 nF, 350 mOhm), k = 0.3, driven at
* 6.78 MHz, 0.8% above their resonance. The primary amplitude comes from the
* phasor solution of the link for the target charge current. A bench can trim
* the amplitude through the node drivetrim. The primary source has the 1.7 Ohm
* of a transmitting bridge's two switches; with a stiffer source the link's
* beat after a step lasts several us.

.param pinum=3.141592653589793 fdrive=6.78e6 lcoil=560n ccoil=1n rcoil=0.35 kcoil=0.3
.param icharge=0.05 drive=1 steady=1 rsource=1.7 inphase=0.973 rrect=3.55
.param r1={rcoil+rsource}
.param wdrive={2*pinum*fdrive} mutual={kcoil*lcoil} wm={wdrive*mutual}
.param xcoil={wdrive*lcoil-1/(wdrive*ccoil)}

* SECONDARY CURRENT
* Peak coil current of a full-wave rectifier, cosine phase: the current is at
* its peak at t = 0, so the operating point has the rectifier conducting.
* The rectifier's fundamental in phase with the current is a back EMF of
* inphase times the square wave's 4 VBAT / pi, plus rrect times the current.
* Both were fitted to receive runs at 5 and 50 mA, tt; commutation delays
* the square wave, so inphase is below 1.
.param i2pk={pinum/2*icharge}
.param backemf={inphase*4/pinum*vdd}
.param r2={rcoil+rrect+backemf/i2pk}

* PRIMARY CURRENT AND DRIVE
.param i1re={-i2pk*xcoil/wm} i1im={i2pk*r2/wm}
.param vsre={r1*i1re-xcoil*i1im}
.param vsim={r1*i1im+xcoil*i1re+wm*i2pk}

* STEADY-STATE START
* Across each series capacitor a current source carries the coil current
* through the operating point, and in series with it a source stands for the
* difference between the loop voltage at the operating point and the
* capacitor's steady-state voltage. Both step to zero in the first 100 ps,
* so the tank starts on its steady-state orbit. At t = 0 the coil current
* is at its peak through one NMOS and the opposite PMOS, about 1 Ohm in
* all, which sets the coil terminals' difference (vcoilop); a bench that
* starts in another state measures it from an operating point. With
* steady = 0 the link starts at rest. The 1 GOhm across each capacitor
* keeps the operating-point matrix regular with num_threads set.
.param rbridge=1.0 vstart={vdd}
.param vcoilop={-steady*(vstart+i2pk*rbridge)}
.param i1start={steady*i1re} i2start={steady*i2pk}
.param vc1={steady*i1im/(wdrive*ccoil)}
.param vdc1={drive*vsre-r1*i1start-vc1}
.param vdc2={vcoilop-rcoil*i2start}

* DRIVE TRIM
* The drive is scaled by 1 + v(drivetrim), which stays at 0 unless a bench
* regulates the amplitude by integrating into the node.
CTRIM drivetrim 0 1
RTRIM drivetrim 0 1e12

* primary
BSOURCE p1 0 V = {drive}*(1+v(drivetrim))*({vsre}*cos({wdrive}*time)-{vsim}*sin({wdrive}*time))
R1 p1 p2 {r1}
L1 p2 p3 {lcoil}
C1 p3 p4 {ccoil}
I1 p3 p4 pwl(0 {i1start} 100p 0)
RP1 p3 p4 1g
V1 p4 0 pwl(0 {vdc1} 100p 0)

* secondary, coil current i(VI) flows from ac1 into the coil
VI ac1 s1 0
R2 s1 s2 {rcoil}
L2 s2 s3 {lcoil}
C2 s3 s4 {ccoil}
I2 s3 s4 pwl(0 {i2start} 100p 0)
RP2 s3 s4 1g
V2 s4 ac2 pwl(0 {vdc2} 100p 0)
K12 L1 L2 {kcoil}
