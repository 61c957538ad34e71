"""Bench post steps: read the run's table and print figures as name = number."""

import argparse
import os
import sys

import numpy as np

from belcoil import measure
from belcoil.waveform import MeasurementError, average, last_cycles, read_table

# NMOS gate level taken as conducting, below the g5v0d10v5 threshold at every corner
GATE_ON = measure.ON_LEVEL

# Charge current tolerance of the receiver benches
CHARGE_TOLERANCE = 0.05

MEASURED_CYCLES = 10

# Transmit cycles repeat once the loaded tank has settled, so fewer are measured
TRANSMIT_CYCLES = 5

# Idle current is averaged over the last 5 us of the run
IDLE_WINDOW = 5e-6

# The trip's charge current is averaged from 1 us after it asserts
SETTLED_AFTER = 1e-6

# VBAT slope at the active start is taken over the 1 us before it
SLOPE_SPAN = 1e-6

# Least EOC level taken as a trip in the cold start
EOC_HIGH = 1.0


def receiver(folder, name="rx.dat"):
    table = read_table(os.path.join(folder, name),
                       ["pin", "pout", "icoil", "iout", "gate1", "gate2", "vbat", "target", "freq", "cycles",
                        "decouple", "ac1", "ac2", "pmos1", "pmos2"])
    time = table["time"]
    cycles = table["cycles"][0]
    if cycles != round(cycles) or not 1 <= cycles <= MEASURED_CYCLES:
        raise MeasurementError(f"the run measures {cycles:g} cycles, not a whole number from 1 to {MEASURED_CYCLES}")
    start, stop = last_cycles(time, table["freq"][0], int(cycles))
    target = table["target"][0]

    # The amplitude loop still regulates in the window, so the battery's charge
    # and energy leave out what its decoupling capacitor took up meanwhile.
    capacitance = table["decouple"][0]
    charge = measure.battery_charge(time, table["iout"], table["vbat"], capacitance, start, stop)
    figures = {"charge_ma": 1000 * charge}
    figures["efficiency_pct"] = measure.battery_efficiency_pct(time, table["pin"], table["pout"], table["vbat"],
                                                               capacitance, start, stop)

    # MN1 conducts while the coil current leaves AC1, MN2 while it leaves AC2
    icoil = table["icoil"]
    frequency = table["freq"][0]
    windows1 = measure.fundamental_half_cycles(time, icoil, frequency, start, stop, "fall")
    windows2 = measure.fundamental_half_cycles(time, icoil, frequency, start, stop, "rise")
    # A half cycle with no gate pulse leaves the reverse charge undefined, so
    # the figure is left out and its row fails.
    try:
        figures["reverse_pct"] = max(
            measure.reverse_pct(time, icoil, table["gate1"], GATE_ON, windows1),
            measure.reverse_pct(time, -icoil, table["gate2"], GATE_ON, windows2))
    except MeasurementError as error:
        print(f"note: no reverse charge: {error}", file=sys.stderr)
    figures["battery_reverse_pct"] = measure.returned_pct(time, table["iout"], start, stop)
    figures["pmos_return_pct"] = measure.pmos_return_pct(time, table["iout"], [table["pmos1"], table["pmos2"]],
                                                         start, stop)

    # LOSS TERMS
    # The input power leaves the AC nodes through the PMOS or through the low
    # side (NMOS, node capacitance, coupling switches); what the PMOS bring to
    # VBAT less the output is the macro's own draw (gate drive and bias).
    lowside, pmos = measure.conduction_losses(time, icoil, table["ac1"], table["ac2"], table["vbat"],
                                              table["pmos1"], table["pmos2"], start, stop)
    total = average(time, table["pin"], start, stop) - average(time, table["pout"], start, stop)
    figures.update({"lowside_mw": 1000 * lowside, "pmos_mw": 1000 * pmos,
                    "supply_mw": 1000 * (total - lowside - pmos)})

    level = average(time, table["vbat"], start, stop) / 2
    counts = (measure.pulse_counts(time, table["gate1"], level, windows1)
              + measure.pulse_counts(time, table["gate2"], level, windows2))
    figures["pulse_faults"] = measure.pulse_faults(counts)
    figures["half_cycles"] = len(counts)

    # TURN-OFF TIMING
    # The last half cycle of each leg is left out, because its pulse may
    # outlast the run. At light load the zero is the end of the burst.
    try:
        late = max(measure.turn_off_lateness(time, icoil, table["gate1"], GATE_ON, windows1[:-1]),
                   measure.turn_off_lateness(time, -icoil, table["gate2"], GATE_ON, windows2[:-1]))
        figures["late_ns"] = 1e9 * late
        figures["lead_ns"] = -1e9 * late
    except MeasurementError as error:
        print(f"note: no turn-off timing: {error}", file=sys.stderr)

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
    start, stop = last_cycles(time, table["freq"][0], TRANSMIT_CYCLES)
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


