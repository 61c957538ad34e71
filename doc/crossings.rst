Runs outside CI
===============

Two make targets run benches that CI leaves out, once, and their results are recorded here with
the commit they ran on. Each writes a configuration of its own into ``build/`` with
``belcoil/crossings.py``, from ``signoff/belcoil.toml`` and the locked limits, so they simulate
the same cells as the sign-off run.

Recorded whole-circuit runs
---------------------------

``make records`` runs a MODE step of the whole circuit with the coil driven, and the shorted state
under a Belcoil transmitting at 4.2 V. The MODE step starts in receive at 50 mA (rx's starting
state), raises MODE at 0.8 us with CLK running and lowers it at 2.0 us, and the link's primary keeps
driving throughout. The shorted-state runs drive the primary from a 4.2 V square-wave bridge through
the 1.7 Ohm of its switches, with the link starting at rest, and measure the last 10 of 6 us. Every
figure below is from the run of commit 6eaace5, with the active diode's schematic and its drawn port
wiring. The run of commit 2ba4db9, on the drawn active diode's extraction, gave the same figures
within 1% but for the battery's peak (760 mA).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - Run
     - Corner
     - Figure
     - Value
   * - MODE step, receive to transmit and back
     - tt
     - overlap_ns
     - 0 ns of a PMOS and the NMOS of its leg both on
   * -
     -
     - battery_peak_ma
     - 786 mA, drawn from the battery in transmit against the driven coil
   * - Parked, PD high
     - ss_hot
     - nmos_rms_ma
     - 497 mA RMS through each NMOS (687 mA peak)
   * -
     -
     - dissipation_mw
     - 321 mW into the coil terminals, almost all of it in the two NMOS
   * - Tripped, 4.25 V battery
     - ss_hot
     - nmos_rms_ma
     - 503 mA RMS through each NMOS (696 mA peak)
   * -
     -
     - dissipation_mw
     - 248 mW into the coil terminals

The shorted secondary carries the 0.7 A peak that the plan states for this field, and the NMOS
straps are drawn for it (``doc/layout.rst``). The battery neither charges nor discharges
measurably in the shorted state (0.03 mA parked, 0.19 mA out of the battery tripped).

Crossing runs
-------------

``make crossings`` runs each block's shortest bench (adiode, driver, modes, eoc, eocref and
startup) at four crossings that the sign-off corners leave out, with every row that reads those
benches and no mismatch samples. The active diode is simulated from its schematic, as in the
sign-off run. It ran twice: on commit 43478f3, and on commit 6eaace5 after the two mends below.

==================  =======  ====  ======  ===========
Corner              Process  VBAT  Temp    Passives
==================  =======  ====  ======  ===========
ss_cold_low_rc      ss       3.0   -20 C   low
ff_hot_3v0          ff       3.0   85 C    low
ff_cold_4v2         ff       4.2   -20 C   low
ff_hot_high_rc      ff       4.2   85 C    high
==================  =======  ====  ======  ===========

On commit 6eaace5, 25 of the 27 rows are met at all four crossings. The rows that missed in either
run:

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 44

   * - Row
     - Limit
     - Worst
     - Disposition
   * - modes_overlap
     - 0 ns
     - 2.22 ns at ff_cold_4v2 (43478f3)
     - A PMOS and the NMOS of its leg overlapped in the mode sequences at the fast cold
       crossing. The case is the exit from the shorted state, where both AC nodes float about
       0.3 V below GND after the NMOS gates fall, both turn-on filters fill while the comparators
       are disabled, and both legs fire on enable, each PMOS gate following the other leg's AC
       node down. The filter is now held empty while disabled: 0 ns at every crossing on
       6eaace5, kept as row ``modes_overlap_fast_cold``.
   * - modes_pulldown
     - 1 uA
     - 1.03 uA at ff_cold_4v2 (43478f3)
     - The pin pull-downs' long channels passed 3% more than the budget. With a fourth section
       a pin, 0.77 uA at ff_cold_4v2 on 6eaace5, kept as row ``modes_pulldown_fast_cold``.
   * - adiode_current
     - 80 uA
     - 97.0 uA at ff_hot_high_rc (both runs)
     - The same miss as at ff_hot (127.8 uA on 6eaace5), listed.
   * - eoc_current
     - 25 uA
     - 27.2 uA at ff_hot_3v0 (both runs)
     - The row is stated at tt, where the cell draws 21.3 uA; printed here for the record.
   * - eoc_trip
     - 4.14 to 4.26 V
     - not measured (43478f3)
     - The generator dropped the row's reason, which says why the eoc deck does not take
       {vdd}, so signoff refused the row. With the reason kept, 4.198 to 4.200 V on 6eaace5.

