#!/usr/bin/env python3
"""Noise estimate of the biquad at one corner, run by signoff as the noise bench.

Every figure it prints is an estimate: ngspice has no periodic noise analysis,
so the sampled noise comes from .noise on each phase's equivalent circuit.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
import noise_devices  # noqa: E402
import spice  # noqa: E402
from biquad import NOISE_SOURCES, Biquad  # noqa: E402

BOLTZMANN = 1.380649e-23

# outputs of each phase deck, as written by its wrdata lines
PHASES = {
    1: ["cin_1", "cd_1", "c3_1", "cb_1", "ground2_1"],
    2: ["ca_2", "c2_2", "ground1_2"],
}
# operating point of the phase decks: outputs at vcm, ota inputs at vcmi
LEVEL_TOLERANCE_V = 5e-3
# poly resistors must make their 4kTR in .noise
RESISTOR_RATIO = (0.8, 1.25)
# device groups printed for each held source: those above this share, the rest summed
GROUP_PRINTED_PCT = 1.0


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def deck_text(template, header, netlist, extra=()):
    lines = template.read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *lines[1:]]) + "\n"


def operating_point_only(text, dump):
    """The same deck with its control block cut to an op that writes every node."""
    control = (".control\nset width=1000\nop\nprint all > " + dump + "\nrusage all\n.endc\n")
    return re.sub(r"^\.control\n.*?^\.endc\n", control, text, flags=re.S | re.M)


def run(deck, directory, seed=False):
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    failing = r"^\s*error|simulation interrupted|could not be simulated" + ("" if seed else "|transient op")
    problems = [line for line in text.splitlines() if re.search(failing, line, re.I)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise BenchError(f"{deck.name}: {detail.strip()} (log {log})")
    cost = spice.rusage(text)
    return int(cost.get("iterations", 0)), cost.get("seconds", 0.0)


# avdd ammeters of the phase decks
BLOCKS = {"bias": "bias", "integ1": "1", "integ2": "2"}


def check_levels(path):
    """Outputs at vcm and ota inputs at vcmi; returns each block's avdd current in uA."""
    names = path.read_text().split("\n", 1)[0].split()
    values = [float(value) for value in path.read_text().split("\n")[1].split()]
    level = dict(zip(names, values))
    outputs = ["v(outp)", "v(outn)", "v(v2p)", "v(v2n)"]
    inputs = ["v(xint1.vgp)", "v(xint1.vgn)", "v(xint2.wgp)", "v(xint2.wgn)"]
    for name in outputs:
        if abs(level[name] - level["v(vcm)"]) > LEVEL_TOLERANCE_V:
            raise BenchError(f"{path.name}: {name} = {level[name]:.4f} V, not at vcm")
    for name in inputs:
        if abs(level[name] - level["v(vcmi)"]) > LEVEL_TOLERANCE_V:
            raise BenchError(f"{path.name}: {name} = {level[name]:.4f} V, not at vcmi")
    return {block: 1e6 * level[f"i(vmeter{meter})"] for block, meter in BLOCKS.items()}


def simulate_phase(phase, directory, header, netlist):
    template = ROOT / "benches" / f"noise_phase{phase}.sp"

    # the servos' operating point takes ngspice some 16000 iterations from scratch; found once,
    # it seeds every .noise run of the phase as a nodeset. the seed is found at 27 C on the corner's
    # models and supply (spice.warm_header): at ss_cold the transient op ends with the outputs at avdd
    # the comparator's sr latch rests with both inputs low, and from scratch the operating point finds it
    # balanced, drawing some 24 uA that it never draws in a run: the seed holds it to one side
    hold = "xint2.xcmp_hold" if re.search(r"\bxcmp_hold\b", Path(netlist).read_text()) else "xint2.xcmp.hold"
    dump = f"nodes_{phase}.txt"
    first = directory / f"noise_phase{phase}_op.sp"
    first.write_text(operating_point_only(
        deck_text(template, spice.warm_header(directory, header), netlist, [f"rlatch {hold} 0 1k"]), dump))
    cost = [run(first, directory, seed=True)]
    seeded = directory / f"noise_phase{phase}.sp"
    seeded.write_text(deck_text(template, header, netlist, spice.nodesets(directory / dump)))
    cost.append(run(seeded, directory))
    currents = check_levels(directory / f"levels_{phase}.txt")
    return {name: noise.read_spectrum(directory / f"{name}.txt") for name in PHASES[phase]}, currents, cost