def one_pulse(time, signal, vbat, name):
    """Times at which signal rises and then falls through VBAT/2, each exactly once."""
    rises = measure.crossings(time, signal - vbat / 2, 0.0, "rise")
    falls = measure.crossings(time, signal - vbat / 2, 0.0, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"{name} rises {len(rises)} and falls {len(falls)} times, not once each in order")
    return float(rises[0]), float(falls[0])


def release(folder):
    table = read_table(os.path.join(folder, "release.dat"),
                       ["icoil", "iout", "eoc", "gate1", "gate2", "gatep1", "gatep2", "vbat", "freq"])
    time = table["time"]
    rise, fall = one_pulse(time, table["eoc"], table["vbat"], "EOC")
    figures = release_figures(time, table, fall, float(time[-1]))
    shorted = (rise + SETTLED_AFTER, fall)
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

    # The peak counts only for a run that ends on the trip. A run stopped early, or one whose
    # trip never came, prints no peak, so its row fails. EOC must also pass 1 V, so that
    # noise near 0 V at the start is no trip.
    figures = {}
    if len(measure.crossings(time, table["eoc"] - np.maximum(level, EOC_HIGH), 0.0, "rise")):
        figures["peak_v"] = float(np.max(vbat))
    else:
        print("note: EOC never rose, so no peak is printed", file=sys.stderr)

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


def modestep(folder):
    table = read_table(os.path.join(folder, "modestep.dat"),
                       ["icoil", "iout", "mode", "gate1", "gate2", "gatep1", "gatep2", "vbat", "freq"])
    time = table["time"]
    one_pulse(time, table["mode"], table["vbat"], "MODE")
    start, stop = float(time[0]), float(time[-1])
    return {"overlap_ns": leg_overlap(time, table, start, stop),
            "battery_peak_ma": 1000 * float(np.max(np.abs(table["iout"]))),
            "discharge_peak_ma": -1000 * min(0.0, float(np.min(table["iout"])))}


def parked(folder):
    table = read_table(os.path.join(folder, "parked.dat"),
                       ["icoil", "iout", "pcoil", "eoc", "gate1", "gate2", "vbat", "freq"])
    time = table["time"]
    start, stop = last_cycles(time, table["freq"][0], MEASURED_CYCLES)
    level = average(time, table["vbat"], start, stop) / 2
    for gate in ("gate1", "gate2"):
        if np.min(table[gate][time >= start]) < level:
            raise MeasurementError(f"{gate} leaves the shorted state in the measured cycles")
    # both NMOS carry the whole coil current in the shorted state
    square = average(time, table["icoil"] ** 2, start, stop)
    return {"nmos_rms_ma": 1000 * float(np.sqrt(square)),
            "coil_peak_ma": 1000 * float(np.max(np.abs(table["icoil"][time >= start]))),
            "dissipation_mw": 1000 * average(time, table["pcoil"], start, stop),
            "charge_ma": 1000 * average(time, table["iout"], start, stop)}


BENCHES = {"rx": receiver, "modestep": modestep, "parked": parked, "tx": transmitter, "wake": wake, "release": release,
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
