Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that was
made. Figures are from schematic runs at the corner named.

Link and benches
----------------

**PMOS return read as zero.** The rx bench took each power PMOS's ``id`` as a signed drain
current, but the kit's devices report the channel current's magnitude whichever way it flows,
so the return through the cross-coupled PMOS never showed and ``pmos_return_pct`` read 0 in every
run. A device with its drain below its source and one above it, at the same gate drive, gave the
same positive ``id``. The bench now takes the sign from the drain-source voltage and adds the
drain junction's ``ibd``. At tt the return is 1.8% of the net charge at 50 mA and 23.3% at 5 mA
(rx, schematic, CI run of 09b4323), which the architecture estimated at 2.3% and 23%.

**Primary drive started off its steady state.** The first link start put a DC source in series
with each tank capacitor. At the operating point the capacitor and the source are one open branch,
so the loop voltage, not the source, set the capacitor's voltage, and the primary current began at
a fifth of its steady amplitude. The source now steps from its value to zero in the first 100 ps,
which leaves the capacitor at its steady-state voltage.

**Secondary capacitor voltage depended on the rectifier's state.** The start estimated the coil
terminals' difference at the operating point as VBAT plus 0.15 V. With the active diode's gate low
at the operating point the terminals sat 0.6 V further apart, the secondary capacitor started
0.6 V off, and the link beat at plus or minus 40% for 3 us (rx, tt). Each link deck now reads the
difference from an operating point first and sets the capacitor's source from it.

**Operating point singular with one thread.** With `num_threads` set, ngspice found the linear
link's operating-point matrix singular at the capacitor nodes (a current source across an open
capacitor), and gmin stepping failed. A 1 GOhm resistor across each tank capacitor keeps the matrix
regular and draws nothing measurable.

**Drive correction by restarting doubled the run.** Restarting from the operating point after the
correction cost a second settling time, and the beat from the start made the first charge reading
uncertain. The correction now stops the run after the first 10 measured cycles, scales the drive
sources in place and resumes, so only the small step of the correction has to settle.

**Link beat lasted for microseconds.** With the primary driven by an ideal sine through its coil's
350 mOhm alone, the link's natural modes were barely damped, because a rectifier into a battery
adds almost no damping to a change of amplitude. After PD release at 3.0 V the coil current still
beat between 40 and 170 mA 10 us later (wake, tt). The primary source now has the 1.7 Ohm of a
transmitting bridge's two switches, which the phasor solution includes.

