Design review
=============

The plan was reviewed against the specification before design, by hand calculation of concrete
cases, and a second set of cases was raised later from the plan and the specification alone. The
table keeps each finding with its failing case, its severity, the fix, and what covers it now. A
finding marked "not covered yet" has no bench or row yet, and its part is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Cold start with the host unpowered: VREF at 0 V disabled the trip, and the output ran
       towards 13 V.
     - critical
     - The trip is enabled by BIASOK. While VREF is missing it acts on the coarse reference
       (about 3.8 V), so a flat battery charges past the host's start-up and stops there.
     - Row ``coldstart_no_reference`` (coldstart bench with VREF at 0 V, run to 1 us after the
       trip, highest output at most 4.3 V, ff_hot; no peak is printed unless EOC rose). The eoc
       bench applies VREF late, ramps it slowly and dips it (``reference_handover``,
       ``reference_dip``).
   * - DR2
     - Both one-shots set when the forced state releases, each waiting for the other gate, so
       both NMOS stay off.
     - high
     - EN low or FORCE high resets every latch, ENC stays low for about 100 ns after both gates
       are sensed low, a power-on reset, and the latches are also reset when the AC node swings
       to the battery (added after the deadlock was met in a receive run).
     - Rows ``release_pulses`` (end-of-charge release with the coil driven, tt and ff_hot) and
       ``wake_pulses`` (PD release, every corner).
   * - DR3
     - HOLD and FORCE released together at ff_hot let a PMOS and the NMOS of its leg conduct
       together.
     - high
     - FORCE releases first, HOLD only after both NMOS gates are sensed low; HOLD whenever both
       NMOS gates are high.
     - Rows ``release_overlap`` (tt, ff_hot), ``wake_overlap`` (every corner) and
       ``modes_overlap``, ``modes_hold_lead``, ``modes_release_gap`` (mode_control through PD,
       EOC and both MODE changes). A MODE step of the whole circuit with the coil driven
       (``make records``, outside CI) shows no overlap (``doc/crossings.rst``).
   * - DR4
     - A 10 ns turn-off delay with a 3 mV offset left 3.0 to 3.5% of reverse charge.
     - high
     - Net lateness at most 6 ns, turn-off delay at most 7 ns at the slow corners, offset at least
       4 mV after 3 sigma.
     - Rows ``adiode_late``, ``adiode_delay``, ``adiode_offset`` and ``reverse_charge``, and the
       30-sample rows ``adiode_offset_spread`` and ``adiode_late_spread`` at tt and ff_hot.
   * - DR5
     - At ff_hot the 4.2 V receive run sat on the 4.20 V trip.
     - high
     - The rx and wake benches set VREF to 1.30 V (trip at 4.55 V).
     - Row ``receive_trip_clear`` (rx prints ``eoc_v``, at most 0.5 V, 5 and 50 mA, every
       corner).
   * - DR6
     - The tuned-link formula gave the wrong drive (46 mA for 50 mA, and far off at 5 mA).
     - high
     - The drive comes from the exact phasor solution with the detuning, the link starts at its
       steady state, the rx bench regulates the amplitude on the charge current, also through
       the measured cycles, and a run more than 5% from the target fails.
     - Rows ``charge_current_50ma`` and ``charge_current_5ma``; the rx post step fails a run
       beyond 5%.
   * - DR7
     - On 100 nF with 5 us of bias start-up, active rectification began at 4.1 to 4.6 V.
     - high
     - Bias chain active within 1.5 us of VBAT reaching 2.0 V. The bench first used 330 nF and
       now uses 100 nF, the faster ramp (about 0.5 V/us).
     - Row ``cold_start`` at every corner (coldstart prints ``active_v`` and
       ``slope_v_per_us``), and ``bias_active`` on the startup bench.
   * - DR8
     - The model left out 1.6 points of loss.
     - medium
     - The model takes bias, the supply charge of each gate pulse, the AC node and PMOS gate
       capacitances and the coupling switch from block runs at the same corner.
     - Row ``model_agreement`` (model bench at every corner, which prints the low-side, PMOS and
       supply loss terms of the model and of the transistors).
   * - DR9
     - The cross-coupled PMOS return charge from the battery after each current reversal.
     - medium
     - Counted separately from the active diodes' reverse charge and bounded by the efficiency
       rows.
     - rx prints ``battery_reverse_pct`` and ``pmos_return_pct`` (reverse current through the two
       PMOS channels, against the net charge delivered) at 5 and 50 mA; no row reads them. The
       PMOS return is 1.8% at 50 mA and 23.3% at 5 mA at tt, and 1.7 to 2.3% and 19.5 to 28.4%
       over the corners (rx, schematic, CI run of 09b4323), as the plan's 2.3% and 23%
       estimated. Earlier
       runs printed 0 for it, because the kit's MOS devices report the magnitude of the channel
       current, and the figure took that as signed (``doc/failures.rst``). The charge that flows
       back out of the battery at the pin (1.3% at 50 mA and 17% at 5 mA at tt, same run) is the
       net of the macro's own draw, mostly NMOS gate charge taken in spikes of about 40 mA at
       each turn-on, and the PMOS return. One run with a zero-volt source in each block's supply,
       in a copy of the top netlist, split the draw at tt (rx, schematic, not kept): at 50 mA the
       two active diodes take 0.36 mA each and the rest of the macro 45 uA; at 5 mA 0.38 mA each
       and 45 uA.
   * - DR10
     - The CPU budget had no margin.
     - medium
     - Steady-state link start, merged fingers in extracted netlists, times recorded.
     - ``doc/bench_times.rst`` records each bench's CPU time from the CI run and the total.
   * - DR11
     - Parked or at end of charge under a strong field, each NMOS carries 0.7 A peak.
     - medium
     - The field is stated, and the straps are to be drawn for it.
     - The parked and tripped runs under a 4.2 V square-wave primary (``make records``, outside
       CI) carry 497 and 503 mA RMS through each NMOS at ss_hot (``doc/crossings.rst``).
   * - DR12
     - The power-device gate budgets were too small.
     - low
     - 10 pF and 22 pF budgets, dead time at most 6 ns at ss_cold.
     - Rows ``driver_dead_min``, ``driver_dead_max``, ``transmit_dead_time`` and ``adiode_ron``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - R1
     - A flat battery with the host off charges to about 2.6 V, BIASOK enables the trip against
       VREF at 0 V, and the coil is shorted below the 3.0 V at which the host could start. The
       battery never recharges.
     - high
     - Fixed. While VREF is missing the trip uses a VBE plus PTAT reference on the vertical
       PNP inside eoc_comparator, at about 3.8 V.
     - Rows ``coarse_trip`` (every corner), ``coarse_trip_mismatch`` (30 samples, tt) and
       ``coldstart_no_reference``.
   * - R2
     - Transmitting with no receiver present, the bare tank draws amperes through the bridge.
     - high
     - Fixed in a first cut. ``current_limit`` compares each NMOS drain with a replica NMOS on
       the same gate, blanked for about 10 ns after turn-on, and a latch in ``mode_control``
       ends transmit through the shorted state until MODE or PD changes. The bare tank trips at
       1.42 A and rings down to 0.37 A peak over the last 5 cycles (txopen, tt, 4.2 V, schematic,
       CI run of 530a37d).
     - Rows ``transmit_unloaded_peak`` and ``transmit_limit_overlap`` (txopen, tt),
       ``transmit_receiver_no_trip`` (txrx, tt) and the ``limit_*`` rows (limit bench, every
       corner at 4.2 V).
   * - R3
     - Entry to the shorted state with the coil driven rests on an unchecked HOLD-to-FORCE delay,
       because mode_control does not sense the PMOS gates.
     - high
     - Fixed. mode_control senses each PMOS gate with an inverter that trips near VBAT - 1.2 V,
       and each leg's NMOS is forced on (FORCE1, FORCE2) only once its own PMOS gate is seen
       there, after the 35 ns request delay; the leg then stays forced until the request falls.
     - Rows ``modes_hold_lead`` (the earlier FORCE line against HOLD), ``modes_release_gap``
       (the later one), ``modes_overlap``, ``release_overlap`` and ``tripped_charge``.
   * - R4
     - The active-diode offset is never simulated under mismatch, though the reverse charge
       depends on it.
     - medium
     - Fixed. The adiode bench runs 30 fixed-seed samples at tt and ff_hot, and the offset and
       the lateness are held as 3-sigma rows against the 4 mV and 6 ns budgets. The first-cut
       comparator read 4.0 mV after 3 sigma at ff_hot in a run outside CI.
     - Rows ``adiode_offset_spread`` and ``adiode_late_spread``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - C1
     - The cold start with VREF at 0 V stops at 3.3 V, so its peak cannot exceed the 4.3 V row,
       and an open VREF floats.
     - critical
     - Fixed. With VREF at 0 V the run has no 3.3 V stop and ends 1 us after the coarse trip,
       and it prints no peak unless EOC rose. VREF has a pull-down of about 0.3 uA.
     - ``coldstart_no_reference`` (ff_hot). The eoc bench leaves VREF open at 2.0 V and
       measures the coarse trip (``coarse_trip``). A coldstart run with VREF left open at 2.0 V
       (ff_hot, outside CI) trips on the coarse reference and peaks at 3.95 V.
   * - C2
     - One drive correction lands 46.4 to 47.1 mA at 50 mA and far off at 5 mA.
     - high
     - Fixed. The rx bench regulates the primary amplitude on the filtered charge current
       through the measured cycles, from 0.3 us at 50 mA and from 0.7 us, past the start's
       transient, with three times the gain at 5 mA, and the link model was refitted for the
       faster comparator. The 5 mA runs land 4.99 to 5.11 mA at the four corners (rx,
       schematic).
     - Rows ``charge_current_50ma`` and ``charge_current_5ma``; the rx post step fails a run
       beyond 5%, and its test holds a current below and within the target.
   * - C3
     - The RCC offset exceeds the switch drop at 5 mA.
     - high
     - Holds, and the case is wider than stated. At 5 mA the coil current rings through zero
       several times a half cycle with both switches off, so forward current comes in bursts of
       about 20 mA and 20 ns, and the switch carries the last 17 ns of each. The rx bench now
       takes its half cycles from the current's fundamental, so each holds exactly one gate
       pulse there; the offset still ends each pulse at the minimum on-time.
     - ``single_pulse`` and ``receive_light_stretch`` at 5 mA; listed under
       ``charge_current_5ma``.
   * - C4
     - The adiode bench feeds ideal bias and an ideal other leg, and passes where the receiver
       fails.
     - high
     - Fixed in part. The bench runs one leg with the real bias reference and drives it with a
       current that falls through zero at the receive run's own slope (8.8 mA/ns at 3.7 V, about
       2.6 times a sine's), which is what sets the lateness. On the drawn first-cut cell it read
       11.0% reverse charge where rx read 13.0% (tt, 50 mA). A bench running the whole receiver
       through the link agreed within 0.1 points but cost 3.8 us of whole-circuit transient a
       run, about 40 CPU-minutes over its rows at 75 s of CPU a simulated microsecond, and was
       replaced. The other leg's driver and coupling switch are not in the bench. At 50 mA it
       reads 0.13 to 1.01% reverse charge where rx reads 0.10 to 1.36% (both schematic, CI run of 0c3a406), and
       it did not show the receiver letting go at the end of the minimum on-time at ff_hot and
       4.2 V when the input pair's bias was cut (``doc/failures.rst``).
     - adiode rows, and the 30-sample rows ``adiode_offset_spread`` and ``adiode_late_spread``
       on the same bench at ss_cold and ss_hot.
   * - C5
     - Junction areas are missing in the comparator, bias and EOC cells and the low-side mux.
     - medium
     - Fixed. Areas and perimeters follow the kit's finger rule on every device of the
       comparator, the bias reference, the EOC comparator and the low-side mux and pre-driver,
       and the drawn active diode takes its own from the extraction.
     - adiode at ss_hot moved from 9.98 to 10.70 ns with them (first-cut comparator, old bench).
   * - C6
     - The start-up figures clip times before the end of a 50 us ramp to 0.
     - medium
     - Fixed. The startup bench ramps the battery at 1 V/us, twice the cold start's slope, and
       measures from VBAT crossing 2.0 V without clipping; a reference that is active before
       2.0 V reads negative.
     - Rows ``bias_startup``, ``bias_active`` and ``bias_restart`` at every corner.
   * - C7
     - Overlap and dead time are read 1.0 V from each rail, and fast cold at 4.2 V is never run.
     - medium
     - Fixed. A switch counts as on at about 15 nA/um at ff_hot: 0.5 V from its rail for the
       NMOS and 0.65 V for the PMOS, whose thresholds there are 0.76 V and 0.97 V. An overlap
       figure fails when either switch never turns on in its window. The lower level found a
       0.07 ns overlap on forced entry with the coil driven, mended in the high-side hold.
       ``make crossings`` runs each block's shortest bench at ss -20 C 3.0 V with low passives,
       ff 85 C 3.0 V, ff -20 C 4.2 V and ff 85 C 4.2 V with high passives. At ff -20 C 4.2 V
       the mode sequences overlapped for 2.22 ns on leaving the shorted state; the comparator's
       turn-on filter is now held empty while disabled, and the case is a row.
     - Rows ``modes_overlap``, ``modes_overlap_fast_cold``, ``release_overlap``,
       ``wake_overlap``, ``transmit_dead_time``, ``driver_dead_min``; ``doc/crossings.rst``.
   * - C8
     - pd's PD pull-up sits ahead of the ammeter, and modes presets its figures to passing
       values.
     - low
     - Fixed. PD is pulled up from the battery pin after the ammeter, and every modes figure
       starts at a failing value.
     - Rows ``power_down`` and ``modes_pulldown``.
   * - C9
     - The sign-off run cost 318 CPU-minutes and cannot land on 2 cores.
     - high
     - Every whole-circuit run was shortened: rx 3.07 us with the drive regulated from the start,
       tx 2.2 us, wake 4 us, release 6 us, cold start on 100 nF, and every ``save`` follows the
       last ``reset``. The end-of-charge benches were split so that the 120 mismatch runs of the
       trip cover 0.82 ms each, and the active-diode rows moved to a one-leg bench of about 10 s.
     - ``doc/bench_times.rst``.
   * - A1
     - A coarse trip on a MOS threshold moves 8% from 25 to -20 C.
     - high
     - Fixed. The coarse reference is VBE plus a PTAT term from eight vertical PNP against one,
       about 1.22 V, compared with 9/28 of VBAT.
     - Rows ``coarse_trip`` and ``coarse_trip_mismatch``.
   * - A2
     - VREF rising through 0.8 V at 4.10 V sets a 2.8 V trip, and the hysteresis holds it.
     - high
     - Fixed. VREF is valid only after staying above about 1.1 V for about 40 us, and every
       change of validity holds EOC low and the hysteresis off for about 1.5 us while the
       comparator settles on the new reference. The 40 us count starts again at every PD release
       and every return from transmit, so with the battery above the coarse trip EOC is high and
       the coil shorted for about the first 40 us after each.
     - Rows ``reference_handover`` and ``reference_dip``.
   * - A3
     - A fixed 1 A transmit limit stops battery-to-battery transfer.
     - high
     - Fixed in a first cut. The threshold is a replica of the power NMOS carrying VBAT less
       the trip voltage over a poly resistor, so it follows Rn. At 4.2 V the first half cycle
       that trips peaks at 1.40 to 1.47 A at every corner (limit bench), and a receiver at
       k = 0.3 drawing 0.83 A peak does not trip (txrx, tt), both on the schematic in the CI run
       of 530a37d.
     - Rows ``limit_trip``, ``limit_trip_floor``, ``limit_trip_typical`` and
       ``transmit_receiver_no_trip``.
   * - A4
     - The CPU budget did not fit the long runs.
     - high
     - The cold start runs on 100 nF and every bench's CPU time is recorded from the CI run.
     - ``doc/bench_times.rst``.
   * - A5
     - FORCE gated on both PMOS gates can wait for ever.
     - medium
     - Fixed. Each NMOS waits for the PMOS gate of its own leg only.
     - The stuck bench parks the macro with leg 1's PMOS gate held 2 V below VBAT and no
       high-side driver on it: rows ``stuck_gate_leg_off`` (that leg's NMOS gate stays below
       0.5 V) and ``stuck_gate_other_leg_parks`` (the other leg's NMOS gate within 0.5 V of
       VBAT), at every corner.

