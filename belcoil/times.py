"""Minutes of each bench run in a signoff output folder, as an RST table."""

import argparse
import os
import sys


def run_times(folder):
    """Minutes of each run, keyed by bench and point, from the run folders' file times.

    Each run is one ngspice process on one thread, so with no more jobs than
    cores its wall time is its CPU time. A deck leaves run.log, a command bench
    command.log, each beside the file of its command line.
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            for log in ("run.log", "command.log"):
                start = os.path.join(path, point, log + ".cmd")
                end = os.path.join(path, point, log)
                if os.path.exists(start) and os.path.exists(end):
                    break
            else:
                continue
            seconds = os.path.getmtime(end) - os.path.getmtime(start)
            if seconds < 0:
                raise ValueError(f"{bench} {point}: the log is older than its command")
            times.setdefault(bench, {})[point] = seconds / 60
    if not times:
        raise ValueError(f"no bench runs in {spec}")
    return times


RULE = "================  ====  ========  ===================================  ======="


def table(times):
    lines = [RULE,
             "Bench             Runs  Total     Slowest run                          Minutes",
             RULE]
    total = 0.0
    for bench, points in sorted(times.items()):
        slowest = max(points, key=points.get)
        minutes = sum(points.values())
        total += minutes
        lines.append(f"{bench:<16}  {len(points):>4}  {minutes:>8.1f}  {slowest:<35}  {points[slowest]:>7.1f}")
    lines.append(RULE)
    runs = sum(len(points) for points in times.values())
    lines.append(f"{'total':<16}  {runs:>4}  {total:>8.1f}")
    lines.append(RULE)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench times of a signoff run")
    parser.add_argument("folder", help="the run's output folder, such as build/signoff/belcoil")
    arguments = parser.parse_args(argv)
    try:
        print(table(run_times(arguments.folder)))
    except (FileNotFoundError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
