# Belcoil

Belcoil is a 6.78 MHz wireless-power receiver-transmitter macro on SKY130, built from the 5 V
g5v0d10v5 devices and supplied by the battery (VBAT, 3.0 to 4.2 V). One H-bridge of four power
switches either rectifies the coil current into the battery or drives the coil as a differential
class-D stage, selected by MODE. In receive the two PMOS are cross-coupled and their gates are swung
by the coil itself through coupling switches, while the two NMOS are active diodes. In transmit the
same switches are driven from CLK through gate-sensed non-overlap phases. PD parks the macro, and an
end-of-charge comparator shorts the coil through both NMOS once the battery reaches 4.20 V. In
transmit, a current limit compares each NMOS drain with a replica NMOS on the same gate, and above
about 1.4 A it shorts the coil the same way until MODE or PD changes.

The circuit is hand-written SPICE, one block a file in `cells/`, and every bench is a plain
ngspice deck in `benches/`. The Python package `belcoil/` measures the benches' waveforms and
holds the link's phasor solution.

```
   coil tank                                   VBAT
  ===||===+---- AC1 ---+--------------+---------+--------- AC2 ---+===||===
          |            |          power_pmos    |                 |
          |            |        MP1 (GP1)  MP2 (GP2)              |
          |            |      highside_driver x2                  |
          |            |   (mux, tri-state, coupling to the       |
          |            |    opposite AC node, HOLD)               |
   CLK --> nonoverlap (phases gated by the sensed power gates)    |
   MODE, PD, EOC, BIASOK --> mode_control --> RX TX FORCE HOLD ENC|
          |    +------------------+  GN1, GN2  +------------------+
          +--->| active_diode 1   |<---------->| active_diode 2   |<--+
               | comparator, RCC, |            | comparator, RCC, |
               | latches, driver, |            | latches, driver, |
               | MN1              |            | MN2              |
               +------------------+            +------------------+
   bias_reference --> IBC1 IBC2 IBE, BIASOK
   eoc_comparator (VBAT divider against VREF) --> EOC
   current_limit (each NMOS drain against a replica, in transmit) --> TRIP --> mode_control
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VBAT | supply | battery, 3.0 to 4.2 V; rectifier output in receive, bridge supply in transmit |
| GND | ground | power and control ground |
| AC1, AC2 | inout | coil terminals, to the series tank |
| MODE | input | 0 receive, 1 transmit; VBAT-referred, weak pull-down |
| PD | input | 1 parks the macro; VBAT-referred, weak pull-down |
| CLK | input | 6.78 MHz transmit clock, VBAT-referred |
| VREF | input | 1.20 V end-of-charge reference |
| EOC | output | high while the end-of-charge trip holds the coil shorted |

## Results

The table holds the worst value of each row of the specification over the corners that the row
names. It is the `spec/table.md` that `signoff run signoff/belcoil.toml` wrote in the `.ci/run` of
2026-12-21 on a clean clone of commit cdbe99c, copied unchanged. Every bench runs the drawn active
diode's extraction, although signoff's status column says "on the schematic"; the model rows come
from the model bench, which compares the Verilog-A model with the transistors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Receive efficiency, coil terminals to a 3.7 V battery at 50 mA | at least 80 | 93.316 | % | ss_hot vdd=3.7 | 93.316 | 94.463 | met on the schematic |
| Receive function at the typical corner, 3.7 V battery at 50 mA | at least 80 | 94.425 | % | tt vdd=3.7 | 94.425 | 94.425 | met on the schematic |
| Active-diode reverse charge per cycle as a share of forward charge, 5 and 50 mA | at most 3 | 0.79888 | % | ss_hot icharge=0.05 | 0 | 0.79888 | met on the schematic |
| Measured half cycles without exactly one gate pulse per active diode, 5 and 50 mA | at most 0 | 0 |  | tt icharge=0.005 | 0 | 0 | met on the schematic |
| Receive efficiency at the typical corner, 3.7 V battery at 50 mA | at least 88 | 94.425 | % | tt vdd=3.7 | 94.425 | 94.425 | met on the schematic (stretch) |
| Receive efficiency at 5 mA | at least 70 | 74.404 | % | ff_hot icharge=0.005 | 74.404 | 81.732 | met on the schematic (stretch) |
| Transmit efficiency, battery to the series tank with 40 Ohm, 4.2 V | at least 85 | 95.108 | % | ss_hot vdd=4.2 | 95.108 | 95.711 | met on the schematic |
| Transmit function at the typical corner, 4.2 V battery | at least 85 | 95.517 | % | tt vdd=4.2 | 95.517 | 95.517 | met on the schematic |
| Active rectification after PD release, 3.0 V battery | at most 10 | 1.0357 | us | ss_hot vdd=3.0 | 1.0271 | 1.0357 | met on the schematic |
| Current reference settled after a battery ramp from 0 V | at most 10 | 2.315 | us | ff_hot | 1.304 | 2.315 | met on the schematic |
| Output voltage at which active rectification begins, from 0 V through the body diodes | at most 3 | 2.8778 | V | tt | 2.8064 | 2.8778 | met on the schematic |
| Battery current with PD high and no coil input, 4.2 V, 85 C | at most 5 | 0.42081 | uA | ff_hot temp=85 vdd=4.2 | 0.2201 | 0.42081 | met on the schematic |
| End-of-charge rising trip, mean and three sigma of mismatch | at least 4.14, at most 4.26 | 4.2218 | V | ss_hot, 3sigma of 30 samples | 4.1789 | 4.2218 | met on the schematic |
| Battery current in receive mode, no coil input, no switching | at most 250 | 104.97 | uA | tt | 104.97 | 104.97 | met on the schematic |
| Model receive efficiency against the transistors, 3.7 V, 50 mA | at most 2 | 1.3689 | points | ss_hot vdd=3.7 | 1.2408 | 1.3689 | met on the schematic |
| Charge current of the receive runs at 50 mA, within the bench's 5% of the target | at least 47.5, at most 52.5 | 48.856 | mA | ss_hot icharge=0.05 | 48.856 | 49.87 | met on the schematic |
| Charge current of the receive runs at 5 mA, within the bench's 5% of the target | at least 4.75, at most 5.25 | 5.1127 | mA | ss_cold icharge=0.005 | 4.8955 | 5.1127 | met on the schematic |
| Latest gate fall after the coil current's zero at 50 mA, against the 3 ns net lateness budget on the drawn core | at most 3 | 2.6638 | ns | ss_hot icharge=0.05 | 1.14 | 2.6638 | met on the schematic |
| Earliest gate fall before the zero of its current burst at 5 mA, against the 3 ns light-load margin | at least 3 | 4.1946 | ns | ss_hot icharge=0.005 | 4.1946 | 13.617 | met on the schematic |
| EOC stays low in the receive runs, whose VREF of 1.30 V puts the trip at 4.55 V | at most 0.5 | 3.5484e-07 | V | ss_hot icharge=0.05 | 8.1829e-08 | 3.5484e-07 | met on the schematic |
| Time a PMOS and the NMOS of its leg are both on, PD release with the coil driven | at most 0 | 0 | ns | tt vdd=3.0 | 0 | 0 | met on the schematic |
| Half cycles without exactly one gate pulse in the last 10 cycles of the run, PD released at 0.5 us | at most 0 | 0 |  | tt vdd=3.0 | 0 | 0 | met on the schematic |
| Time a PMOS and the NMOS of its leg are both on, through the end-of-charge trip and its release with the coil driven | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Half cycles without exactly one gate pulse in the last 10 cycles of the run, after the end-of-charge release | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest output voltage in a cold start with VREF at 0 V | at most 4.3 | 3.9567 | V | ff_hot vrefin=0 | 3.9567 | 3.9567 | met on the schematic |
| Rising trip on the coarse reference, VREF left open | at least 3.6, at most 4.1 | 3.8069 | V | ff_hot | 3.8069 | 3.821 | met on the schematic |
| Rising trip on the coarse reference, VREF left open, mean and three sigma of mismatch | at least 3.6, at most 4.1 | 3.721 | V | tt, 3sigma of 30 samples | 3.721 | 3.9183 | met on the schematic |
| EOC at 4.10 V about 100 us after VREF, ramped from 0 V over 300 us, passes 1.1 V | at most 0.5 | 2.0018e-08 | V | ff_hot | 3.5271e-09 | 2.0018e-08 | met on the schematic |
| EOC at 4.10 V about 90 us after a 1 us dip of VREF to 0 V | at most 0.5 | 2.0018e-08 | V | ff_hot | 3.5271e-09 | 2.0018e-08 | met on the schematic |
| End-of-charge comparator with its divider and coarse reference, 4.10 V, against 15 uA and 10 uA | at most 25 | 20.574 | uA | tt | 20.574 | 20.574 | met on the schematic |
| Gate pulses in the idle receive run, whose current excludes switching | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Reference output at half its final value after the battery ramp crosses 2.0 V | at most 1.5 | -0.12918 | us | ss_cold | -0.34371 | -0.12918 | met on the schematic |
| Reference output settled after EN rises | at most 3 | 0.2983 | us | ss_hot | 0.27571 | 0.2983 | met on the schematic |
| Current of the bias reference itself | at most 20 | 10.364 | uA | tt | 10.364 | 10.364 | met on the schematic |
| Shortest dead time between the switches of a leg in the whole transmitter | at least 1 | 1.2785 | ns | ss_cold vdd=4.2 | 1.2785 | 1.92 | met on the schematic |
| Peak coil current into the bare tank with no receiver, over the last 5 cycles, once the current limit has tripped | at most 1000 | 370.48 | mA | tt rterm=0 vdd=4.2 | 370.48 | 370.48 | met on the schematic |
| Time a PMOS and the NMOS of its leg are both on, through the current-limit trip into the bare tank | at most 0 | 0 | ns | tt rterm=0 vdd=4.2 | 0 | 0 | met on the schematic |
| Current-limit latch stays low transmitting to a receiver at k = 0.3, 400 mA into 3.7 V | at most 0.5 | 1.97e-05 | V | tt vdd=4.2 | 1.97e-05 | 1.97e-05 | met on the schematic |
| Peak of the first half cycle that trips the current limit, either leg, ramped at 52 mA a cycle, 4.2 V | at most 2000 | 1471.4 | mA | ff_hot vdd=4.2 | 1469.6 | 1471.4 | met on the schematic |
| Peak of the first half cycle that trips the current limit, lower leg, above a receiver's 1.06 A at k = 0.25, 4.2 V | at least 1060 | 1463.6 | mA | ss_cold vdd=4.2 | 1463.6 | 1465.6 | met on the schematic |
| Peak of the first half cycle that trips the current limit at the typical corner, 4.2 V | at least 1200, at most 1600 | 1470.1 | mA | tt vdd=4.2 | 1470.1 | 1470.1 | met on the schematic |
| Time TRIP is high with 0.8 A through each switch | at most 0 | 0 | ns | tt vdd=4.2 | 0 | 0 | met on the schematic |
| Current-limit supply current while transmitting, both legs switching | at most 20 | 16.528 | uA | ff_hot vdd=4.2 | 13.956 | 16.528 | met on the schematic |
| Current-limit supply current while parked, with both NMOS forced on | at most 0.1 | 0.0016832 | uA | ff_hot vdd=4.2 | 0.00011283 | 0.0016832 | met on the schematic |
| Power NMOS on-resistance at the current peak, against the 0.7 Ohm budget | at most 0.7 | 0.57882 | Ohm | ss_hot icharge=0.05 | 0.4014 | 0.57882 | met on the schematic |
| Turn-off lateness after the current reverses, against the 3 ns net budget on the drawn core | at most 3 | 2.2875 | ns | ss_hot icharge=0.05 | -33.139 | 2.2875 | met on the schematic |
| Comparator turn-off delay from the input crossing, against the 7 ns budget | at most 7 | 8.156 | ns | ss_hot icharge=0.05 | 7.917 | 8.156 | missed on the schematic |
| Reverse charge of one active diode, against the 2% budget | at most 2 | 0.48306 | % | ss_hot icharge=0.05 | 0 | 0.48306 | met on the schematic |
| Half cycles without exactly one gate pulse, one active diode | at most 0 | 0 |  | tt icharge=0.005 | 0 | 0 | met on the schematic |
| Reverse-current-control offset, against the 4 mV budget | at least 4 | 17.06 | mV | ss_cold icharge=0.05 | 17.06 | 24.216 | met on the schematic |
| Comparator and driver current, against the 80 uA budget | at most 80 | 104.77 | uA | ff_hot icharge=0.05 | 52.868 | 104.77 | missed on the schematic |
| Reverse-current-control offset, mean less three sigma of mismatch, against the 4 mV budget | at least 4 | 12.966 | mV | ss_cold, 3sigma of 30 samples | 12.966 | 28.444 | met on the schematic |
| Turn-off lateness, mean plus three sigma of mismatch, against the 4.8 ns that 3% of reverse charge allows at 9.5 mA/ns | at most 4.8 | 3.8928 | ns | ss_cold, 3sigma of 30 samples | 0.23698 | 3.8928 | met on the schematic |
| Shortest dead time of the drivers into the power gates, no shoot-through | at least 1 | 1.6584 | ns | ff_hot | 1.6584 | 2.8054 | met on the schematic |
| Longest dead time, against the 6 ns budget | at most 6 | 3.4832 | ns | ss_hot | 2.1227 | 3.4832 | met on the schematic |
| HOLD ahead of FORCE on entry to the shorted state | at least 5 | 28.008 | ns | ff_hot | 28.008 | 51.474 | met on the schematic |
| FORCE released ahead of HOLD on exit from the shorted state | at least 50 | 73.419 | ns | ff_hot | 73.419 | 132.86 | met on the schematic |
| Time a PMOS and the NMOS of its leg are both on through the mode sequences | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Pull-down current with MODE and PD held at VBAT, against 1 uA | at most 1 | 0.48591 | uA | ff_hot | 0.16391 | 0.48591 | met on the schematic |
| Time a PMOS and the NMOS of its leg are both on through the mode sequences, ff, 4.2 V, -20 C | at most 0 | 0 | ns | ff_hot temp=-20 | 0 | 0 | met on the schematic |
| Pull-down current with MODE and PD held at VBAT, against 1 uA, ff, 4.2 V, -20 C | at most 1 | 0.7716 | uA | ff_hot temp=-20 | 0.7716 | 0.7716 | met on the schematic |
| NMOS gate of the leg whose PMOS gate is held 2 V below VBAT, parked | at most 0.5 | 8.3731e-07 | V | tt | 3.3901e-08 | 8.3731e-07 | met on the schematic |
| Drop below VBAT of the other leg's forced NMOS gate, parked with one PMOS gate held low | at most 0.5 | 0.00011259 | V | ff_hot | 1.6652e-05 | 0.00011259 | met on the schematic |
| Mean charge current while the end-of-charge trip shorts the driven coil | at most 1 | -0.17044 | mA | tt | -0.20014 | -0.17044 | met on the schematic |
| Power NMOS on-resistance of the receiver model at 78.5 mA, against the 0.7 Ohm budget | at most 0.7 | 0.57897 | Ohm | ss_hot | 0.57897 | 0.57897 | met on the schematic |
| Power PMOS on-resistance of the receiver model at 78.5 mA, against the 1.0 Ohm budget | at most 1 | 0.76645 | Ohm | ss_hot | 0.76645 | 0.76645 | met on the schematic |

The model agrees with the transistors within 1.24 to 1.37 points at 3.7 V and 50 mA (model bench,
same CI run, transistors on the extraction). Its loss terms read 0.7 to 1.3 mW low on the low side
and 0.3 to 0.4 mW low on the supply draw against the transistors', and 0.05 to 0.18 mW high on the
PMOS:

| Corner | Model (%) | Transistors (%) | Low side, model / transistors (mW) | PMOS (mW) | Supply draw (mW) |
|---|---|---|---|---|---|
| tt | 95.00 | 93.74 | 4.68 / 5.42 | 2.11 / 2.03 | 2.60 / 2.97 |
| ss_cold | 94.63 | 93.39 | 5.34 / 6.13 | 1.95 / 1.83 | 2.49 / 2.80 |
| ss_hot | 94.30 | 92.93 | 5.72 / 7.04 | 2.54 / 2.37 | 2.53 / 2.93 |
| ff_hot | 95.05 | 93.80 | 4.36 / 5.12 | 2.32 / 2.27 | 2.82 / 3.21 |

The rows that are not met, with their best figures and reasons, are listed in `signoff/pending`,
which CI prints; only `SIGNOFF PASS` is signed off. That run ended SIGNOFF OPEN with 62 of 64 items
passed (the comparator's turn-off delay and current are open) and every planted fault caught, and
took 189 CPU-minutes (`doc/bench_times.rst`). The drawn active diode passes its own DRC, LVS,
extraction, switch-resistance row and missing-via fault in `signoff/active_diode.toml`.
`doc/datasheet.rst` gathers the figures with their minimum, typical and maximum over the corners.

## Use

Set up a Python environment once, then run the receiver at the typical corner and the tests:

    python3 -m venv build/venv
    build/venv/bin/python3 -m pip install numpy pytest
    export PATH="$PWD/build/venv/bin:$PATH"
    make rx CORNER=tt
    make check

`make rx` runs the receive bench at each of its rows' own points at the corner (3.7 V and 50 mA,
and the corner's battery at 50 mA and at 5 mA), one run a core, and prints the figures and rows.
`make rx CORNER=ss_hot VBAT=3.0 TEMP=85 ICHARGE=0.005` runs one given point; signoff then judges
every rx row at that point, so the rows of the other charge current miss there. `make tx`,
`make txrx`, `make limit`, `make wake`, `make eoc` and the other bench targets do the same for
their benches, and each builds the active diode's extraction first. The receive bench starts the
link at its steady state with the rectifier conducting, regulates the primary amplitude on the
charge current as a transmitter's power control would, and keeps regulating while it measures the
6 cycles from 1.2 us. At 5 mA the loop starts at 0.7 us, once the start's own transient has passed,
with six times the gain, and the bench measures 8 cycles from 2.4 us, because the light-load
ringing varies from cycle to cycle. The charge and efficiency figures leave out what the 1 uF
decoupling capacitor takes up in the window. `make check` runs the unit tests of the measurement
package, draws and extracts the layout, and then runs `signoff run` on
every configuration in `signoff/`, with as many jobs as the machine has cores; it is the test
command that CI calls.

Two targets run outside CI and are recorded in `doc/crossings.rst`: `make crossings` runs each
block's shortest bench at crossings of process, temperature, supply and passives that the sign-off
corners leave out, `make records` runs a MODE step of the whole circuit with the coil driven
and the shorted state under a Belcoil transmitting at 4.2 V.

## Receiver model

`model/belcoil.va` is the receiver in Verilog-A, compiled by OpenVAF (`make osdi`). Each switch
conducts as a softplus of its gate drive, each active diode follows its comparator through a lag
set by the measured turn-on and turn-off delays and offset, with a minimum on-time and a hard-off
state as continuous nodes, and the model draws the measured bias current and gate-pulse charge and
carries the AC node and PMOS gate capacitances and the coupling switch. It holds no events, timers
or delays. `model/receiver.spice` wraps it as `belcoil_receiver AC1 AC2 VBAT GND`.

The model's parameters come from block runs at the same corner, which `belcoil/model.py` makes
through the sign-off netlist: `benches/model_switch.sp` (on-resistance at 78.5 mA and threshold of
each power switch), `benches/model_node.sp` (AC node and PMOS gate capacitance, coupling switch),
`benches/adiode.sp` (turn-on and turn-off delay, offset, charge a gate pulse draws) and
`benches/bias.sp` (bias current). The `model` bench then runs the model receiver
(`benches/model_rx.sp`) and the transistor receiver (`benches/rx.sp`) at 3.7 V and 50 mA over the
same 2 cycles and prints both efficiencies, their low-side, PMOS and supply loss terms, and
`error_pts`, which the row `model_agreement` holds at every corner. `make model CORNER=tt` runs it
at one corner (about 5 minutes). The `model_parameters` bench prints the parameters alone, and its
switch rows catch the planted power PMOS with a tenth of its fingers.

`make charge-curve` drives the model receiver from a fixed class-D drive on a 4.2 V battery into
0.47 mF from 1.0 V to 4.20 V, fits the cycle-averaged charge current with a line and compares its
initial current and decay with the closed form of the maximum-current charging mode in
`belcoil/mccm.py` (`doc/charge_curve.rst`; about 4 minutes on one core). `make curves` runs the
receive efficiency against charge current and the transmit efficiency against termination at tt
and the PD release waveform, and draws the datasheet's plots.

## Layout

The active diode is the drawn core. `layout/active_diode.tcl` draws it in Magic from the kit's
device generators, with every device size in one table that follows `cells/active_diode.spice`, so
a change of size is redrawn by editing the table and running `make layout`. The power NMOS is five
subarrays of 98 fingers, each in its own guard ring, with source and drain straps on met1 to met5
that carry the 0.7 A peak of a parked receiver under a strong field. The comparator's matched
pairs (input devices, cascodes, loads, limiters and second stage) are interleaved between dummy
fingers, two fingers a unit with a shared drain where a device has an even finger count. The
driver and the comparator sit in four bands over the switch, each device group at coordinates
written in the script. Every net has its own met3 lane in its band's channel, between its outermost
devices, and nets that reach several bands take met4 risers at given places. AC and GND are
labelled on the met5 buses of the switch, VBAT on its trunk, GN on the gate rail and the other
ports on their lanes.

| Target | Result |
|---|---|
| `make layout` | `build/layout/active_diode.gds` |
| `make pex` | `build/pex/active_diode.spice`: Magic's capacitance-only extraction from `signoff extract`, with parallel fingers merged into one device each |
| `make picture` | `doc/active_diode_layout.png`, drawn by KLayout |

`signoff/active_diode.toml` holds the cell's DRC (the kit's KLayout deck and Magic's full rules),
LVS, extraction and its own row, the switch resistance at 78.5 mA with FORCE high. The extraction
holds no wire resistance, so that row does not count the straps. `make pex` merges the switch's
490 fingers, which Magic writes as a device each, so that a whole-circuit run on the extraction
keeps the speed of the schematic.

Every bench in `signoff/belcoil.toml` runs the drawn active diode's merged extraction, which the
cell's layout key names, so no schematic stands in for the drawn core. On the explicit drawing the
comparator's turn-off nets carry 5 to 26 fF of wiring (`doc/layout.rst`).

## Required tools

- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, and OpenVAF for the receiver model.
- Magic 8.3 and netgen for the layout and its LVS, and KLayout with its Python module for the
  DRC deck and the layout picture.
- `signoff`, the project's sign-off command. It runs the benches at every corner of
  `signoff/belcoil.limits.toml` and holds each figure to its row. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
  pending list.
- Python 3.11 or later with NumPy, and pytest for the unit tests. `.ci/run` installs both into a
  venv under `build/`, because Debian's own Python refuses pip installs. The plots of
  `make curves` and `make charge-curve` also need matplotlib, which CI does not use.

## Documents

- `doc/datasheet.rst`: the macro's datasheet, with its curves.
- `doc/charge_curve.rst`: the charge-curve record against the closed form of the charging mode.
- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `doc/bench_times.rst`: the CPU time of each bench.
- `doc/layout.rst`: the active diode's layout, its straps and its wiring loads.
- `doc/active_diode_layout.png`: the drawn active diode.
