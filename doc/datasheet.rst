Belcoil datasheet
=================

Belcoil is a 6.78 MHz wireless-power receiver-transmitter macro on SKY130, built from the 5 V
g5v0d10v5 devices and supplied by the battery alone (VBAT, 3.0 to 4.2 V). One H-bridge of four
power switches either rectifies the coil current into the battery or drives the coil as a
differential class-D stage. In receive the two PMOS are cross-coupled and their gates follow the
opposite coil terminal through coupling switches, and the two NMOS are active diodes with
reverse-current control. In transmit the same switches are driven from CLK through non-overlapping
phases that wait for the sensed power gates. The receiver charges the battery directly, in the
maximum-current charging mode of "A Reconfigurable Bidirectional Wireless Power Transceiver for
Battery-to-Battery Wireless Charging" (Section III), and an end-of-charge comparator stops it at
4.20 V by shorting the coil.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VBAT
     - supply
     - Battery, 3.0 to 4.2 V. Rectifier output in receive, bridge supply in transmit
   * - GND
     - ground
     - Power and control ground
   * - AC1, AC2
     - inout
     - Coil terminals, to the series tank
   * - MODE
     - input
     - 0 receive, 1 transmit. VBAT-referred, weak pull-down
   * - PD
     - input
     - 1 parks the macro. VBAT-referred, weak pull-down
   * - CLK
     - input
     - 6.78 MHz transmit clock, VBAT-referred, ignored in receive
   * - VREF
     - input
     - 1.20 V end-of-charge reference from the host, weak pull-down
   * - EOC
     - output
     - High while the end-of-charge trip holds the coil shorted

Modes and states
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 30 30 16

   * - PD
     - MODE
     - EOC
     - PMOS gates
     - NMOS gates
     - Comparators, bias
   * - 1
     - x
     - x
     - held at VBAT
     - held on, coil shorted
     - off
   * - 0
     - 0
     - 0
     - coupled to the opposite AC node
     - from the active-diode comparators
     - on
   * - 0
     - 0
     - 1
     - held at VBAT
     - held on, coil shorted
     - on, latches reset
   * - 0
     - 1
     - x
     - from the tri-state drivers
     - from the non-overlap phases
     - comparators off

Every entry to and exit from the shorted state is break-before-make. HOLD pulls both PMOS gates to
VBAT first, and each NMOS is forced on only once the PMOS gate of its own leg is sensed within
about 1.2 V of VBAT, so a PMOS gate that stays low keeps only its own leg off. On exit FORCE
releases first, and HOLD follows once both NMOS gates are sensed low. In transmit a current limit
compares each NMOS drain with a replica NMOS on the same gate, blanked for about 10 ns after each
turn-on, and above about 1.4 A it ends transmit through the shorted state until MODE or PD
changes.

Link
----

The macro was designed for two identical series tanks of 560 nH, 1 nF and 350 mOhm (Q near 68),
resonant at 6.726 MHz and driven at 6.78 MHz, with k = 0.3. The receive benches drive the primary
through the 1.7 Ohm of a transmitting bridge's two switches and regulate its amplitude on the
charge current, as a transmitter's power control would. The battery is modelled with 50 mOhm and
1 uF of decoupling at VBAT.

Electrical characteristics
--------------------------

The table gives every row of the specification and of the project's own benches over the sign-off
corners: tt (3.7 V, 25 C), ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (4.2 V, 85 C),
with resistors and capacitors at their own extremes. Min and Max are the least and greatest
figures over the corners and points that a row names, Typ the figure at tt (one for each point
where a row names several, such as 5 and 50 mA). A mismatch row gives the mean less and plus
three sigma over 30 fixed-seed samples in Min and Max, and no Typ. Every figure is from the
``.ci/run`` of commit cdbe99c on a clean clone, with every bench on the drawn active diode's
extraction, except the ``model_*`` rows, which come from the model bench and compare the Verilog-A
model with the transistors in the same run.

.. include:: characteristics.rst

Curves
------

Every curve below is from ``make curves`` on commit 09b4323 (schematic, tt), except the charge
curve, which is from ``make charge-curve`` on the same tree (model receiver, tt parameters from the
block runs).

