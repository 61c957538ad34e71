# Belcoil

Belcoil is a 6.78 MHz wireless-power receiver-transmitter macro on SKY130, built from the 5 V
g5v0d10v5 devices and supplied by the battery (VBAT, 3.0 to 4.2 V). One H-bridge of four power
switches either rectifies the coil current into the battery or drives the coil as a differential
class-D stage, selected by MODE. In receive the two PMOS are cross-coupled and their gates are swung
by the coil itself through coupling switches, while the two NMOS are active diodes. In transmit the
same switches are driven from CLK through gate-sensed non-overlap phases. PD parks the macro, and an
end-of-charge comparator shorts the coil through both NMOS once the battery reaches 4.20 V.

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
names. Every figure is from the schematic (transistors with estimated wire loads); nothing is
extracted yet and the model is not built. RESULTS_RUN

RESULTS_TABLE

The rows that are not met, with their best figures and reasons, are listed in `signoff/pending`,
which CI prints.

## Use

Run the receiver at the typical corner, and the tests:

    make rx CORNER=tt
    make check

`make rx CORNER=ss_hot VBAT=3.0 TEMP=85` runs the receiver at another corner, battery voltage and
temperature, and `make tx`, `make wake` and `make eoc` do the same for the other benches. `make check`
runs the unit tests of the measurement package and then `signoff run` on every configuration in
`signoff/`; it is the test command that CI calls. `make layout`, `make pex`, `make model` and
`make charge-curve` stop with a message until those parts are built.

## Required tools

- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- `signoff`, the project's sign-off command. It runs the benches at every corner of
  `signoff/belcoil.limits.toml` and holds each figure to its row. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
  pending list.
- Python 3 with NumPy, and pytest for the unit tests (`.ci/run` installs both).

## Documents

- `doc/design_review.rst`: the findings of the plan's review and what covers each.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `doc/bench_times.rst`: the CPU time of each bench.
