Charge curve
============

In the maximum-current charging mode the rectifier charges the battery directly while the
transmitter holds a fixed amplitude, so the charge current falls as the battery voltage rises.
Section III of "A Reconfigurable Bidirectional Wireless Power Transceiver for Battery-to-Battery
Wireless Charging" takes the current as a line, I_CHG = a t + b (equation 7), and gives the initial
current b and the decay a in closed form (equations 12 and 13). We code the closed form in
``belcoil/mccm.py`` and hold it against a record of the model receiver charging a 0.47 mF
capacitor, which ``make charge-curve`` runs outside CI.

Bench
-----

``benches/charge_curve.sp`` drives the model receiver at tt through the link of the receive
benches. Every figure is fixed for the whole charge, as the mode has no regulation.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Value
   * - Link
     - two series tanks of 560 nH, 1 nF and 350 mOhm, k = 0.3, at 6.78 MHz (0.8% above resonance)
   * - Drive
     - 5.35 V peak, the fundamental (4/pi) of a class-D bridge on a 4.2 V battery, behind the
       1.7 Ohm of the bridge's two switches
   * - Receiver
     - ``belcoil_receiver`` of ``model/receiver.spice`` with the tt parameters
   * - Battery
     - an ideal 0.47 mF capacitor from 1.0 V, stopped on the first step above 4.20 V
   * - Run bound
     - at most 40,000 cycles (5.9 ms), with a step of at most 1/48 of a cycle

The link starts at rest and settles within about 30 cycles, so the fit starts at 20 us. The
capacitor voltage and the energy into the coil terminals are sampled at every whole cycle, and
their differences give the cycle-averaged charge current and input power. The table goes to
``build/charge_curve/charge_curve.dat`` and carries the link, drive and battery figures of the run,
from which ``belcoil/charge_curve.py`` computes the closed form.

Closed form
-----------

I0 = 8/pi^2 k sqrt(L/C) V_PA / (R_S^2 + k^2 L/C) is the current into a battery at 0 V. V_PA is the
amplitude of the transmitter's square wave, whose fundamental 4 V_PA / pi drives the primary. With
the rectifier's 2/pi this gives the 8/pi^2 of equations 11 to 13, so the bench's drive is
V_PA = 4.2 V.

Equations 12 and 13 follow from the first-order expansion of I0 / (1 + R_S Z_LOAD / (R_S^2 +
k^2 L/C)) in the load. The root of equation 13 therefore turns negative when V0 is too high for the
expansion (above 21.3 V on the measured link at 4.2 V), and ``belcoil/mccm.py`` refuses such an
input, as it refuses a non-positive L, C or C_BAT, a k or eta_RECT outside (0, 1] and a NaN.

The measured link of Section V gives the known answers of ``tests/test_mccm.py``:

- I0 is 113.90 mA per volt of V_PA, 478.4 mA at 4.2 V.
- At 4.2 V and eta_RECT beta = 1, b is 472.7 mA from 1 V, and a is -2.686 A/s into 1 mF.
- The paper's calculated b = 470 mA and a = -3.6 A/s into 1 mF are reproduced within 0.2% with
  V_PA = 4.2 V and eta_RECT beta = 0.746. The paper states neither V_PA nor eta_RECT beta.
- The measured b = 390 mA and a = -5 A/s are not reproduced. At V_PA = 4.2 V and eta_RECT beta =
  0.746 the closed form gives 470.7 mA and -3.6 A/s, 21% and 28% off, and the test is kept as an
  expected failure. The paper puts the gap down to the capacitor's ESR, the board's traces and the
  resonance offset. Both measured figures are reached only with V_PA = 3.54 V and eta_RECT beta =
  0.452.

Comparison
----------

The fit is a least-squares line through the cycle averages from 20 us to the stop, each taken at
the middle of its cycle. The closed form is computed for the run's own link, drive, C_BAT and V0:

- eta_RECT is the energy into the capacitor over the energy into the coil terminals over the
  fitted part of the run, so it includes the receiver's bias and gate drive.
- beta is 1. The link runs 0.8% above its resonance, where the phasor solution of
  ``belcoil/link.py`` gives 0.4% less charge current than at resonance from 1.0 to 4.2 V.

The closed form has one R_S in both tanks and an ideal source, while the bench's primary has
R1 = R_S + 1.7 Ohm. Equation 11 then has R1 R_S + k^2 L/C + R1 Z_LOAD in its denominator, and the
closed form gives exactly that with R_S = sqrt(R1 R_S) = 0.847 Ohm and beta = sqrt(R_S / R1) =
0.413. We print both lines: the closed form as published, with the coil's R_S alone, and with the
source's resistance folded in.

Result
------

The model receiver at tt charged the capacitor from 1.0 V to 4.20 V in 4.293 ms (29,109 cycles),
with eta_RECT = 76.3% over the fit. The run took 225 s on one core (``make charge-curve`` on the
work tree of commit b40321a, with ``model/belcoil.va``, ``model/receiver.spice`` and the tt
parameters in place).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Line
     - b (mA)
     - b less fit
     - a (A/s)
     - a less fit
   * - Least-squares fit of the record
     - 388.6
     -
     - -17.81
     -
   * - Closed form, coil R_S only, as published
     - 470.9
     - +21.2%
     - -7.49
     - +58%
   * - Closed form, source resistance folded in (beta = 0.413)
     - 425.4
     - +9.5%
     - -42.87
     - -141%

Neither closed form meets the record. The published form overstates b by 21% and gives 42% of the
decay, because it leaves out the 1.7 Ohm of the transmitting bridge. Folding that resistance in
brings b within 10% but overstates the decay 2.4 times.

The record itself is not a line, which is the larger part of the miss:

- Below about 1.6 V the current holds at 375 mA. The switches' gate drive comes from the battery,
  so the rectifier's efficiency climbs from 41% at 1.0 V to 62% at 1.6 V, which offsets the
  rising battery voltage.
- Above 2 V the current falls at about 22 A/s, to 306 mA at 4.19 V, while the efficiency climbs
  more slowly to 88%.
- The fit's b therefore lies 14 mA above the first cycles, and its residual is 5.8 mA rms. The
  cycle averages scatter by 3 to 6 mA (standard deviation over 1,000 cycles).

The closed form takes eta_RECT as one constant that scales the load, while here it follows the
battery voltage and the rectifier's loss is mostly a series resistance. No single eta_RECT and beta
fit both the flat start and the later slope, and the comparison is recorded as a miss.

``doc/charge_curve.png`` shows the record, the fit and both closed forms.

.. image:: charge_curve.png