def resistor_ratios(directory, header, netlist, temperature):
    deck = directory / "noise_resistors.sp"
    deck.write_text(deck_text(ROOT / "benches" / "noise_resistors.sp", header, netlist))
    cost = run(deck, directory)
    levels = (directory / "resistors_op.txt").read_text().split("\n")[1].split()
    resistance = {"rppd": float(levels[1]) / 10e-6, "rhigh": float(levels[2]) / 2e-6}
    ratios = {}
    for name, ohms in resistance.items():
        frequency, density = noise.read_spectrum(directory / f"{name}.txt")
        # white floor: above the resistor's own flicker, below its pole with the 1 pF beside it
        pole = 1 / (2 * math.pi * ohms * 1e-12)
        inside = (frequency >= 10e3) & (frequency <= pole / 5)
        measured = float(min(density[inside] ** 2 * (1 + (frequency[inside] / pole) ** 2)))
        ratios[name] = measured / (4 * BOLTZMANN * (temperature + 273.15) * ohms)
    return ratios, cost


def breakdown(directory, netlist, figures):
    """Device groups of each held source, printed as figures and written as a table."""
    extracted = noise_devices.extracted_devices(netlist)
    rows = []
    for name in NOISE_SOURCES:
        raw = directory / f"{name}_devices.raw"
        parts, total = noise_devices.device_parts(*noise_devices.read_raw(raw))
        # 17 MB each, read once
        raw.unlink()
        shares = noise_devices.groups(parts, total, extracted)
        rest = 0.0
        for (block, group), share in shares.items():
            if share >= 0.05:
                rows.append(f"| {name} | {block} | {group} | {share:.1f} |")
            if share >= GROUP_PRINTED_PCT:
                figures[f"{name}_{block}_{group}_share_est_pct"] = share
            else:
                rest += share
        figures[f"{name}_rest_share_est_pct"] = rest
    (directory / "breakdown.md").write_text(
        "| held on | block | devices | share (%) |\n|---|---|---|---|\n" + "\n".join(rows) + "\n")


def main():
    directory = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    temperature = float(setting("SIGNOFF_TEMP"))
    figures = {}
    costs = []

    ratios, cost = resistor_ratios(directory, header, netlist, temperature)
    costs.append(cost)
    for name, ratio in ratios.items():
        figures[f"{name}_noise_ratio"] = ratio
        if not RESISTOR_RATIO[0] <= ratio <= RESISTOR_RATIO[1]:
            raise BenchError(f"{name} makes {ratio:.2f} times 4kTR in .noise")

    spectra = {}
    currents = {block: 0.0 for block in BLOCKS}
    for phase in PHASES:
        found, drawn, cost = simulate_phase(phase, directory, header, netlist)
        spectra.update(found)
        costs += cost
        for block, value in drawn.items():
            currents[block] += value / len(PHASES)
    # static currents with the phases held, the mean of the two phase decks
    for block, value in currents.items():
        figures[f"idd_{block}_static_ua"] = value

    breakdown(directory, netlist, figures)

    # sampled sources
    sources = {}
    low_edge, high_edge = 0.0, 0.0
    for name in NOISE_SOURCES:
        total, low, high = noise.sampled(*spectra[name])
        sources[name] = total
        low_edge, high_edge = max(low_edge, low), max(high_edge, high)
        figures[f"{name}_est_uv2"] = total * 1e12
    figures["band_low_edge_est_pct"] = low_edge
    figures["band_high_edge_est_pct"] = high_edge

    # continuous flicker of both otas at f0, referred to the input
    biquad = Biquad()
    gains = noise.flicker_gains(biquad.c)
    continuous = 0.0
    for ota, name, gain in [(1, "ground1_2", gains[0]), (2, "ground2_1", gains[1])]:
        excess, _, error = noise.flicker(*spectra[name])
        if error > 0.05:
            raise BenchError(f"flicker fit of {name} is off by {100 * error:.1f}%")
        term = excess * gain ** 2
        continuous += term
        figures[f"flicker{ota}_est_nv"] = math.sqrt(term) * 1e9

    total, shaped = noise.input_referred(sources, continuous=continuous, biquad=biquad)
    figures["sampled_est_nv"] = math.sqrt(shaped) * 1e9

    # the same sources in closed form, free of the record's scatter, and each one's share
    closed = noise.closed_form(sources, biquad.c)
    closed_total = sum(closed.values()) + continuous
    figures["sampled_closed_est_nv"] = math.sqrt(sum(closed.values())) * 1e9
    figures["vn_closed_est_nv"] = math.sqrt(closed_total) * 1e9
    for name, value in closed.items():
        figures[f"{name}_share_est_pct"] = 100 * value / closed_total
    figures["flicker_share_est_pct"] = 100 * continuous / closed_total

    figures["ngspice_iterations"] = sum(iterations for iterations, _ in costs)
    figures["ngspice_seconds"] = sum(seconds for _, seconds in costs)
    if not math.isfinite(total) or total <= 0:
        raise BenchError(f"input-referred noise {total} is not a figure")
    figures["vn_est_nv"] = total * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