**One drive correction misses the charge current.** The first correction scaled the drive by the
phasor's incremental slope and landed 5.0% above 50 mA at tt; the second assumed the charge current
proportional to the secondary's EMF less 0.78 of the rectifier's square-wave fundamental and landed
5.8 to 7.2% below it at every corner (rx, CI run). The charge current moves 3 to 4% for 1% of drive
at 50 mA, so no open-loop step lands reliably. The rx bench now regulates the primary amplitude on
the filtered charge current with an integrator, as a transmitter's power control would, and freezes
it 1.6 us into the run, before the 10 measured cycles. The phasor's rectifier model was refitted at
the same time (a back EMF of 0.96 of the square wave's fundamental plus 4.4 Ohm), so the loop starts
within 1% of its final drive. At 50 mA the runs land at 49.6 to 50.2 mA at every corner (rx,
schematic, `signoff sim` at each corner).

**Receiver alternates between two states at ff_hot.** At ff_hot and 3.7 V the receiver
rectifies well for a few cycles (93%, gate pulses of about 60 ns) and then for about 0.7 us gives
only the 16 ns minimum on-time in each half cycle, with the body diodes carrying the rest (82%).
The comparator lets go at the end of the minimum on-time although the switch drop is about 30 mV,
so its trip point moves with its state. With the amplitude loop the charge current swings between
25 and 69 mA and the 3.7 V run measures 30.3 mA; a loop that starts at 0.5 us measured 28.5 mA,
and one at half the gain 42.0 mA (rx, ff_hot, schematic). The 4.2 V run at 50 mA lands at
50.2 mA. This is still open and listed.

**End-of-charge run started inside the hysteresis band.** With the battery at 4.10 V at t = 0,
between the 4.05 V falling and the 4.20 V rising trips, the operating point could leave EOC high,
and the shortened release run found EOC rising 0 times (release, tt). The run now starts at 4.00 V,
below both trips.

**A stop condition on an unsaved vector.** The cold start's stop on the trip timer named a node that
was not in the save list, and every time point printed an error that voided the run. The node is
now saved. The timer's first capacitor was also a million times too large, so the run with VREF at
0 V went on to the end of the transient; it now stops 1 us after the trip (coldstart, ff_hot).

**Whole-circuit runs were too slow.** With a 100 ps maximum step the receiver took 14 minutes for
6 us (tt). A 1 ns maximum step, with the simulator's own step control at the edges, and the KLU
solver cut this to about 40 s a microsecond. The gate-drive bench gave the same dead times to
within 10 ps with 1 ns steps.

**Zero crossings counted ringing.** The coil current rings near zero during commutation, and plain
crossings found three or four per half cycle. Crossings of the coil current now count only once the
current has left plus or minus 10% of its peak.

**Operating point fell back to a transient one.** With the link started at its steady state the
whole receiver's operating point failed gmin and source stepping, and ngspice's transient fallback
left the mode control's release latch and the comparators' latches in arbitrary states. In one rx
run at tt ENC started low and HOLD high, so the first 150 ns ran on the body diodes and the loop
overshot to 53.6 mA. The rx and release decks now give .ic values to the NMOS gates, the release
latch and the comparators' latches, and the coil terminals' difference is taken as VBAT plus the
peak current through about 1 Ohm instead of from an operating point. Forcing the comparator outputs
and the PMOS gates as well fought the circuit at the operating point and drew 100 mA from the
battery, so only latch nodes are given. Gmin stepping now converges, and the ff_hot runs, which
alternated between active rectification and the minimum on-time, land at 48.9 and 49.0 mA.
The run at ss_hot and 5 mA still fell back in the CI run of 0c3a406. On commit 6eaace5, which holds
the turn-on filters empty while disabled and adds a pull-down section a pin, its operating point
converges by gmin stepping too (rx, ss_hot, 3.0 V, 5 mA, schematic, stopped at 5 ns). Which change did it was
not run apart.

**Light-load half cycles split by ringing.** At 5 mA the coil current rings through zero several
times a half cycle while both switches are off, so windows taken from its zero crossings numbered
78 in 10 cycles and every window without a gate pulse counted as a fault (rx, tt). The windows
now follow the zero crossings of the current's fundamental.

**Drive model off at 5 mA.** With the faster comparator the phasor drive gave 4.13 mA at 5 mA and
tt, and the amplitude loop, reacting first to the start's own transient, froze at 4.21 mA. Two
open-loop runs at 1.000 and 1.008 of the drive gave 4.13 and 4.70 mA (rx, tt, schematic). The
rectifier model was refitted to 0.973 of the square wave's fundamental plus 3.55 Ohm, which moves
the 5 mA drive by 1.15% and the 50 mA drive by 0.1%, and the loop now starts at 0.3 us.

**Second light-load state was the start transient.** At 5 mA the receiver seemed to have two
states with charge currents about 30% apart at the same drive, and the loop, frozen at 2.4 us,
landed the ff_hot run at 4.25 mA. We held the drive at 0.993 with no loop at ff_hot, 4.2 V and
5 mA (rx, schematic). For the first 0.6 us the energy of the link's starting state gives 12 to
18 mA, and each switch is held through its whole current lobe (gate pulses of 30 to 32 ns, 86
to 91%). As the transient decays, the drain drop at the end of the minimum on-time falls below
the comparator's offset. The switch then lets go there and the body diode carries the rest of
the lobe, so the current falls to 2.5 mA within a cycle. It recovers in about 1 us to 5.14 mA
with 14 to 16 ns pulses and stays there to the end of the run. The same drive with a dip to
0.965 from 0.4 to 1.2 us lands 5.12 mA, so we found one steady state at that drive. The earlier
spread came from the loop:

- It started at 0.3 us, inside the transient, and at ff_hot wound the drive down by 2.9%.
- Back in the minimum on-time state, the charge current moves only about 15% for 1% of drive at
  ff_hot, which gave the loop a time constant of 2 to 3 us, as long as the time left before the
  freeze. The frozen drive, and the current measured with it, depended on where that recovery
  stood.

In the steady state the switch lets go near the crest of every lobe (23 to 25 mA at tt, with
9 mV across it against an offset of 10 to 15 mV), and the body diode carries 45% of the low
side's forward charge at tt, 58% at ff_hot and 24% at ss_hot. This stays, because the minimum
on-time and the offset belong to the comparator, which is being reworked. The rx bench now
starts the light-load loop at 0.7 us with three times the gain and keeps it regulating through
the measured cycles. The window's mean then differs from the target by the drive's change over
the window divided by the loop gain and the window's length, which was at most 0.13 mA in the
four corner runs below. The charge current and the efficiency are taken at the battery, less
what its 1 uF decoupling capacitor stores in the window (up to 0.4% of the charge in the frozen
ff_hot run). The input power is taken at the coil terminals, so the link tank's stored energy
is outside both figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Battery
     - Charge current
     - Efficiency
     - Reverse charge
     - Pulse faults
   * - tt, 25 C
     - 3.7 V
     - 5.00 mA
     - 77.7%
     - 0.15%
     - 0
   * - ss_cold, -20 C
     - 3.0 V
     - 4.99 mA
     - 83.5%
     - 0.00%
     - 0
   * - ss_hot, 85 C
     - 3.0 V
     - 5.04 mA
     - 81.5%
     - 3.11%
     - 0
   * - ff_hot, 85 C
     - 4.2 V
     - 5.11 mA
     - 75.3%
     - 0.11%
     - 0

The table is from ``signoff sim`` at each corner with the deck of commit a5131ee (rx, schematic,
5 mA). The reverse charge at ss_hot is still over its 3%, which is the minimum on-time outlasting
the lobe, and is listed.

**End-of-charge run started inside the hysteresis band again.** The eoc bench with VREF valid from
the start began at 4.15 V, between the two trips, and 7 of 30 samples at ff_hot started with EOC
high. It now starts at 4.00 V and steps to 4.15 V.

Active diode
------------

**Both hard-off latches set at once.** In the whole receiver at tt and 50 mA, the link's start-up
beat made one leg miss a pulse. Its hard-off latch waited for the other leg's gate, which in turn
waited for the first, and both switches stayed off for the rest of the run (the failure of the
design review's second finding, met in normal operation). The latches are now also reset when the
AC node swings up to the battery, which ends every half cycle whether or not the other leg pulsed.

**Shoot-through at wake.** About 0.5 us after PD release the comparator, whose bias had only just
settled, decided 5 ns late, and the gate rose while the AC node was already back at the battery.
The leg conducted through the cross-coupled PMOS and the NMOS together, with 2.65 ns of overlap and
a 1.1 A battery spike (wake, tt). The comparator output is now blocked while the AC node is above
about 0.8 V, so the switch can never turn on with its drain up at the battery.

**Long devices would not load.** The starved delay inverter used L = 24 um, for which the kit has
no g5v0d10v5 model. Every long device is now 20 um or shorter.

**Mirror ratios off across model bins.** A 2 um and a 4 um wide PMOS fall in different model
bins, so mirrored currents came out far from their ratios. Every PMOS current source is now a
multiple of one 2/2 unit, and the input devices are fingers of one width.

**Gate bias doubled at ff_hot.** With over 3 V across it the bias mirror nearly doubled its
current, the replica branch hit its limiter and the comparator stayed off. A self-cascode device
now takes that voltage.

**Gate bias kicked by the AC swing.** The input device's gate-source capacitance pulled the gate
bias down 0.3 V when AC fell to the body diode, and the switch opened 34 ns early at ss_cold. Twice
the bias current and a 0.8 pF MIM capacitor on the gate bias fixed it.

**Branch limiter saturating at ff_hot.** With 17.5 uA branches and a 27 uA limiter the turn-off
was 9.7 ns late and the reverse charge 4.2%. The branches now run at 12.5 uA with the limiter at
2.4 times that.

**Comparator rework not adopted.** A faster comparator (narrower second stage, extra tail current
while on, a poly-RC turn-on filter and minimum on-time, the hard-off state taken from the offset
latch) met the 7 ns delay at the slow corners (6.8 ns at ss_hot, adiode) and gave 94 to 95.3% at
50 mA with 0.01 to 0.8% reverse charge (rx, tt, ss_cold and ff_hot), each from `signoff sim` at one
corner on the schematic. At ss_cold it misses whole gate pulses: as the turn-on filter releases
the output, the offset latch flips to its set state although the gate is still low, and the output
stays blocked for the half cycle (rx, ss_cold, schematic, with the latch nodes saved). Doubling the
latch devices and loading its nodes did not stop it. The misses restarted the active start of the
cold start at 3.2 V, above the 3.0 V that the first cut meets, so the rework was set aside.

**Block bench passed where the receiver failed.** The active-diode bench drove one leg with a
sinusoidal current, an ideal 5 uA bias, a 200 Ohm resistor for the coupling switch and an ideal
pulse for the other leg, and read 0.48% and 3.3 ns late at ss_hot against 3.6 to 4.4% in the
receiver. The whole receiver driven by the same sinusoidal current still read 0.38% and 3.0 ns at
tt, against 3.64% in rx (adiode and rx, tt, 50 mA, schematic with junction areas). The coil
current is not a sine. Its zero crossings are about 2.7 times steeper (8.8 mA/ns at 50 mA, tt),
because the bridge's square wave drives the coil's own inductance and the loaded tank filters
little, and the reverse charge grows with that slope. The bench now runs the whole receiver through
the link with the receive bench's amplitude loop, and reads 3.61% where rx reads 3.64%.

**Link operating point failed in the block bench.** With the first diode's supply split off for
its ammeter, the plain `op` of the driven link failed gmin and source stepping and the transient
operating point, and the secondary capacitor started from a guessed voltage (adiode, tt). The
transient's own start converged by source stepping, so the deck now reads the coil terminals'
difference from the first point of a 0.2 ns transient.

**Trip level read after the switch opened.** With 2 ns steps the static run read the AC level at
the output's fall after the switch had already opened, and printed 295 mV at ss_cold. The level is
now read 2 ns earlier, where the ramp has moved it by 0.1 mV.

**Switch turned on into a current ring.** At a low point of the link's start-up beat the coil
current rang back through zero just after the node commuted. The comparator turned the switch on
for the short forward bump, the current reversed through it for the minimum on-time, and the
hard-off latch then left the half cycle's real forward current to the body diode. The charge
current fell to 22 to 25 mA with 44 to 65% reverse charge (adiode, tt, 50 mA, with and without the
faster second stage). The output may now rise only after the body diode has conducted for about
6 ns, detected on the first stage's load node, and then holds itself until the comparator lets go.
The first detector was a skewed inverter on RB, which drew 20 uA while RB sat mid-rail and added
0.4 ns to the turn-off at ss_cold. It is now a small NMOS against a 2.5 uA unit.

**Turn-on filter too short at ff_hot.** With 0.4 pF (about 6 ns to mid-rail) the switch still
turned on into the current ring at ff_hot, where the poly resistor is at its low end. Six of 17
half cycles of the first leg ended at the minimum on-time, and the run landed 41.1 mA with 3.61%
(adiode, ff_hot, 50 mA). With 0.58 pF it lands 49.1 mA with 0.10% and no pulse fault. The turn-on
then takes 11 to 19 ns from the AC crossing, and the largest turn-off delay at ss_cold moved from
6.92 to 7.00 ns.

**Smaller diode loads upset ff_hot.** Diode loads of 2/1 in place of 4/2 (the same W/L with a
quarter of the gate area on RA and RB), with a 4 um output pull-down, cut the delay to 6.81 ns at
ss_cold and 6.47 ns at ss_hot. At ff_hot the supply current with the switch on rose to 822 uA and
one half cycle ended at the minimum on-time (56.0 mA, adiode, 50 mA), and at tt the operating
point of the short transient had not converged after 7 CPU-minutes. The change was withdrawn.

**Skewed decision stage gained nothing.** Moving the decision threshold to one PMOS threshold
below VBAT, with a weak NMOS stack pulling T1 down, gave 7.09 ns at ss_cold against 7.06 ns with
the original stage (adiode, 50 mA), while leaving the turn-on to a 0.42/4 device. The original
decision stage is kept.

**Turn-off delay over budget.** The first-cut comparator took 8.9 to 9.8 ns against the 7 ns
budget (old adiode bench, all corners), and the whole receiver returned 2.99% at tt and 4.47% at
ss_cold (rx, 50 mA). The second stage now uses 4/0.5 input devices, which load RA and RB far less,
its tail doubles to 25 uA while the gate is on, and Z is held at the tail node through the minimum
on-time. With the turn-on filter below, the delay is 5.84 ns at tt, 7.00 ns at ss_cold, 6.76 ns at
ss_hot and 4.60 ns at ff_hot, and the reverse charge 0.46%, 1.53%, 1.24% and 0.10% (adiode, 50 mA,
schematic). The ss_cold figure is 0.004 ns over the budget, so the row stays listed. The narrower
second stage also raised the static trip from 9.4 to 13.3 mV at tt.

**Static current over budget at ff_hot.** With the real bias reference the comparator and driver
draw 70.1 uA idle and 126.8 uA with the switch on at ff_hot, against 80 uA, because the reference
delivers about 1.6 times its tt current there (adiode, 50 mA, schematic). The first-cut comparator
already read 79.6 uA at ff_hot from an ideal 5 uA bias, and the tail boost adds 12.5 uA at tt. In
a 30-sample mismatch run of the static ramp at tt, 29 samples idled at 32 to 42 uA and one at
100 uA, with its other states at 64 to 66 uA (adiode, tt, schematic). The cause of that sample's
idle current is not found yet. This is still open and listed.

**Static current raised by impact ionization.** The kit's 2 um by 2 um g5v0d10v5 PMOS bin models a
substrate current that rises steeply above about 2.5 V across the device and reaches 2.2 times the
channel current at 4 V (one device at ff and 85 C in a deck of its own, not kept). The 1/2, 2/1 and 2/0.5 bins model almost none. The BODY pull-up
XMPBD held about 4 V and drew 31 uA of it idle, and the VG self-cascode XMPVG2 held 3.2 V and added
4 uA to the gate bias, which the input pair copied 2.5 times (adiode, ff_hot, schematic, with a
per-device current breakdown). This is also what the note on the gate bias doubled at ff_hot
above saw. With both devices moved to the other bins, ff_hot read 54.6 uA idle and 95.9 uA with the
switch on, against 99.1 and 127.8 uA, and every adiode row held (adiode, schematic, every corner).

**First-stage bias cut broke the receiver at ff_hot.** With XMPVG2 in 2/1 fingers the receive run
at ff_hot, 4.2 V and 50 mA landed 44.8 mA, 10.4% low, because the switch let go at the end of the
minimum on-time in about half the cycles (gate pulses of 15 to 16 ns alternating with 55 ns, rx,
schematic). With the lower input-pair current the offset there rose from 14.2 to 18.8 mV (adiode, schematic),
against a switch drop of about 30 mV at the end of the minimum on-time; whether the offset or the
slower first stage let go was not run apart. With XMPVG2 back in 2/2
fingers and XMPBD kept in 1/2 fingers the run landed 49.8 mA at 95.1% (rx, ff_hot, 4.2 V, schematic). The
one-leg adiode bench did not show this. XMPBD's change alone cuts the idle current at ff_hot from
99.1 to 67.5 uA and leaves the switch-on current at 127.7 uA.

**Tail boost traded against the turn-off delay.** With both devices moved, cutting the tail boost
XMPTB from 9 to 6 units saved 9.3 uA at ff_hot (86.6 uA) and cost 0.12 ns at ss_cold (6.79 ns). At
4 units ff_hot read 80.2 uA and ss_cold 7.13 ns against 7 ns (adiode, schematic). The boost is
unchanged.

**Reference spread narrowed.** Across the high_po core resistor the reference gave 0.74 to 1.40
times its tt current over the corners (3.63 uA at ss_cold to 6.89 uA at ff_hot, startup, schematic), and the
comparator followed it. XRC is now HV n-diffusion (25 kOhm), whose +1.4e-3/K and 10% process spread
give 0.83 to 1.20 times (3.77 to 5.47 uA), and the BIASOK trip resistors use the same diffusion so
that its temperature compensation still tracks XRC. With it the comparator draws 103.5 uA at ff_hot
with the switch on, 68.0 uA at tt, and the turn-off delay is 6.69 ns at ss_cold and 6.66 ns at
ss_hot (adiode, schematic). The row is still missed by 23.5 uA at ff_hot and stays listed, with
these three attempts recorded.

**Receive at 5 mA unstable.** At 5 mA the offset is larger than the switch drop at the peak, the
AC nodes commute slowly on about 27 pF each, and the whole receiver gave several short gate pulses
a cycle with battery current spikes of -200 mA (rx, tt). With the amplitude loop the 5 mA runs
measure 3.8 to 4.6 mA, outside the bench's 5%, because the charge current moves about 24% for 1% of
drive there and the pulses still come and go (rx, every corner, schematic). This is still open and
listed.

With the faster comparator the adiode bench lands 4.79 mA at 5 mA (tt, schematic), and shows why a
smaller offset alone would not help. The coil current is not a half sine there: with both switches
off the coil rings with the AC node capacitance, so the current crosses zero several times in each
half cycle, and forward current comes in bursts of about 20 mA peak and 20 ns. The switch turns on
about 10 ns into each burst and carries the rest of it (about 17 ns, with 7 mV across it). The pulse
count then finds more zero crossings than half cycles and reads 34 faults. The light-load regime
needs its own treatment (a smaller node capacitance, or the ringing damped), not only a
load-dependent offset. This is still open and listed.

**Drawn loads put the turn-off 6 to 8 ns late.** With the first drawing's extracted wire loads
attached to the comparator's and driver's nets (14 to 94 fF), the one-unit offset left the
turn-off 5.96 ns late at tt and 7.73 ns at ss_cold, with 3.99 and 5.34% reverse charge (adiode,
50 mA, schematic with those loads). The first stage took 4.4 ns from the input's crossing to RB
crossing RA at tt, the second stage 3.0 ns and the driver 1.2 ns, and more current was not open,
because the comparator already misses its current row at ff_hot. Two units of offset gave 3.31
and 4.68 ns, three units 1.97 ns at ss_cold and 1.95 ns at ss_hot. On the redraw three units led
at every corner (0.31 to 1.15 ns early), but one of 30 samples at tt let go at the 78.5 mA peak of
the adiode bench, where the switch drop (31.5 mV) is only 5 mV above that offset, and a larger
offset also shortens conduction at loads between the two rows. The offset is two units, which
gives 1.27, 2.16 and 2.27 ns of lateness at tt, ss_cold and ss_hot and 3.1 to 4.3 ns at three
sigma (adiode, extracted). No offset loop was built.

**Z released before the end of the minimum on-time.** To let the light-load edge follow the
decision instead of a whole turn-off delay after the minimum on-time, Z was held only until the
delay node fell past a high-threshold inverter, about two thirds of the minimum on-time. At 5 mA
and ss_hot it landed 3.02 mA on the schematic without wire loads, against 4.97 mA with the hold
to the end (rx, 3.0 V), and 9.53 mA on the first drawing's loads, so it was not kept.

**Minimum on-time set by the supply.** A starved inverter into a MOS capacitor gave a minimum
on-time of 21 to 26 ns on the drawn cell (adiode, extracted, ss_cold and tt), not the 10 ns
intended, and longer still at ss_hot and 3.0 V. At 5 mA, where each burst of current lasts about
30 ns, the receive run at ss_hot collapsed to 1.74 mA with 225% reverse charge and six half cycles
without a pulse (rx, extracted). The delay capacitor is now emptied by a copy of the input bias.
With 5 uA the ss_hot run landed 5.10 mA with 2.26% reverse charge, but ss_cold gave 6.30% with the
gate falling 5.6 ns after the burst's zero. With 12.5 uA (one input device's copy) every corner
gives no reverse charge at 5 mA and the gate falls 7.0 to 13.6 ns before the burst's zero, and
ff_hot at 4.2 V and 50 mA gives 94.8%, but at ff_hot and 3.7 V, where impact ionization in the
bias chain raises the copy by about 1.7 times, the switch let go at the end of the minimum on-time
in runs of half cycles, and the loop cycled between that state and full conduction (56.6 mA, rx,
extracted). With 7.5 uA ff_hot at 3.7 V gives 49.7 mA at 94.6%, and ss_cold and ss_hot at 5 mA
give no reverse charge with the gate 4.6 and 4.2 ns before the burst's zero (rx, extracted). The
shorter conduction needs more drive at light load, and the receive loop at ss_cold was still
climbing at the end of the run (4.37 mA), so its light-load gain was doubled.

**Switch fault lost with the drawn switch.** The planted power NMOS with a tenth of its fingers
patched the schematic only, and once every bench ran the extraction the command refused the
mismatch between the two, so the model's switch row errored instead of missing. A tenth of the
fingers in the layout table too gives a switch whose strap stripes no longer fit the array, and LVS
fails. The fault now gives the power PMOS a tenth of its fingers, which the model's PMOS row
catches.

Gate drivers and mode control
-----------------------------

**Release latch flipped within one time step.** At ff_hot, 4.2 V and 50 mA the receiver parked
for 80 ns in one half cycle and landed 43.8 mA (rx, three units of offset, first drawing's loads).
HOLD had risen with no request: the mode control's release latch, whose nodes carried only their
minimum gates, went from set to clear within a single 0.7 ns time step at a gate's fall, with its
clear input low throughout. With 5 fF of wiring on each node of the release and current-limit
latches the same run holds, and lands 49.9 mA at 94.6% with 0.07% reverse charge.

**Parameter named `ln`.** ngspice reads it as the logarithm, and the netlist failed to expand. The
length parameters are now `lenp` and `lenn`.

**High-side output stage crowbarred.** With equal paths to the pull-up and pull-down, the two
overlapped by about 50 ps, and re-timing moved the overlap to the other edge. Each half now turns on
only once the other's gate is sensed off.

**Dead time 0.84 ns at ff_hot.** Two inverters after each gate sense in the non-overlap cell raised
it to 1.59 ns.

**TX and ENC inverted.** Two inverters after a NAND left TX high in receive. The stage count was
corrected.

**TX fell before HOLD on a change to receive.** TX took MODE directly. It now depends only on the
release signal and the delayed mode.

**Pull-down current read twice its DC value.** The pull-down's long channels take microseconds to
settle. The current is now measured in a second short run started from an operating point with both
pins at VBAT.

**PMOS gate kicked below the on level on a forced entry.** With the coil driven, forcing an NMOS on
swings its AC node from VBAT plus a diode drop to 0 V in 0.25 ns, and the power PMOS's gate-drain
overlap pulled its held gate 0.69 V below VBAT for about 70 ps (release, tt; 0.53 V in modes,
ff_hot). With the overlap read at a PMOS on level of 0.65 V that counted as 0.07 ns of overlap. The
high-side hold pull-up went from 600 to 1000 um with its buffer scaled, and the dip no longer
reaches the on level (release at tt and ff_hot, modes at ff_hot).

**Both legs fired on enable after the shorted state.** At ff, 4.2 V and -20 C the mode sequences
showed 2.22 ns of a PMOS and the NMOS of its leg both on (modes, schematic, ``make crossings``). When FORCE
falls at the end of the shorted state, the falling NMOS gates pull both AC nodes about 0.3 V below
GND through their gate-drain overlap, and with the coil at rest and the leakage low in the cold
they recover only to -0.06 V in the 70 ns before HOLD falls. Each comparator read that as body-diode
conduction and filled its turn-on filter while disabled, so both fired at once when ENC rose; each
PMOS gate then followed the other leg's AC node down to 2.5 V until the mode control raised HOLD
again. XMNRE now holds the filter's ramp empty while the comparator is disabled, so a comparator
needs 9 ns of conduction after it is enabled: 0 ns of overlap at that crossing (modes, schematic), with the
drawn active diode's DRC and LVS passing with the added device.

**Pin pull-downs over budget at fast cold.** The three sections of 160 um of channel a pin passed
1.03 uA for the two pins at ff, 4.2 V and -20 C against 1 uA (modes, schematic, ``make crossings``). A
fourth section a pin gives 0.77 uA there (modes, schematic).

Transmit current limit
----------------------

**Comparator output never reached the next stage.** The first comparator fed a plain inverter,
but the top of OUTC's swing is the tail node, about 2.2 V at 4.2 V, near that inverter's
threshold. The first tripping half cycle peaked at 1.66 A against a threshold of 1.40 A (limit,
tt). OUTC now drives an inverter skewed to trip near 1 V, and the tail is switched by the phase
at twice the current, so the first tripping half cycle peaks at 1.41 to 1.45 A (limit, tt).

**Drain current injected while the switch was off.** The limit bench's current source ran before
the first phase, drove the open drain to hundreds of volts, and the run stopped at 0.44 us with
a timestep too small. The source is now held at zero until the phases start.

**Timestep too small at the trip.** With no capacitance on the leg's internal logic nodes, the
whole-circuit txopen run stopped at the trip (0.36 us, tt) on node PHB, and the limit bench at
ss_hot and 3.0 V stalled at one time point. Wire loads of 1 to 5 fF on every internal net cured
the txopen run. The limit bench at ss_hot and 3.0 V still stalls after the trip, with either
integration method, and is not run.

Bias reference and end-of-charge comparator
-------------------------------------------

**HV diffusion resistor stopped the start-up bench.** With XRC as HV n-diffusion, every startup run
ended with "timestep too small" at NB, 8.8 ns after EN fell (startup, tt, schematic). XOFN pulls NB down, and
the XMN2 gates drag DEG about 0.15 V below GND, where the resistor's 11v0 junction model stops the
transient. The same junction alone on a 1 kOhm ramp, in a deck of its own that was not kept, stops at about 0.15 V of forward bias, while
the 05v5 junction of the plain n-diffusion resistor passes. XOFD (2/0.5, gate ENB) now holds DEG
at GND while disabled, so DEG dips only 23 to 32 mV (startup, tt, ss_cold and ff_hot, schematic).

**Reference current over budget.** The first sizing drew 20 uA of its own at tt. A 23 kOhm core
resistor and a 1.4 MOhm detector divider brought it to 10.9 uA.

**False BIASOK at the enable edge.** The start-up node, which also flags that the core runs, was
held low while disabled, so BIASOK pulsed before the core started. It is now held high while
disabled, and the injection device is switched by EN.

**Settling current rang after a step.** Trapezoidal integration rang point to point on the output
current after the EN step at ff_hot, and the settle measure found no crossing. The reference
benches use gear integration.

**BIASOK and EOC pulsed during a cold ramp.** At VBAT of 1.05 to 1.2 V both outputs rose for about
1 us, because the BIASOK delay capacitor was returned to GND. It now returns to VBAT.

**BIASOK too late for cold start.** A 2.65 V trip with 1.1 to 1.6 us of delay raised BIASOK at
2.91 V on a fast ramp at ss_cold. The trip is now about 2.5 V and the delay 0.5 us.

**End-of-charge comparator lag.** A large second-stage device delayed the output by about 3 us,
0.6 mV of trip at the bench's ramp. A 2/2 device cut it to 0.2 mV.

Coarse reference and VREF validity
----------------------------------

**Coarse reference mismatch.** The first core used single w=8 l=20 PMOS mirror devices and one
160 um2 NMOS a side, and BG had a sigma of 12.9 mV over 30 samples at tt (the reference alone),
120 mV at the trip at 3 sigma. Wider PMOS did not help, because at a fixed current the mirror's
current mismatch falls with L and not with W. Series pairs of PMOS and two 400 um2 NMOS a side
brought it to 5.3 mV.

**Unit resistor named twice.** The core's first unit resistor took the name of the divider's
first unit, and ngspice stopped with "device already exists". The core's resistors are now
``XRP`` and ``XRTA`` to ``XRTJ``.

**Validity edge stepped over.** A 4 us maximum step ran the eoc bench at half the CPU, but at
ff_hot sample 7 the simulator took the VALID edge, the reset and the comparator's flip in one
0.55 us step and left the trip latched at 4.10 V (``handover_eoc_v`` 4.1 V, eoc). The same sample
with a 0.1 us step releases within 0.2 us of the reset. The bench keeps its 1 us maximum step.

**Blanking lost on a cold ramp.** DLY was precharged only through its 1.9 MOhm resistor, which
lags a battery rising at 0.5 V/us by more than a volt. VALIDD then read low when BIASOK rose, and
EOC pulsed at 2.6 V (coldstart, ff_hot, VREF at 0 V). A PMOS now ties DLY to VBAT while the cell
is disabled.

**Coarse reference too slow at enable.** With 400 um2 NMOS and a start-up device that pulled PG
to ground, BG overshot to 2.3 to 3.2 V and took 8 us after BIASOK to come within 10 mV of its
final value. In the cold start the coarse trip came at 4.32 V and the output peaked at 4.47 V
against the 4.3 V row (coldstart, ff_hot, VREF at 0 V, 500 s of CPU). The start-up device is now
a weak long one, the NMOS are 50 um2 and the PMOS w=2 l=10. On a 0.5 V/us ramp of the cell with
its bias reference alone, the coarse trip now comes at 3.93 V (ff, 85 C), 4.05 V (tt) and
4.16 V (ss, -20 C), against about 3.82 V in a slow ramp. BG sigma rose to 14 mV (134 mV at the
trip at 3 sigma).

**Receive at ff_hot and 4.2 V off its charge current.** With the coarse reference in the cell and
the validity filter started charged, the receive run at ff_hot, 4.2 V and 50 mA lands at 45.6 mA
and fails the bench's 5% check, where the first cut landed at 50.2 mA. EOC stays at 0.3 uV in
that run, so the trip is not the cause. The same corner at 3.7 V lands at 30.4 mA, as it did
before (the alternation above). The start state changes the transient's initial operating
point, which may move the receiver's alternation, but this has not been separated yet. It is
still open and listed.

**Sign-off CPU.** With a 1 us maximum step the eoc bench takes 15.5 CPU-minutes over its 124
runs (at most 10.3 s a run), against 4.2 before, because the cell has about three times the
devices and the run is 3.2 ms long. The cold start with VREF at 0 V at ff_hot now runs to 5.95 us
and takes 390 s. The whole sign-off run is estimated at about 152 CPU-minutes, under the 200
allowed and just over the 150 aimed at.

**Block benches slowed by the drawn cell.** With the extraction in every bench, a sign-off run on
the first drawing took 266 CPU-minutes. The stuck bench, whose transient had no maximum step and
ran on the default solver, crawled for 24 minutes at ss_cold after the park began; with KLU and a
1 ns step each corner takes about 83 s and every row holds. The limit bench, which now carries two
whole active diodes, took about 7 minutes a run over its 9.5 us; each leg's ramp now takes 2 us
in place of 4, which halves the run, and trips at 1.46 to 1.47 A at tt and ss_hot, within the
1.40 to 1.47 A that the 4 us ramps gave over the corners (limit, 4.2 V). The receive runs at 50 mA now measure from 1.2 us, where the loop's trim is within 1% of
its value at 1.6 us, and the 5 mA runs measure 8 cycles in place of 10.

Layout
------

**Generator cells swapped.** The kit's toolkit names each generated cell by a short hash of its
parameters, and two different transistors got the same name, so a 16 um two-finger PMOS was drawn
as a 4 um one. LVS would have failed on the sizes. The layout script now names each device cell by
its model, finger width, length and finger count.

**Total width given as finger width.** The kit's MOS generator takes the width of one finger, while
the netlist gives the total. The first power switch came out at ten times its width. The script now
divides the netlist width by the finger count before it calls the generator.

**Met5 spacing at the power buses.** Each stripe's via4 array ran the whole height of the switch,
and the via brings met5 with it, so a ground stripe's via reached within 0.65 um of the AC bus
(met5.2, 1.6 um, KLayout and Magic). The via4 array now stops where the stripe's own met5 ends.

**A script variable overwritten.** A loop over placement units at the top level reused the name of
the grid unit, and every later coordinate failed to convert. Loops at the top level now use names
of their own.

**Comparator slowed by its own wiring.** The first layout placed every NMOS in rows below every
PMOS and ran each shared net to a column of trunks at the right edge, so each comparator net
carried 60 to 170 fF of wiring. The minimum on-time node alone had 65 fF against its 8 um2 delay
capacitor, the gate stayed on for most of each half cycle, and the whole receiver reached only
4.6 mA with 51% reverse charge (rx, tt, extracted). The rows now follow the table in bands of one
NMOS and one PMOS row, and each trunk sits near the middle of its net's columns, which brought the
comparator's nets to 3 to 120 fF (41 fF on each first-stage output, 16 fF on the delay node) and
halved the cell's area. The turn-off delay is still 17.6 ns and the reverse charge 5.0% (adiode, tt,
50 mA, extracted). With the wiring capacitance scaled by 0.51 the delay was 14.3 ns, so the wiring
costs about 6.5 ns and the junction areas, which the schematic leaves out, most of the rest. The
whole receiver gives 45.9 mA, 87.9% and 13.0% reverse charge (rx, tt, extracted). This is still
open and listed: the comparator must be sized for these loads.

**Table behind the reworked comparator.** The layout table still held the first-cut comparator,
so the table test failed and LVS found about 25 devices missing or resized, the turn-on filter's
MIM capacitor and poly resistor among them. The table was rebuilt from the netlists, and the
passives now sit in one row with plate and resistor runs that cannot cross (``doc/layout.rst``).
The resistor comes from the kit's generator with its guard ring, and its 0.25 um end metal takes a
wider met1 pad under the via. Both fault patches were made again against the new script, and the
offset fault's netlist hunk, which had stopped applying when junction areas were added, with it.

**First redraw in netlist order.** With the rows in netlist order the turn-off delay was 12.0 ns
at tt, 16.5 ns at ss_cold and 14.4 ns at ss_hot, with 6.8%, 11.5% and 9.0% reverse charge
(adiode, 50 mA, extracted), against 5.7, 6.9 and 6.8 ns on the schematic. With the switch held on
at the peak the cell drew 1.16 mA at ss_cold, which is the gate charge of a switch turned on about
20 ns later than on the schematic.

**Output gate first, turn-on filter spread out.** Listing the output gate, decision and second
stage first put the turn-on filter's devices in three bands. BODY, which only 2.5 uA pulls up,
grew to 50 fF and ONOKB to 56 fF, and the delay rose to 14.8 ns at tt, 28.6 ns at ss_cold and
32.7 ns at ss_hot (adiode, 50 mA, extracted). The filter is now listed first, with the output gate,
decision, second stage, cascodes, loads and input pair after it, and the driver from its output
stage to its mux. This gives 11.0, 15.5 and 13.9 ns and 5.6%, 10.3% and 8.3% reverse charge.

**Late turn-on holds RB down at the zero crossing.** In that placement the switch still turns on
17 ns later than on the schematic at ss_cold. Most of it is BODY, which rises 19 ns after RB falls
against 4.5 ns on the schematic, because its 2.5 uA pull-up charges 18 fF of wiring. RB then climbs back from -0.77 V at about 0.035 V/ns. It meets RA only 3 ns after the current's
zero crossing, and Z falls at 0.15 V/ns against 0.33 V/ns on the schematic (adiode, ss_cold,
50 mA, extracted, with the first stage's nodes saved). RB carries 57 fF, the limiters' sources
39 to 43 fF, and the interleaved fingers double the pairs' drain junctions. Doubling the body
detector's pull-up XMPBD in the extraction alone gave 14.2 ns at ss_cold, so it is not adopted.
This is still open and listed. RB and the limiters must come into the first band and the pairs'
fingers must share their diffusion before the comparator is resized for the drawn loads.

**Faster body detector raised the on-state current.** Four 2.5 uA units in XMPBD (10 uA) lifted
BODY 5.8 ns after RB fell, against 18 ns with one unit, and RB was back level with RA at the zero
crossing (1.53 V against 1.54 V). The delay fell to 13.1 ns at ss_cold and 10.4 ns at tt, but the
pull-up also runs while the gate is on, and the supply current rose to 86.1 uA at tt against 80 uA
(adiode, 50 mA, extracted, with the pairs in two-finger units). A series switch (XMPBE, gated by
GNS) now cuts the pull-up while the gate is on, when BODY is not needed, and the tail boost XMPTB
grew from 5 to 9 units with the current saved. This gives 12.96 ns at ss_cold, 12.33 ns at ss_hot
and 10.49 ns at tt, with 73.3 uA at tt (adiode, 50 mA, extracted).

**Turn-off still slow after the turn-on was fixed.** With the turn-on corrected, the first stage
crosses only 1.6 ns later than on the schematic, at AC = +2 mV against -3 mV (adiode, ss_cold,
50 mA, extracted, with the stage's nodes saved). Z then falls at 0.16 V/ns against 0.31 V/ns on
the schematic and takes 6 ns to reach the decision threshold, and the logic and driver from Z to
the gate add 3.2 ns against 2.0 ns. The extra tail current barely helped, because near the trip RB
and RA differ by only 40 to 80 mV and the second stage steers a small part of its tail into the
25 fF on Z. Removing the wiring capacitance of single nets from the extraction shows where the time
goes (adiode, ss_cold, 50 mA, from 12.96 ns): Z alone gives 9.44 ns, RA, RB, CA and CB together
10.41 ns, and T1, OUT and the driver's nets 11.64 ns. With the turn-off path's nets on the lowest
channel tracks the delay is 12.45 ns, and without RB's wiring it would be 10.38 ns. An 8/0.5 second
stage input pair in place of 4/0.5 brought it to 12.04 ns at ss_cold and 11.78 ns at ss_hot, with
6.5% and 6.1% reverse charge (adiode, 50 mA, extracted). A 16/0.5 pair gave 12.07 ns at ss_cold,
11.44 ns at ss_hot and 9.84 ns at tt. The slowest corner did not move and the gate load on RA and
RB doubled, so the 8/0.5 pair was kept. A 6 um output pull-down XMNO1 in place of 3 um then gave
11.87 ns at ss_cold, 11.55 ns at ss_hot and 9.89 ns at tt. This is still open and listed. Z and RB
must lose most of their wiring, which takes a router that keeps each of them within its own
devices' columns.

**Turn-off nets kept off neighbouring tracks.** RA and RB on neighbouring tracks coupled 8.2 fF.
Keeping any two of the turn-off path's nets a track apart cut that to 5.6 fF, the rest being in the
interleaved fingers' risers, and moved the delay from 12.45 to 12.41 ns at ss_cold (adiode, 50 mA,
extracted). A gain of 0.04 ns did not justify the extra rule, so it was not kept.

**Body detector moved into the band of RB.** With 125 um rows, a band forced to open at the
decision stage and the body detector listed next to the cascodes, RB fell only from 48 to 45 fF
and Z from 21 to 15 fF, but T1 now crossed from the decision stage to the output gate in the band
below and rose from 17 to 48 fF. The delay went from 12.45 to 12.66 ns at ss_cold and from 11.98
to 12.25 ns at ss_hot, though tt improved from 10.25 to 10.07 ns (adiode, 50 mA, extracted). The
floorplan was kept.

**Extracted receiver out of its reverse-charge budget.** With the drawn active diode in every
whole-circuit bench the receiver at 50 mA gave 88.1% and 7.5% reverse charge at tt and landed
47.8 mA, and at ss_cold 69.7% and 41.8 mA, which fails the bench's charge check (rx, extracted, on
the layout of commit 68324ec). The schematic gives 95.0% and 0.5% at tt. Four layouts have
been tried (the first drawing at 17.6 ns of turn-off delay at tt, the redraw in netlist order at
16.5 ns at ss_cold, the turn-off path placed first at 15.5 ns, and the shared drain strips, short
tracks and resized second stage at 11.9 ns), and each is recorded above. While the routing did not
keep Z and RB within their own devices' columns, the whole-circuit benches ran the active diode's
schematic with the drawn port wiring added, and the extracted receiver was listed as unmet. Every
bench now runs the extraction, and the rows it misses fail the sign-off run. On the
fourth layout, at every sign-off corner, the efficiency holds (89.6 to 92.9% at 3.7 V and 50 mA)
and the reverse charge does not (2.6 to 6.1%), and the amplitude loop lands outside its 5% at
ss_cold and ss_hot (rx, extracted, ``make extracted`` on commit e53d14f, ``doc/crossings.rst``). With
the comparator and reference of commit 38ebb40 the efficiency still holds (89.3 to 92.4%), the
reverse charge is 3.0 to 5.6%, and at ss_hot and 3.0 V the receiver breaks down to 27 mA with 84%
reverse charge (rx, extracted).

**Columns from both rows at one place.** In the explicit redraw each band's two rows send their
met2 columns into one channel, and a lower row's column and an upper row's column at nearly the
same x short unless the lower one ends on the lower lane. The mux and the minimum on-time chain had
pairs that had to be below each other both ways (PH and SEL, GNLATE and GNB). The mux's NMOS pair
was swapped and the chain's NMOS row was started 2.75 um further right, which lines its inverters
up with their PMOS. The script now stops and names the nets when two columns cross.

**Gate drops without via enclosure.** The dummies' gates drop on met2 to their tap rail, and the
drop ended at the centre of each via1, which left the via with 0.055 um of met2 on its open side
(m2.5 in KLayout, met2.5 in Magic, 24 places). Each drop now runs 0.2 um past both vias.

**One net's columns nearly meeting.** Where a lower and an upper column of the same net lay
0.1 to 0.4 um apart, the gap between them failed met2 spacing (met2.2 at the GNS columns of the
latches), and once bridged their two via2 were closer than the via2 spacing (via2.2 at RB). Such
columns are now bridged on met2 at the lane and take one via2.

**Short lanes under the met3 area.** A lane between two points less than 0.4 um apart, such as PH
in the driver, was under the 0.24 um2 minimum area of met3 (m3.6). Every lane is now at least
0.8 um long.

**Extracted minimum on-time outlasts the forward current at ss_hot.** On the extraction of the
present layout (``make pex`` on commit 1a8c3b2) the rx run at ss_hot, 3.0 V and 50 mA, with the
loop frozen at 1.6 us as on that commit, lands 55.0 mA with 77.8% and 19.4% reverse charge, and
in its first microsecond some cycles return charge to the battery (41 mA net out of it over the
cycle at 1.03 us) while the coil current peaks at up to 305 mA. The comparator's nodes were saved
in that run and in the same run on the schematic, which gives 49.4 mA, 92.5% and 1.25% reverse
charge. Two delays grow in the extraction:

- The minimum on-time (MINON high) is 36.4 ns against 25.0 ns on the schematic.
- The switch turns on 28.4 ns after its AC node falls onto the body diode, against 18.0 ns.

Together they take 65 ns of the 73.7 ns half cycle. Every gate pulse then lasts 43.8 ns, the
minimum on-time and the release, so the comparator never decides a turn-off. A switch that turns
on late in a short forward lobe is still held on when the current reverses. The battery then
drives the coil backwards through that NMOS and the other leg's PMOS at VBAT/L (5.4 mA/ns), which
reached -268 mA at 0.94 us, and the next half cycle starts from that current with its own switch
late again. The delay node DLY carries 15.9 fF of wiring in the extraction (5.5 fF to GND, 2.3 fF
to GNLATE, 2.0 fF to AC, the rest below 2 fF each) on a starved 0.5/20 NMOS that is weakest at
ss_hot and 3.0 V. With only those capacitors taken out of the extraction the minimum on-time is
28.0 ns, the start-up breakdown is gone, and the run gives 47.2 mA, 85.4% and 6.8% reverse
charge (rx, ss_hot, 3.0 V, 50 mA, extracted). What is left is the late turn-on and the slow
turn-off recorded above. DLY must be drawn short next to its inverter and capacitor, or the
delay capacitor sized with the drawn load counted, so that the minimum on-time ends before the
forward current does at ss_hot. The explicit redraw carries 4.9 fF of wiring on DLY
(``doc/layout.rst``).

Receiver model
--------------

**Second gate pulse after each commutation.** After each commutation the coil current dips to
about 11 mA, so a decision taken from the drain alone against -vos turned the model's NMOS off
again right after its turn-on, and it fired twice a half cycle. The active-diode model now has a
minimum on-time state and an arming state that re-arms only once the drain is back up at the
battery, as the comparator's one-shot and hard-off latch do.

**Gate stalled at half the battery.** The leg was disarmed by its own command, which raced the
slow lag and held the gate near VBAT/2. It is now disarmed from the minimum on-time state.

**Turn-off 3.1 ns against 5.7 ns.** After disarming, the command was held near 0.7 instead of 1,
so the turn-off lag started part-way. A hold term now drives it to 1 while the drain stays below
-vos.

**Driver drew current at rest.** Complementary pull-up and pull-down conductances drew about
30 pC of crowbar charge an edge, and a square-root hand-over then drew 0.17 mA at rest. The
hand-over now has its offset removed, so the driver draws nothing at rest and the gate charge
at each turn-on.

**Trapezoidal ringing on the AC nodes.** The node's 0.4 Ohm and 27 pF settle far faster than the
1 ns step, so the AC nodes swung by 10 mV at every step and moved every loss term. The model
receiver runs with Gear integration.

**Two operating points.** The latch states floated at DC and had two solutions, and in one of them
leg 1 started off and the coil current ran to 3 A. The state nodes now carry 1 pF with a 1 ms
leak toward the plain decision, and a hard-off term keyed to the gate voltage lets the deck's
initial conditions on the gates pick one solution.

**Supply draw a third low.** The first parameter bench took the NMOS gate charge from an ideal
source (29 pC at tt), while a gate pulse of the whole active diode takes 44 pC from the battery
with its driver and comparator. The model read 0.7 mW less supply draw than the transistors at tt.
The charge is now taken from the adiode bench's supply over one pulse, less its idle current.

Charge curve
------------

**linearize filled past the stop.** ``linearize`` samples onto the grid of the ``.tran`` line up to
its stop time, past the point where ``stop when`` ended the run, and extrapolated the last cycles
to thousands of amperes (charge_curve, a 20 us trial). The deck now keeps only the whole cycles
before the stop.

**wrdata refused the cycle vectors.** wrdata writes every vector against its plot's scale, and the
vectors of one sample per cycle no longer matched the linearized time. The deck copies them into a
new plot whose scale is the end time of each cycle.

**Cycle averages dated half a cycle late.** The first fit took each cycle's average at the end of
its cycle, which moves b by a T/2 (1.8 uA at -24 A/s). The unit test on a synthetic record caught
it, and the fit now takes each average at the middle of its cycle.

**Closed form misses the charge curve.** Equations 12 and 13 hold one R_S in both tanks and an
ideal source, and the published form gave b = 470.9 mA and a = -7.49 A/s against the fitted
388.6 mA and -17.81 A/s (charge_curve, model at tt). Folding the bridge's 1.7 Ohm into R_S and
beta gave 425.4 mA and -42.87 A/s. The record holds at 375 mA up to 1.6 V because the rectifier's
efficiency climbs with its battery-driven gates, which no constant eta_RECT follows, so the miss is
recorded in ``doc/charge_curve.rst`` and listed in ``signoff/pending``.

Shorted-state entry
-------------------

**FORCE latch set with the PMOS gate held low.** Each leg's FORCE is latched once its PMOS gate is
seen near VBAT. With leg 1's PMOS gate held 2 V below VBAT the latch still set at the park's entry
and forced that leg's NMOS on (stuck, tt, 3.67 V on its gate). The request drove the NAND's device
at the output, so its rising edge shared the output's charge with the stack's middle node, and the
dip was enough to flip the latch. The request now drives the device at GND, and the leg stays off
at every corner (below 1.1 uV on its gate, stuck).

**Transmit trip stalled the simulator.** Once the FORCE lines were split per leg, the bare-tank
transmit run stopped 2 ns after the current-limit trip with a timestep of 1e-21 s (txopen, tt),
while 1.4 A of coil current moved into the body diodes. Taking back each part of the split alone
did not clear it, nor did a 0.5 or 0.2 ns maximum step, Gear integration or a looser reltol. The
host pins of the transmit benches had no capacitance at all. With 1 pF of pad and line on MODE, PD
and CLK the run goes through, trips at 0.361 us and settles to 371 mA (txopen, tt).
