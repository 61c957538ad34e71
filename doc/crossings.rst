Runs outside CI
===============

Two make targets run benches that CI leaves out, once, and their results are recorded here with
the commit they ran on. Both write a configuration of their own into ``build/`` with
``belcoil/crossings.py``, from ``signoff/belcoil.toml`` and the locked limits, so they simulate
the same cells as the sign-off run.

Recorded whole-circuit runs
---------------------------

``make records`` runs a MODE step of the whole circuit with the coil driven, and the shorted state
under a Belcoil transmitting at 4.2 V. The MODE step starts in receive at 50 mA (rx's starting
state), raises MODE at 0.8 us with CLK running and lowers it at 2.0 us, and the link's primary keeps
driving throughout. The shorted-state runs drive the primary from a 4.2 V square-wave bridge through
the 1.7 Ohm of its switches, with the link starting at rest, and measure the last 10 of 6 us. Every
figure below is from the run of commit 2ba4db9, with the drawn active diode's extraction.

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
     - 760 mA, drawn from the battery in transmit against the driven coil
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
measurably in the shorted state (0.03 mA parked, 0.26 mA out of the battery tripped).

Crossing runs
-------------

``make crossings`` runs each block's shortest bench (adiode, driver, modes, eoc, eocref and
startup) at four crossings that the sign-off corners leave out, with every row that reads those
benches and no mismatch samples. The active diode is simulated from its schematic, as in the
sign-off run. Every figure below is from the run of commit 43478f3.

==================  =======  ====  ======  ===========
Corner              Process  VBAT  Temp    Passives
==================  =======  ====  ======  ===========
ss_cold_low_rc      ss       3.0   -20 C   low
ff_hot_3v0          ff       3.0   85 C    low
ff_cold_4v2         ff       4.2   -20 C   low
ff_hot_high_rc      ff       4.2   85 C    high
==================  =======  ====  ======  ===========

Twenty of the 25 rows are met at all four crossings. The others:

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 44

   * - Row
     - Limit
     - Worst
     - Disposition
   * - modes_overlap
     - 0 ns
     - 2.22 ns at ff_cold_4v2
     - A PMOS and the NMOS of its leg overlap in the mode sequences at the fast cold crossing.
       Not mended yet, and listed in ``signoff/pending``.
   * - modes_pulldown
     - 1 uA
     - 1.03 uA at ff_cold_4v2
     - The pin pull-downs' long channels pass 3% more than the budget. Listed.
   * - adiode_current
     - 80 uA
     - 97.0 uA at ff_hot_high_rc
     - The same miss as at ff_hot (127.8 uA), listed.
   * - eoc_current
     - 25 uA
     - 27.2 uA at ff_hot_3v0
     - The row is stated at tt, where the cell draws 21.3 uA; printed here for the record.
   * - eoc_trip
     - 4.14 to 4.26 V
     - not measured
     - The generator dropped the row's reason, which says why the eoc deck does not take
       {vdd}, so signoff refused the row. The reason is now kept; the row was not rerun.

The worst met figures include a turn-off delay of 5.99 ns and a lateness of 2.41 ns at
ss_cold_low_rc (adiode, 50 mA), a shortest driver dead time of 1.24 ns at ff_cold_4v2 and a coarse
trip of 3.807 to 3.818 V.