Review of the extracted receiver
--------------------------------

The first cut's records of the extracted receiver were read against the specification, and a
second set of cases came from the changes that the plan then made (turn-off on the drawn core,
light load, the layout script, a light-load mode).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - D1
     - The drawn cell's schematic carries no wire loads: 6.7 ns of turn-off delay at ss_cold on
       the schematic against 11.9 ns on the first drawing's extraction.
     - high
     - Fixed. The comparator was designed against the first drawing's extracted loads
       (attached to the schematic's nets in the design runs), and the active_diode cell of
       ``signoff/belcoil.toml`` now takes its layout key, so every bench runs the extraction
       and no schematic stands in for the drawn cell.
     - Every row of the adiode and whole-circuit benches, on the extraction.
   * - D2
     - The extracted receiver breaks down at ss_hot and 3.0 V (27 mA, 84% reverse charge).
     - high
     - Fixed. The first drawing's 15.9 fF on the delay node stretched the minimum on-time to
       36 ns and the turn-on to 28 ns, so a late switch was held past the zero and the battery
       drove the coil backwards (``doc/failures.rst``). The redraw and the minimum on-time
       from a copy of the input bias remove it.
     - ``receive_turn_off_late``, ``reverse_charge`` and ``charge_current_50ma`` at ss_hot.
   * - D3
     - Light load rings in bursts, and the gate pulse outlasts a burst at ss_hot.
     - high
     - Fixed in part. The minimum on-time now comes from a bias copy and the rx loop keeps
       regulating through the measured cycles, so every corner lands within 5% at 5 mA.
       The light-load rule is a row of its own and is not met at every corner.
     - ``charge_current_5ma``, ``reverse_charge``, ``single_pulse`` and ``light_load_lead`` at
       5 mA.
   * - D4
     - The layout script is a general placer and router (1040 lines).
     - medium
     - Fixed. ``layout/active_diode.tcl`` places each device group and lane by hand (865 lines,
       ``doc/layout.rst``), and stops on any crossing or overlap.
     - DRC, LVS and the missing-via fault in ``signoff/active_diode.toml``.
   * - D5
     - ``make rx CORNER=tt`` exits 1 on a good run, because ``--at icharge=0.05`` also judges
       the 5 mA rows at 50 mA.
     - medium
     - Fixed. ``make rx`` passes only the points given, so each row runs at its own point. The
       command's judging of a row's own point under ``--at`` stays open as a 'tool:' row.
     - ``signoff/pending``.
   * - D6
     - Gate charge bounds light-load efficiency (11.7 to 20.9% returned at 5 mA).
     - low
     - Not built. The light-load mode lies beyond the specification.
     - Not covered yet (``receive_light_stretch`` prints the efficiency).
   * - D7
     - Each whole-circuit run printed about 30 "redefinition of .subckt, ignored" warnings,
       because the leaf files included one another and the top included them again. ngspice
       keeps the first definition, so an edit or a planted fault in a later copy could be
       ignored.
     - low
     - Fixed for the project's files. The top cell includes none of the blocks, which signoff
       writes into every run from their own files, and each deck includes only the subcircuits
       that signoff does not supply. Nine warnings remain in each whole-circuit run, all for the
       gate helpers (``gd_inv``, ``gd_nand2``, ``gd_nand3``, ``gd_nand4``, ``gd_nor2``), which
       signoff writes once with each cell that uses them, from the same file. They are listed
       as a 'tool:' row.
     - The run log of every whole-circuit bench; ``signoff/pending``.
   * - D8
     - The reverse-charge budget assumed a sine, though the current falls through zero at
       9.1 to 9.7 mA/ns.
     - high
     - Fixed. The budget is S dt^2 / 2: at most 3 ns of net lateness at 50 mA on the
       extraction, and 4.8 ns (3%) at three sigma of mismatch.
     - ``adiode_late``, ``adiode_late_spread`` and ``receive_turn_off_late``.
   * - T1
     - The light-load minimum on-time rule left out the release delay.
     - high
     - The rule counts the gate's fall against the burst's zero, so the release is in it.
     - ``light_load_lead`` (rx, 5 mA).
   * - T2
     - At 5 mA an offset loop has nothing to act on.
     - high
     - The offset is fixed, and the light-load edge has its own means: a minimum on-time set
       by a copy of the input bias instead of a starved inverter.
     - ``light_load_lead`` and ``reverse_charge`` at 5 mA.
   * - T3
     - A light-load subarray mode changes an offset loop's gain fivefold.
     - medium
     - Not applicable. No subarray mode and no offset loop are built.
     - None needed.
   * - T4
     - The minimum on-time chain is timing-critical wiring.
     - medium
     - Fixed. The chain is drawn as short lanes (DLY 4.9 fF, GNLATE 7 fF), and the delay is set
       by a bias current into the 24 fF delay capacitor.
     - ``light_load_lead``, and the wiring table in ``doc/layout.rst``.
