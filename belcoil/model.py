"""Receiver model bench: the model's parameters from block runs, then the model receiver against the
transistor receiver, each at the corner that signoff gives through its environment."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from belcoil import post
from belcoil.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# ngspice set-up of every run, as the sign-off command's own runs have it
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)

# Parameters of the model, each from its block run, in the units the runs print
PARAMETERS = {
    "rn": ("rn_ohm", 1.0),
    "vtn": ("vtn_v", 1.0),
    "rp": ("rp_ohm", 1.0),
    "vtp": ("vtp_v", 1.0),
    "ton": ("ton_ns", 1e-9),
    "toff": ("toff_ns", 1e-9),
    "vos": ("vos_mv", 1e-3),
    "ibias": ("idd_ua", 1e-6),
    "qgn": ("qpulse_pc", 1e-12),
    "cac": ("cac_pf", 1e-12),
    "cgp": ("cgp_pf", 1e-12),
    "rcouple": ("rcouple_ohm", 1.0),
}


# Cycles over which the model and the transistors are compared, fewer than the receive
# bench's to keep the bench's CPU time down; both receivers use the same window.
COMPARED_CYCLES = 2
CYCLES = re.compile(r"^\.param cycles=.*$", re.M)


class SimulationError(Exception):
    """A block or receiver run failed or printed no figure."""


# DECKS
def defined_subckts(text):
    return {match[1].lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def cell_text(path, supplied):
    """The subcircuits of a cell file that the sign-off netlist does not supply, without the
    file's own includes, because the netlist holds every listed cell with its children."""
    kept, inside = [], None
    for line in path.read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            inside = match[1].lower() not in supplied
        if inside and not INCLUDE.match(line):
            kept.append(line)
        if ENDS.match(line):
            inside = None
    return kept


def expand(path, supplied, cells=ROOT / "cells", seen=None, search=()):
    """A deck's lines with its includes written in, cell files reduced to what is not supplied.
    A relative include is looked for beside the including file, then in the search folders."""
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = Path(match[1].replace("$ROOT", str(ROOT)))
        if not target.is_absolute():
            places = [path.parent / target] + [Path(folder) / target for folder in search]
            target = next((place for place in places if place.is_file()), places[0])
        target = target.resolve()
        if not target.is_file():
            raise SimulationError(f"{path.name}: no file {target}")
        if target in seen:
            continue
        seen.add(target)
        if target.parent == cells.resolve():
            lines += cell_text(target, supplied)
        else:
            lines += expand(target, supplied, cells, seen, search)
    return lines


def render(deck, header, netlist, cells=ROOT / "cells", search=()):
    """A deck for ngspice: its title, the corner's header, the sign-off netlist, the deck's body."""
    supplied = defined_subckts(Path(netlist).read_text())
    lines = expand(Path(deck), supplied, cells, search=search)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def simulate(text, folder):
    """Run one deck in its own folder and return the figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise SimulationError(f"{folder.name}: ngspice failed, see {folder / 'run.log'}")
    return figures_of(output)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{run} printed no {', '.join(missing)}")
    return figures


# BLOCK RUNS
def switches(header, netlist, folder):
    text = render(ROOT / "benches/model_switch.sp", header, netlist)
    return need(simulate(text, folder / "switch"), ["rn_ohm", "vtn_v", "rp_ohm", "vtp_v"], "model_switch")


def parameters(header, netlist, folder):
    """Every parameter of the model, in the units its run prints."""
    found = switches(header, netlist, folder)
    found.update(need(simulate(render(ROOT / "benches/model_node.sp", header, netlist), folder / "node"),
                      ["cac_pf", "cgp_pf", "rcouple_ohm"], "model_node"))
    comparator = simulate(render(ROOT / "benches/adiode.sp", header, netlist), folder / "comparator")
    found.update(need(comparator, ["ton_ns", "toff_ns", "vos_mv", "qpulse_pc"], "adiode"))
    simulate(render(ROOT / "benches/bias.sp", header, netlist), folder / "bias")
    found["idd_ua"] = post.idle(str(folder / "bias"), "bias")["idd_ua"]
    return {name: found[printed] for name, (printed, _) in PARAMETERS.items()}


def named(values):
    """Parameters under their names with the unit that their runs print them in."""
    return {f"{name}_{PARAMETERS[name][0].split('_')[-1]}": value for name, value in values.items()}


def parameter_lines(values):
    return [f".param {name}={values[name] * PARAMETERS[name][1]:.6g}" for name in PARAMETERS]


def write_parameters(header, netlist, folder):
    """The parameters, printed and written as model_parameters.spice in the run's folder."""
    values = parameters(header, netlist, folder)
    (folder / "model_parameters.spice").write_text("\n".join(parameter_lines(values)) + "\n")
    return named(values)


# RECEIVERS
def shortened(text, cycles=COMPARED_CYCLES):
    """A receive deck measuring fewer cycles."""
    if len(CYCLES.findall(text)) != 1:
        raise SimulationError("the receive deck does not set '.param cycles' once")
    return CYCLES.sub(f".param cycles={cycles}", text)


def agreement(model_pct, transistor_pct):
    """Points between the model's receive efficiency and the transistors'."""
    return abs(model_pct - transistor_pct)


def compare(header, netlist, folder):
    values = parameters(header, netlist, folder)
    figures = named(values)

    model_folder = folder / "model_rx"
    model_folder.mkdir(parents=True, exist_ok=True)
    (model_folder / "model_parameters.spice").write_text("\n".join(parameter_lines(values)) + "\n")
    simulate(shortened(render(ROOT / "benches/model_rx.sp", header, netlist, search=[model_folder])), model_folder)
    model = post.receiver(str(model_folder), "model_rx.dat")

    simulate(shortened(render(ROOT / "benches/rx.sp", header, netlist)), folder / "rx")
    transistors = post.receiver(str(folder / "rx"))

    for name in ("efficiency_pct", "charge_ma", "lowside_mw", "pmos_mw", "supply_mw"):
        figures[f"model_{name}"] = model[name]
        figures[f"transistor_{name}"] = transistors[name]
    figures["error_pts"] = agreement(model["efficiency_pct"], transistors["efficiency_pct"])
    return figures


COMMANDS = {"parameters": write_parameters, "compare": compare}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Receiver model bench")
    parser.add_argument("command", choices=sorted(COMMANDS))
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; the bench runs through signoff", file=sys.stderr)
        return 1
    try:
        figures = COMMANDS[arguments.command](header, netlist, folder)
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
