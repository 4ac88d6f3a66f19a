#!/usr/bin/env python3
"""Datasheet plots from the waveforms that a signoff run leaves in build/signoff."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

RUN = Path("build/signoff/pritone/spec")


def tone_plot(folder, out):
    time, signals = measure.load(str(folder / "tone.txt"), ["out", "in", "clk", "done"])
    keep = time > time[-1] - 2 / 32e3
    instants = measure.sample_instants(time, signals["clk"], time[keep][0], 62)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(1e6 * time[keep], 1e3 * signals["out"][keep], color="0.75", linewidth=0.6,
              label="output, continuous")
    axis.plot(1e6 * instants, 1e3 * measure.sampled(time, signals["out"], instants), ".-",
              label="output v(outp,outn), sampled before each clock fall")
    axis.plot(1e6 * time[keep], 1e3 * signals["in"][keep], label="input v(inp,inn)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title("32 kHz tone, tt, integ2 extracted")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def ring_plot(folders, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, folder in folders:
        time, signals = measure.load(str(folder / "ring.txt"), ["out", "clk", "done"])
        instants = measure.sample_instants(time, signals["clk"], 0.0, 250)
        axis.plot(1e6 * instants, 1e3 * measure.sampled(time, signals["out"], instants),
                  label=corner, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("v(outp,outn), sampled (mV)")
    axis.set_title("ring after release with a 50 mV input step, integ2 extracted")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    out = Path("doc")
    tone_plot(RUN / "tone" / "tt", out / "tone_tt.png")
    ring_plot([(corner, RUN / "ring" / corner) for corner in ("tt", "ss_cold", "ff_hot")], out / "ring.png")


if __name__ == "__main__":
    main()
