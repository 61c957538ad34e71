"""Fit of the charge-curve record and its comparison with the closed form."""

import argparse
import math
import sys

import numpy as np

from belcoil import mccm
from belcoil.waveform import MeasurementError, read_table

COLUMNS = ["vbat", "icharge", "pin", "pout", "freq", "lcoil", "ccoil", "rcoil", "kcoil", "cbat",
           "supply", "rsource", "vstart", "vend"]
CONSTANTS = ["freq", "lcoil", "ccoil", "rcoil", "kcoil", "cbat", "supply", "rsource", "vstart", "vend"]

# The link starts at rest and its envelope settles within about 30 cycles
# (4.4 us), so the fit starts at 20 us.
FIT_START = 20e-6

# The run stops on the first step above the end-of-charge voltage and the
# table keeps whole cycles only, so its last row lies a cycle or two below.
END_MARGIN = 0.01

LEAST_CYCLES = 100


def fit(time, current):
    """Least-squares line through the samples: slope a (A/s) and intercept b (A) at t = 0."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise MeasurementError("time and current must be equal-length rows")
    if len(time) < 3:
        raise MeasurementError(f"a line needs at least 3 samples, not {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise from sample to sample")

    # centred, so the slope does not suffer from a large t = 0 offset
    centre = time.mean()
    offset = time - centre
    slope = float(np.sum(offset * (current - current.mean())) / np.sum(offset ** 2))
    intercept = float(current.mean() - slope * centre)
    residual = float(np.sqrt(np.mean((current - (slope * time + intercept)) ** 2)))
    return slope, intercept, residual


def read_record(path):
    table = read_table(path, COLUMNS)
    if len(table["time"]) < LEAST_CYCLES:
        raise MeasurementError(f"{path}: {len(table['time'])} cycles, fewer than {LEAST_CYCLES}")
    record = {"time": table["time"], "vbat": table["vbat"], "icharge": table["icharge"],
              "pin": table["pin"], "pout": table["pout"]}
    for name in CONSTANTS:
        column = table[name]
        if np.any(column != column[0]):
            raise MeasurementError(f"{path}: {name} changes within the record")
        record[name] = float(column[0])

    # rows must be whole cycles of the drive; wrdata keeps 9 digits of time
    period = 1 / record["freq"]
    steps = np.diff(record["time"])
    if np.any(np.abs(steps - period) > 1e-3 * period):
        raise MeasurementError(f"{path}: rows are not one drive cycle ({period:g} s) apart")
    return record


def efficiency(record, start=FIT_START):
    """eta_RECT over the fitted part: energy into the capacitor over energy into the coil terminals."""
    inside = record["time"] >= start
    energy_in = np.sum(record["pin"][inside])
    if energy_in <= 0:
        raise MeasurementError("no energy entered the coil terminals")
    return float(np.sum(record["pout"][inside]) / energy_in)


def closed_form(record, eta, source_resistance=0.0):
    """b and a of equations 12 and 13 for the record's link, supply, C_BAT and V0.

    The closed form has one R_S in both tanks. With R1 = R_S + the source's
    resistance in the primary, equation 11's denominator becomes
    R1 R_S + k^2 L/C + R1 Z_LOAD, which the closed form gives exactly with
    R_S' = sqrt(R1 R_S) and beta = sqrt(R_S / R1).
    """
    primary = record["rcoil"] + source_resistance
    resistance = math.sqrt(primary * record["rcoil"])
    beta = math.sqrt(record["rcoil"] / primary)
    link = (record["lcoil"], record["ccoil"], resistance, record["kcoil"])
    b = mccm.initial_current(record["supply"], *link, record["vstart"], eta, beta)
    a = mccm.decay(record["supply"], *link, record["cbat"], eta, beta)
    return b, a, beta


def compare(record, start=FIT_START):
    inside = record["time"] >= start
    if np.count_nonzero(inside) < LEAST_CYCLES:
        raise MeasurementError(f"fewer than {LEAST_CYCLES} cycles after {start:g} s")
    # each row closes a cycle, so its average belongs half a cycle earlier
    middle = record["time"] - 0.5 / record["freq"]
    a, b, residual = fit(middle[inside], record["icharge"][inside])
    eta = efficiency(record, start)
    figures = {"a_fit": a, "b_fit": b, "residual": residual, "eta": eta,
               "cycles": len(record["time"]), "stop_s": float(record["time"][-1]),
               "vbat_end": float(record["vbat"][-1])}

    # coil R_S alone, as published, and with the source's resistance folded in
    figures["refused"] = ""
    for key, resistance in (("coil", 0.0), ("bridge", record["rsource"])):
        try:
            b_closed, a_closed, beta = closed_form(record, eta, resistance)
        except ValueError as error:
            b_closed = a_closed = beta = math.nan
            figures["refused"] = str(error)
        figures[f"b_{key}"] = b_closed
        figures[f"a_{key}"] = a_closed
        figures[f"beta_{key}"] = beta
    return figures


def report(record, figures):
    rule = "=" * 36 + "  " + "  ".join("=" * width for width in (7, 17, 7, 17, 5))
    lines = [
        f"Charge curve: {figures['cycles']} cycles, {1e3 * figures['stop_s']:.3f} ms from "
        f"{record['vstart']:.2f} V to {figures['vbat_end']:.4f} V into {1e3 * record['cbat']:.2f} mF, "
        f"drive 4/pi x {record['supply']:.2f} V behind {record['rsource']:.2f} Ohm",
        f"Fit from {1e6 * FIT_START:.0f} us: b = {1e3 * figures['b_fit']:.1f} mA, "
        f"a = {figures['a_fit']:.2f} A/s, residual {1e3 * figures['residual']:.2f} mA rms",
        f"eta_RECT over the fit = {100 * figures['eta']:.1f}%",
        "",
        rule,
        f"{'Closed form':<36}  {'b (mA)':>7}  {'b less fit':>17}  {'a (A/s)':>7}  {'a less fit':>17}  {'beta':>5}",
        rule,
    ]
    for key, label in (("coil", "coil R_S only, as published"),
                       ("bridge", "source resistance folded in")):
        b_closed, a_closed = figures[f"b_{key}"], figures[f"a_{key}"]
        b_less = b_closed - figures["b_fit"]
        a_less = a_closed - figures["a_fit"]
        b_share = 100 * b_less / abs(figures["b_fit"]) if figures["b_fit"] else math.nan
        a_share = 100 * a_less / abs(figures["a_fit"]) if figures["a_fit"] else math.nan
        lines.append(f"{label:<36}  {1e3 * b_closed:7.1f}  {1e3 * b_less:+6.1f} mA {b_share:+6.1f}%  "
                     f"{a_closed:7.2f}  {a_less:+6.2f} A/s {a_share:+5.0f}%  {figures[f'beta_{key}']:5.3f}")
    lines.append(rule)
    lines.append("Each difference is the closed form less the fit, and in percent of the fit's magnitude.")
    return "\n".join(lines)


def draw(record, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = record["time"]
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(1e3 * time, 1e3 * record["icharge"], color="tab:green", linewidth=2.5, label="recorded, cycle average")
    line = np.array([0, time[-1]])
    axes.plot(1e3 * line, 1e3 * (figures["a_fit"] * line + figures["b_fit"]), color="black", linewidth=0.8,
              label="least-squares fit")
    axes.plot(1e3 * line, 1e3 * (figures["a_coil"] * line + figures["b_coil"]), "--", color="tab:blue",
              label="closed form, coil R_S only")
    axes.plot(1e3 * line, 1e3 * (figures["a_bridge"] * line + figures["b_bridge"]), ":", color="tab:red",
              linewidth=1.5, label="closed form, source R folded in")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("charge current (mA)")
    axes.set_xlim(0, 1e3 * time[-1])
    # the start's first cycles overshoot, so they are left off the scale
    settled = record["icharge"][time >= FIT_START]
    top = 1e3 * np.nanmax([figures["b_coil"], figures["b_bridge"], np.max(settled)])
    axes.set_ylim(0, 1.1 * top)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"{1e3 * record['cbat']:.2f} mF from {record['vstart']:.1f} V to {record['vend']:.2f} V",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the charge_curve deck")
    parser.add_argument("--plot", help="PNG to draw")
    options = parser.parse_args(arguments)

    try:
        record = read_record(options.table)
        figures = compare(record)
    except MeasurementError as error:
        print(f"charge_curve: {error}", file=sys.stderr)
        return 1
    print(report(record, figures))
    if options.plot:
        draw(record, figures, options.plot)

    status = 0
    if figures["refused"]:
        print(f"charge_curve: no closed form: {figures['refused']}", file=sys.stderr)
        status = 1
    if figures["vbat_end"] < record["vend"] - END_MARGIN:
        print(f"charge_curve: the run stopped at {figures['vbat_end']:.3f} V, short of "
              f"{record['vend']:.2f} V", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
