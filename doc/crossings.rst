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
