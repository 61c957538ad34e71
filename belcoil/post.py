"""Bench post steps: read the run's table and print figures as name = number."""

import argparse
import os
import sys

import numpy as np

from belcoil import measure
from belcoil.waveform import MeasurementError, average, last_cycles, read_table

# NMOS gate level taken as conducting, below the g5v0d10v5 threshold at every corner
GATE_ON = 0.7

# Charge current tolerance of the receiver benches
CHARGE_TOLERANCE = 0.05

MEASURED_CYCLES = 10

# Idle current is averaged over the last 5 us of the run
IDLE_WINDOW = 5e-6

# The trip's charge current is averaged from 1 us after it asserts
SETTLED_AFTER = 1e-6

# VBAT slope at the active start is taken over the 1 us before it
SLOPE_SPAN = 1e-6

# Cycles measured at the end of the active-diode run
DIODE_CYCLES = 6

# The input crossing that starts a switching delay is looked for within this span
INPUT_SPAN = 40e-9


def receiver(folder):
    table = read_table(os.path.join(folder, "rx.dat"),
                       ["pin", "pout", "icoil", "iout", "gate1", "gate2", "vbat", "target", "freq"])
    time = table["time"]
    start, stop = last_cycles(time, table["freq"][0], MEASURED_CYCLES)
    target = table["target"][0]

    charge = measure.mean_current(time, table["iout"], start, stop)
    figures = {"charge_ma": 1000 * charge}
    figures["efficiency_pct"] = measure.efficiency_pct(time, table["pin"], table["pout"], start, stop)

    # MN1 conducts while the coil current leaves AC1, MN2 while it leaves AC2
    icoil = table["icoil"]
    windows1 = measure.half_cycles(time, icoil, start, stop, "fall")
    windows2 = measure.half_cycles(time, icoil, start, stop, "rise")
    figures["reverse_pct"] = max(
        measure.reverse_pct(time, icoil, table["gate1"], GATE_ON, windows1),
        measure.reverse_pct(time, -icoil, table["gate2"], GATE_ON, windows2))
    figures["battery_reverse_pct"] = measure.returned_pct(time, table["iout"], start, stop)

    level = average(time, table["vbat"], start, stop) / 2
    counts = (measure.pulse_counts(time, table["gate1"], level, windows1)
              + measure.pulse_counts(time, table["gate2"], level, windows2))
    figures["pulse_faults"] = measure.pulse_faults(counts)
    figures["half_cycles"] = len(counts)

    error = abs(charge - target) / target
    if error > CHARGE_TOLERANCE:
        show(figures)
        raise MeasurementError(
            f"charge current {1000 * charge:.2f} mA is {100 * error:.1f}% from {1000 * target:.2f} mA")
    return figures


def active_diodes(folder):
    table = read_table(os.path.join(folder, "adiode.dat"),
                       ["ac1", "ac2", "icoil", "ibat", "gate1", "gate2", "vbat", "target", "freq",
                        "trip", "idle"])
    time = table["time"]
    start, stop = last_cycles(time, table["freq"][0], DIODE_CYCLES)
    target = table["target"][0]
    trip = float(table["trip"][0])
    idle = float(table["idle"][0])

    # static figures from the ramp run, a failed measure left as a positive trip or negative current
    figures = {}
    if trip < 0:
        figures["vos_mv"] = -1000 * trip
    if idle > 0:
        figures["idd_ua"] = 1e6 * idle
    charge = measure.mean_current(time, table["ibat"], start, stop)
    figures["charge_ma"] = 1000 * charge

    # MN1 conducts while the coil current leaves AC1, MN2 while it leaves AC2
    icoil = table["icoil"]
    level = average(time, table["vbat"], start, stop) / 2
    legs = ((table["ac1"], icoil, table["gate1"]), (table["ac2"], -icoil, table["gate2"]))
    reverse, counts, late, delay_off, delay_on = [], [], [], [], []
    for node, forward, gate in legs:
        cycles = measure.half_cycles(time, forward, start, stop, "fall")
        conducting = measure.conduction_windows(time, forward, start, stop)
        reverse.append(measure.reverse_pct(time, forward, gate, GATE_ON, cycles))
        counts += measure.pulse_counts(time, gate, level, cycles)
        delay_on += measure.input_delays(time, node, 0.0, "fall", gate, GATE_ON, conducting, INPUT_SPAN)
        if trip < 0:
            delay_off += measure.input_delays(time, node, trip, "rise", gate, GATE_ON, conducting,
                                              INPUT_SPAN)
        try:
            late += measure.turn_off_lateness(time, gate, GATE_ON, conducting)
        except MeasurementError as error:
            print(f"note: {error}", file=sys.stderr)
            late.append(None)
    figures["reverse_pct"] = max(reverse)
    figures["pulse_faults"] = measure.pulse_faults(counts)
    if None not in late:
        figures["late_ns"] = 1e9 * max(late)
    if delay_off:
        figures["delay_ns"] = 1e9 * max(delay_off)
    if delay_on:
        figures["delay_on_ns"] = 1e9 * max(delay_on)
    figures["ron_ohm"] = measure.peak_resistance(
        time, table["ac1"], icoil, measure.conduction_windows(time, icoil, start, stop))

    error = abs(charge - target) / target
    if error > CHARGE_TOLERANCE:
        show(figures)
        raise MeasurementError(
            f"charge current {1000 * charge:.2f} mA is {100 * error:.1f}% from {1000 * target:.2f} mA")
    return figures