.. list-table:: Receive efficiency against charge current, 3.7 V battery
   :header-rows: 1
   :widths: 30 30

   * - Charge current (mA)
     - Efficiency (%)
   * - 5
     - 77.44
   * - 10
     - run failed: it landed 11.38 mA, 13.8% from its target, outside the bench's 5%
   * - 20
     - 91.10
   * - 35
     - 95.07
   * - 50
     - 94.97

.. image:: receive_efficiency.png

.. list-table:: Transmit efficiency against the tank's termination, 4.2 V battery
   :header-rows: 1
   :widths: 30 30

   * - Termination (Ohm)
     - Efficiency (%)
   * - 10
     - 91.30
   * - 20
     - 94.61
   * - 40
     - 95.54
   * - 80
     - 94.59
   * - 160
     - 91.21

.. image:: transmit_efficiency.png

The wake-up waveform shows PD released at 0.5 us with the coil driven for 50 mA at 3.0 V. Active
rectification starts 0.88 us after the release, with no time in which a PMOS and the NMOS of its
leg are both on.

.. image:: wake_up.png

The charge curve is the model receiver charging 0.47 mF from 1.0 V to 4.20 V from a fixed class-D
drive on a 4.2 V battery. The fit gives an initial current of 388.6 mA and a decay of -17.81 A/s,
where the closed form of the charging mode gives 470.9 mA and -7.49 A/s (``doc/charge_curve.rst``).

.. image:: charge_curve.png

The drawn active diode (``make picture``):

.. image:: active_diode_layout.png

Application notes
-----------------

**VREF.** The host supplies VREF at 1.20 V within 1%, and the trip is then 4.20 V rising with about
150 mV of hysteresis. VREF has a weak pull-down, so an open pin reads as missing. While VREF is
missing, or until it has stayed above about 1.1 V for about 40 us, the trip uses a coarse reference
on the kit's vertical PNP at 3.81 to 3.82 V over the corners (eocref, schematic, CI run of commit
530a37d, within the 3.6 to 4.1 V that corners and mismatch must hold), so a flat
battery charges with the host off and never above 4.2 V. The 40 us count starts again at every PD
release and every return from transmit, so with the battery above the coarse trip EOC is high and
the coil shorted for about the first 40 us after each. Every change of validity resets the trip
and its hysteresis.

**Decoupling.** Each NMOS turn-on draws its gate charge from VBAT in about 1 ns, which appears at
the pin as a spike of about 40 mA, and the PMOS return charge after each commutation also flows
through VBAT. Place at least 1 uF of low-inductance decoupling next to the VBAT and GND pins; every
figure here was simulated with 1 uF behind 50 mOhm of battery.

**Parking under a field.** Parked (PD high) or at end of charge, the coil is shorted through both
NMOS and the battery neither charges nor discharges measurably. Under a Belcoil transmitting at
4.2 V as the primary, the shorted secondary carries about 0.7 A peak (0.5 A RMS through each NMOS)
and the macro dissipates about 0.32 W, which the NMOS and their straps carry indefinitely (parked
run of ``make records``, ss_hot, schematic, ``doc/crossings.rst``). A stronger field is outside
the design.

**Transmit.** Transmitting into a bare tank trips the current limit at 1.40 to 1.47 A at 4.2 V over
the corners (limit bench), after which the shorted coil rings down to 371 mA peak (txopen, tt). A
Belcoil receiver at k = 0.3 draws 0.83 A peak on the transmit side and does not trip it at 4.2 V
(txrx, tt). These figures are from the schematic in the ``.ci/run`` of commit 530a37d. The trip
level falls with the battery, to about 1.0 A at 3.0 V and ss_hot (limit bench, schematic, a run
outside CI while the limit was designed), which was not checked against a receiver.

Open items
----------

These figures are not met, or not measured, and each stands in ``signoff/pending`` with its best
figure and reason:

- Comparator and driver current: about 106 uA at ff_hot against the 80 uA budget, on the drawn
  cell as on the schematic.
- Comparator turn-off delay: 8.0 ns at ss_cold and 8.1 ns at ss_hot against the 7 ns budget on the
  drawn cell. The offset leads the current's zero by most of the delay, so the lateness rows hold.
- The charge curve does not follow the closed form of the charging mode: the fit gives 388.6 mA
  and -17.81 A/s, the closed form 470.9 mA and -7.49 A/s.
- The current limit is a first cut: its trip level is held only at 4.2 V, falls to about 1.0 A
  at 3.0 V and ss_hot, and its comparator offset under mismatch is not sampled.