The worst met figures on 6eaace5 include a turn-off delay of 5.99 ns and a lateness of 2.41 ns at
ss_cold_low_rc (adiode, 50 mA), a shortest driver dead time of 1.24 ns at ff_cold_4v2 and a coarse
trip of 3.807 to 3.818 V. In that run the two fast cold rows kept their -20 C and repeated
the modes rows at -20 C at every crossing. They pin a crossing of their own, so the generator now
leaves out every row that sets its temperature or battery.

Extracted active diode
----------------------

Before the sign-off runs took the extraction, a separate target (``make extracted``, since
removed) ran the rx and adiode benches on the active diode's merged extraction (``make pex``,
capacitance only) at the four sign-off corners, with every row that reads those two benches,
mismatch samples included, and every other cell on its schematic. Every figure below is from its
run of commit 38ebb40 (rx and adiode, extracted). Every bench of ``signoff/belcoil.toml`` now runs
the extraction, and ``doc/bench_times.rst`` names the run that replaces these figures.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - rx
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Efficiency, 3.7 V, 50 mA
     - 91.55%
     - 89.69%
     - 89.25%
     - 92.40%
     - at least 80%
   * - Reverse charge, 3.7 V, 50 mA
     - 4.24%
     - 5.63%
     - 5.26%
     - 2.99%
     - at most 3%
   * - Charge current, corner battery, 50 mA
     - 48.89 mA
     - 47.11 mA
     - 27.12 mA
     - 48.06 mA
     - 47.5 to 52.5 mA
   * - Reverse charge there
     - 4.24%
     - 7.08%
     - 84.2%
     - 14.4%
     - at most 3%
   * - Charge current, corner battery, 5 mA
     - 3.36 mA
     - 4.72 mA
     - 9.64 mA
     - 3.78 mA
     - 4.75 to 5.25 mA
   * - Half cycles without one pulse, 5 mA
     - 9
     - 7
     - 11
     - 5
     - 0

The efficiency rows hold on the extraction at every corner, 2.5 to 5.2 points below the schematic
(94.1 to 95.0% in the CI run of 65578d2, which has the same circuits, rx, schematic). Every other receive row fails: the turn-off
comes 3.8 to 5.4 ns later than on the schematic (adiode, schematic and extracted), so each NMOS
carries reverse current for that long,
and at 3.0 V and ss_hot the receiver breaks down to 27 mA with 84% reverse charge and three half
cycles without one pulse. The amplitude loop, tuned on the schematic, lands outside its 5% at
ss_cold and ss_hot at 50 mA and at every corner at 5 mA. A run outside its 5% prints its figures,
but the rows take none of them.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - adiode, 50 mA
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Turn-off delay
     - 9.51 ns
     - 11.12 ns
     - 11.26 ns
     - 10.22 ns
     - at most 7 ns (slow corners)
   * - Lateness
     - 6.08 ns
     - 7.84 ns
     - 7.92 ns
     - 7.24 ns
     - at most 6 ns
   * - Reverse charge
     - 4.09%
     - 5.46%
     - 5.50%
     - 5.71%
     - at most 2%
   * - Offset
     - 12.11 mV
     - 9.59 mV
     - 13.78 mV
     - 12.87 mV
     - at least 4 mV
   * - Supply current
     - 68.8 uA
     - 53.2 uA
     - 65.5 uA
     - 105.7 uA
     - at most 80 uA

Under 30 mismatch samples the offset's mean less three sigma is 7.14 mV at tt (at least 4 mV) and
the lateness's mean plus three sigma 16.4 ns at ff_hot (at most 6 ns). The run's verdict was
SIGNOFF FAIL, as expected while the extraction misses its turn-off; ``signoff/pending`` lists it
under ``extracted_receiver``, and ``doc/failures.rst`` records the four layouts tried.

An earlier run, on commit e53d14f with the comparator before its turn-on filter reset and the
bias reference before its diffusion resistor, gave 89.6 to 92.9% efficiency and 2.6 to 6.1% reverse
charge at 3.7 V and 50 mA, and a turn-off delay of 9.89, 11.87, 11.55 and 7.93 ns at tt, ss_cold,
ss_hot and ff_hot. The later design turns off 2.3 ns later at ff_hot on the extraction; which of
its three changes (the filter reset, the BODY pull-up's bin and the reference) moved it was not run
apart.
