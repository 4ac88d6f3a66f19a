#!/usr/bin/env python3
"""Cost of every ngspice run under a signoff output folder, from the rusage lines of its log.

An ngspice run is a deck NAME.sp with its log NAME.log beside it: run.sp of a deck bench, and
each deck that a command bench (the model and noise benches) writes and runs in its folder.

Each run is single-threaded, so its elapsed time is close to its CPU time while
no more runs than cores share the machine.
"""
import argparse
import os
import re
import sys
from collections import defaultdict

FIELDS = {
    "seconds": re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)"),
    "iterations": re.compile(r"^Total iterations = ([0-9]+)"),
    "timepoints": re.compile(r"^Accepted timepoints = ([0-9]+)"),
}


def read_log(path):
    """The last value of each rusage field in one run.log, or None where the run printed none."""
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            for name, pattern in FIELDS.items():
                match = pattern.match(line.strip())
                if match:
                    found[name] = float(match.group(1))
    return found if "seconds" in found else None


def collect(root):
    runs = []
    for folder, _, files in os.walk(root):
        for name in files:
            stem, extension = os.path.splitext(name)
            if extension == ".log" and stem + ".sp" in files:
                relative = os.path.relpath(folder, root)
                label = relative if stem == "run" else os.path.join(relative, stem)
                runs.append((label, relative, read_log(os.path.join(folder, name))))
    return sorted(runs)


def group_of(relative):
    parts = relative.split(os.sep)
    # config/spec/bench/case or config/faults/.../bench/case
    return os.sep.join(parts[:-1]) if len(parts) > 1 else parts[0]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="+")
    args = parser.parse_args(argv)
    runs = []
    for root in args.root:
        if not os.path.isdir(root):
            print(f"runcost: no folder {root}", file=sys.stderr)
            return 1
        base = os.path.basename(root.rstrip(os.sep))
        runs += [(os.path.join(base, label), os.path.join(base, relative), figures)
                 for label, relative, figures in collect(root)]
    if not runs:
        print("runcost: no ngspice log found", file=sys.stderr)
        return 1

    totals = defaultdict(lambda: [0, 0.0, 0.0, 0.0])
    missing = []
    for label, relative, figures in runs:
        if figures is None:
            missing.append(label)
            continue
        entry = totals[group_of(relative)]
        entry[0] += 1
        entry[1] += figures["seconds"]
        entry[2] += figures.get("iterations", 0)
        entry[3] += figures.get("timepoints", 0)

    print(f"{'runs':>5} {'seconds':>9} {'iterations':>11} {'timepoints':>11}  bench")
    for group, (count, seconds, iterations, timepoints) in sorted(totals.items()):
        print(f"{count:5d} {seconds:9.0f} {iterations:11.0f} {timepoints:11.0f}  {group}")
    count = sum(entry[0] for entry in totals.values())
    seconds = sum(entry[1] for entry in totals.values())
    print(f"{count:5d} {seconds:9.0f} {sum(e[2] for e in totals.values()):11.0f} "
          f"{sum(e[3] for e in totals.values()):11.0f}  total of the runs with rusage lines")
    print(f"{len(missing)} runs without rusage lines (fault folders, stopped or crashed runs, or a deck that prints none)")
    for relative in missing:
        print(f"  {relative}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