def transmitter(folder):
    table = read_table(os.path.join(folder, "tx.dat"),
                       ["pbat", "ptank", "gn1", "gn2", "gp1", "gp2", "vbat", "freq"])
    time = table["time"]
    start, stop = last_cycles(time, table["freq"][0], MEASURED_CYCLES)
    supplied = average(time, table["pbat"], start, stop)
    delivered = average(time, table["ptank"], start, stop)
    if supplied <= 0:
        raise MeasurementError(f"battery power is {supplied:g} W, not positive")

    vbat = average(time, table["vbat"], start, stop)
    dead = (measure.dead_times(time, table["gn1"], table["gp1"], vbat, start, stop)
            + measure.dead_times(time, table["gn2"], table["gp2"], vbat, start, stop))
    return {"efficiency_pct": 100 * delivered / supplied,
            "output_mw": 1000 * delivered,
            "battery_mw": 1000 * supplied,
            "dead_ns": 1e9 * min(dead),
            "dead_max_ns": 1e9 * max(dead)}


def idle(folder, bench):
    table = read_table(os.path.join(folder, f"{bench}.dat"), ["ibat", "gate1", "gate2", "vbat"])
    time = table["time"]
    stop = float(time[-1])
    start = stop - IDLE_WINDOW
    if start <= time[0]:
        raise MeasurementError("the run is shorter than the idle window")
    level = table["vbat"] / 2
    pulses = measure.pulse_counts(time, table["gate1"], level, [(start, stop)])[0] \
        + measure.pulse_counts(time, table["gate2"], level, [(start, stop)])[0]
    return {"idd_ua": 1e6 * average(time, table["ibat"], start, stop),
            "gate_pulses": pulses}


def leg_overlap(time, table, start, stop):
    return 1e9 * max(
        measure.overlap_time(time, table["gate1"], table["gatep1"], table["vbat"], start, stop),
        measure.overlap_time(time, table["gate2"], table["gatep2"], table["vbat"], start, stop))


def release_figures(time, table, release, stop):
    """Active start, pulses and overlap after the coil short is released at release."""
    icoil = table["icoil"]
    windows1 = measure.half_cycles(time, icoil, release, stop, "fall")
    windows2 = measure.half_cycles(time, icoil, release, stop, "rise")
    level = table["vbat"] / 2
    active = measure.active_start(time, table["gate1"], table["gate2"], level, windows1, windows2)

    # exactly one pulse in each half cycle of the last cycles, once the link has settled
    start, _ = last_cycles(time, table["freq"][0], MEASURED_CYCLES)
    if start < active:
        raise MeasurementError("the run ends within 10 cycles of the active start")
    counts = measure.pulse_counts(time, table["gate1"], level, [w for w in windows1 if w[0] >= start]) \
        + measure.pulse_counts(time, table["gate2"], level, [w for w in windows2 if w[0] >= start])
    return {"active_us": 1e6 * (active - release),
            "pulse_faults": measure.pulse_faults(counts),
            "overlap_ns": leg_overlap(time, table, float(time[0]), stop),
            "discharge_peak_ma": -1000 * min(0.0, float(np.min(table["iout"])))}


def wake(folder):
    table = read_table(os.path.join(folder, "wake.dat"),
                       ["pd", "icoil", "iout", "gate1", "gate2", "gatep1", "gatep2", "vbat", "freq"])
    time = table["time"]
    falls = measure.crossings(time, table["pd"] - table["vbat"] / 2, 0.0, "fall")
    if len(falls) != 1:
        raise MeasurementError(f"PD falls {len(falls)} times, not once")
    figures = release_figures(time, table, float(falls[0]), float(time[-1]))
    figures["wake_us"] = figures.pop("active_us")
    return figures


def release(folder):
    table = read_table(os.path.join(folder, "release.dat"),
                       ["icoil", "iout", "eoc", "gate1", "gate2", "gatep1", "gatep2", "vbat", "freq"])
    time = table["time"]
    rises = measure.crossings(time, table["eoc"] - table["vbat"] / 2, 0.0, "rise")
    falls = measure.crossings(time, table["eoc"] - table["vbat"] / 2, 0.0, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"EOC rises {len(rises)} and falls {len(falls)} times, not once each in order")
    figures = release_figures(time, table, float(falls[0]), float(time[-1]))
    shorted = (float(rises[0]) + SETTLED_AFTER, float(falls[0]))
    if shorted[1] <= shorted[0]:
        raise MeasurementError("the trip held for less than 1 us")
    figures["tripped_charge_ma"] = 1000 * average(time, table["iout"], *shorted)
    return figures


def coldstart(folder):
    table = read_table(os.path.join(folder, "coldstart.dat"), ["icoil", "gate1", "gate2", "vbat", "eoc"])
    time = table["time"]
    start, stop = float(time[0]), float(time[-1])
    icoil = table["icoil"]
    windows1 = measure.half_cycles(time, icoil, start, stop, "fall")
    windows2 = measure.half_cycles(time, icoil, start, stop, "rise")
    level = table["vbat"] / 2
    vbat = table["vbat"]
    figures = {"peak_v": float(np.max(vbat))}

    # A run that never turns active prints no active figures, so its row fails.
    try:
        active = measure.active_start(time, table["gate1"], table["gate2"], level, windows1, windows2)
    except MeasurementError as error:
        print(f"note: {error}", file=sys.stderr)
        return figures
    slope = np.interp([active - SLOPE_SPAN, active], time, vbat)
    figures.update({"active_v": float(np.interp(active, time, vbat)),
                    "active_us": 1e6 * active,
                    "slope_v_per_us": float(slope[1] - slope[0]) / (1e6 * SLOPE_SPAN)})
    return figures


BENCHES = {"rx": receiver, "adiode": active_diodes, "tx": transmitter, "wake": wake, "release": release,
           "coldstart": coldstart,
           "pd": lambda folder: idle(folder, "pd"), "bias": lambda folder: idle(folder, "bias")}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
