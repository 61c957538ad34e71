"""Datasheet curves from the sweep runs of `make curves`: figures per run, tables and PNG plots."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from belcoil.model import FIGURE
from belcoil.waveform import MeasurementError, read_table

POINT = re.compile(r"([a-z]+)_([-0-9.e]+)")

# plot size for the datasheet, 600 by 400 pixels
SIZE = (6, 4)
DPI = 100


def run_figures(folder):
    """The figures that a run's post step printed, and the parameters in its folder's name. A post
    step that ended on an error printed its figures first, so its run gives none."""
    log = folder / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{folder}: no post.log")
    figures = {}
    for line in log.read_text().splitlines():
        if line.startswith("error:"):
            figures = {}
            break
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    point = {name: float(value) for name, value in POINT.findall(folder.name)}
    return point, figures


def sweep(bench_folder, parameter, figure):
    """(parameter value, figure) of every run of a bench, in order of the parameter; a run that
    printed no figure is returned with None, so that a failed point is kept."""
    if not bench_folder.is_dir():
        raise MeasurementError(f"no runs in {bench_folder}")
    points = []
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        point, figures = run_figures(folder)
        if parameter not in point:
            raise MeasurementError(f"{folder.name}: no {parameter} in the run's name")
        points.append((point[parameter], figures.get(figure)))
    if not points:
        raise MeasurementError(f"no runs in {bench_folder}")
    return sorted(points, key=lambda item: item[0])


def table(points, heading):
    lines = [heading]
    for value, figure in points:
        lines.append(f"{value:g}  " + ("failed" if figure is None else f"{figure:.2f}"))
    return "\n".join(lines)


def plot(points, xlabel, ylabel, title, path, xscale=1.0):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = [(value * xscale, figure) for value, figure in points if figure is not None]
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.plot([item[0] for item in measured], [item[1] for item in measured], "o-")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def wake_plot(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = read_table(str(folder / "wake.dat"), ["pd", "icoil", "gate1", "gate2", "vbat"])
    time = 1e6 * data["time"]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.plot(time, data["pd"], label="PD")
    upper.plot(time, data["gate1"], label="GN1", linewidth=0.6)
    upper.plot(time, data["gate2"], label="GN2", linewidth=0.6)
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=7)
    upper.set_title("PD release, tt, 3.0 V battery, schematic", fontsize=10)
    lower.plot(time, 1000 * data["icoil"], linewidth=0.6)
    lower.set_ylabel("coil current (mA)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the sweep runs")
    parser.add_argument("runs", help="the signoff sim folders' parent, build/signoff")
    parser.add_argument("doc", help="where the PNG files go")
    arguments = parser.parse_args(argv)
    runs, doc = Path(arguments.runs), Path(arguments.doc)
    try:
        receive = sweep(runs / "belcoil.sim.rx/spec/rx", "icharge", "efficiency_pct")
        transmit = sweep(runs / "belcoil.sim.tx/spec/tx", "rterm", "efficiency_pct")
        wake = sorted((runs / "belcoil.sim.wake/spec/wake").iterdir())
        if len(wake) != 1:
            raise MeasurementError(f"{len(wake)} wake runs, not one")
        print(table(receive, "charge current (A), receive efficiency (%)"))
        print(table(transmit, "termination (Ohm), transmit efficiency (%)"))
        plot(receive, "charge current (mA)", "receive efficiency (%)", "Receive, tt, 3.7 V battery, schematic",
             doc / "receive_efficiency.png", 1000)
        plot(transmit, "termination (Ohm)", "transmit efficiency (%)", "Transmit, tt, 4.2 V battery, schematic",
             doc / "transmit_efficiency.png")
        wake_plot(wake[0], doc / "wake_up.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
