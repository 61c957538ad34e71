"""Write the configurations of the runs outside CI from the project's own."""

import argparse
import sys
import tomllib

# Each block's shortest bench
BENCHES = ["adiode", "driver", "modes", "eoc", "eocref", "startup"]

# Crossings of process, temperature, supply and passives that the sign-off corners leave out
CORNERS = [
    {"name": "ss_cold_low_rc", "process": "ss", "vdd": 3.0, "temp": -20, "res": "low", "cap": "low"},
    {"name": "ff_hot_3v0", "process": "ff", "vdd": 3.0, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_cold_4v2", "process": "ff", "vdd": 4.2, "temp": -20, "res": "low", "cap": "low"},
    {"name": "ff_hot_high_rc", "process": "ff", "vdd": 4.2, "temp": 85, "res": "high", "cap": "high"},
]

# Whole-circuit runs recorded outside CI, at the sign-off corners
RECORDS = [
    {"name": "modestep", "deck": "benches/modestep.sp", "post": "python3 -m belcoil.post modestep"},
    {"name": "parked", "deck": "benches/parked.sp", "post": "python3 -m belcoil.post parked"},
]

# Row keys that tie a row to the sign-off corners or to a mismatch run; a
# reason stays, because it also says why a deck does not use {vdd}
DROPPED = {"corners", "samples", "statistic", "out_of_reach"}

# A row that sets its own temperature or battery is a crossing already
PINNED = {"temp", "vdd"}


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    raise ValueError(f"cannot write {item!r}")


def table(name, entries):
    lines = [f"[[{name}]]"]
    lines += [f"{key} = {value(part)}" for key, part in entries.items()]
    return "\n".join(lines)


def crossing_config(project, limits):
    benches = [bench for bench in project.get("bench", []) if bench["name"] in BENCHES]
    missing = set(BENCHES) - {bench["name"] for bench in benches}
    if missing:
        raise ValueError(f"benches not in the configuration: {', '.join(sorted(missing))}")

    rows = []
    for row in limits.get("spec", []) + project.get("spec", []):
        if row["figure"].split(".")[0] not in BENCHES or row.get("stretch"):
            continue
        if PINNED & set(row.get("at", {})):
            continue
        rows.append({key: part for key, part in row.items() if key not in DROPPED})
    if not rows:
        raise ValueError("no row reads a crossing bench")

    parts = header(project, limits)
    parts += [table("corner", corner) for corner in CORNERS]
    parts += [table("cell", cell) for cell in project.get("cell", [])]
    parts += [table("bench", bench) for bench in benches]
    parts += [table("spec", row) for row in rows]
    return "\n\n".join(parts) + "\n"


def header(project, limits):
    parts = [f"kind = {value(limits['kind'])}", f"kit = {value(limits['kit'])}"]
    for section in ("models", "spice"):
        if section in project:
            entries = "\n".join(f"{key} = {value(part)}" for key, part in project[section].items())
            parts.append(f"[{section}]\n{entries}")
    return parts


def record_config(project, limits):
    """The sign-off corners and cells with the recorded benches, and no rows."""
    parts = header(project, limits)
    parts += [table("corner", corner) for corner in limits["corner"]]
    parts += [table("cell", cell) for cell in project.get("cell", [])]
    parts += [table("bench", bench) for bench in RECORDS]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Configuration of the runs outside CI")
    parser.add_argument("project")
    parser.add_argument("limits")
    parser.add_argument("output")
    parser.add_argument("--records", action="store_true", help="the recorded whole-circuit runs")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.project, "rb") as handle:
            project = tomllib.load(handle)
        with open(arguments.limits, "rb") as handle:
            limits = tomllib.load(handle)
        if arguments.records:
            text = record_config(project, limits)
        else:
            text = crossing_config(project, limits)
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write("# Written by belcoil/crossings.py from the sign-off configuration; do not edit.\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
