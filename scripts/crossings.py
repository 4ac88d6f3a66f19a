#!/usr/bin/env python3
"""Runs every bench of a corner configuration at each of its corners and writes one results table."""
import argparse
import concurrent.futures
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROW_LINE = re.compile(r"^row (\w[\w.+-]*), ([^:]+): (.*)$")


def run(signoff, config, bench, corner, out):
    folder = out / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done.returncode


def gather(bench, corner, out, returncode):
    folder = out / bench / corner
    text = (folder / "sim.log").read_text()
    statuses = {}
    for line in text.splitlines():
        if found := ROW_LINE.match(line):
            statuses[found[1]] = (found[2], found[3])
    values = {}
    table = folder / "spec" / "values.csv"
    if table.exists():
        with open(table, newline="") as stream:
            for entry in csv.DictReader(stream):
                if entry["where"] == corner:
                    values[entry["row"]] = float(entry["value"])
    schematic = "Not a sign-off. Schematic of" in text
    return {"statuses": statuses, "values": values, "schematic": schematic, "returncode": returncode, "log": folder / "sim.log"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "none"
    return ", ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def verdict(row, outcomes):
    words = [outcome["statuses"].get(row["name"], ("no line",))[0] for outcome in outcomes]
    if any(not word.startswith(("met", "missed", "measured")) for word in words):
        return "not measured"
    if any(word.startswith("missed") for word in words):
        return "missed (stretch)" if row.get("stretch") else "missed"
    if all(word.startswith("measured") for word in words):
        return "printed"
    return "met (stretch)" if row.get("stretch") else "met"


def write_results(setup, config, corners, outcomes, path):
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    source = ("Every figure is from the schematic." if all(outcome["schematic"] for outcome in outcomes.values())
              else "Not every run was on the schematic: each run's sim.log names its netlists.")
    lines = [
        "# Crossing corners",
        "",
        f"`signoff sim {config} BENCH --corner CORNER`, once for each bench and corner, on {day}. {source}",
        "",
        "| corner | process | vdd (V) | temp (C) | res | cap |",
        "|---|---|---|---|---|---|",
    ]
    for corner in setup["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines += ["", "| bench | figure | limit | " + " | ".join(corners) + " | status |", "|---" * (len(corners) + 4) + "|"]
    misses = []
    for row in setup["spec"]:
        bench, figure = row["figure"].split(".", 1)
        found = [outcomes[bench, corner] for corner in corners]
        cells = []
        for corner, outcome in zip(corners, found):
            value = outcome["values"].get(row["name"])
            cells.append(f"{value:.4g}" if value is not None else "no value")
            status, detail = outcome["statuses"].get(row["name"], ("no line", "signoff printed no line for this row"))
            if not status.startswith(("met", "measured")):
                misses.append((row, f"- {row['name']} ({row['figure']}) at {corner}: {status}: {detail}"))
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {bench} | {figure}{unit} | {limit_text(row)} | " + " | ".join(cells) + f" | {verdict(row, found)} |")

    # a run with no row line at all never reached its bench
    unread = [f"- {bench} at {corner}: exit {outcome['returncode']}, no row printed; see {outcome['log']}"
              for (bench, corner), outcome in outcomes.items() if not outcome["statuses"]]
    lines += ["", "## Misses and failures", ""]
    lines += [text + " (stretch)" * bool(row.get("stretch")) for row, text in misses] + unread or ["None."]
    path.write_text("\n".join(lines) + "\n")
    return misses, unread


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    setup = tomllib.loads(args.config.read_text())
    corners = [corner["name"] for corner in setup["corner"]]
    benches = [bench["name"] for bench in setup["bench"]]

    pairs = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        codes = dict(zip(pairs, pool.map(lambda pair: run(args.signoff, args.config, *pair, args.out), pairs)))

    outcomes = {pair: gather(*pair, args.out, codes[pair]) for pair in pairs}
    misses, unread = write_results(setup, args.config, corners, outcomes, args.out / "results.md")
    binding = [text for row, text in misses if not row.get("stretch")]
    print(f"{len(pairs)} runs, {len(unread)} with no row printed; {len(binding)} binding and {len(misses) - len(binding)} stretch "
          f"results missed or without value; see {args.out / 'results.md'}")
    return 1 if unread or binding else 0


if __name__ == "__main__":
    sys.exit(main())
