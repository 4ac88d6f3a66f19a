#!/usr/bin/env python3
"""Datasheet plots from the waveforms that a signoff run leaves in build/signoff."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import biquad  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import noise  # noqa: E402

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


def corner_model(folder):
    return biquad.Biquad(*model_bench.read_transfers(folder / "transfer.txt"))


def response_plot(model_folder, tone_folder, out):
    filter_model = corner_model(model_folder)
    frequencies = np.linspace(16e3, 48e3, 33)
    gains = []
    for frequency in frequencies:
        n = np.arange(model_bench.SETTLE_SAMPLES + 1024)
        phase = 2 * np.pi * frequency / biquad.CLOCK_HZ * n
        v1, _ = filter_model.run(0.01 * np.sin(phase))
        tail = slice(model_bench.SETTLE_SAMPLES, None)
        basis = np.column_stack([np.sin(phase[tail]), np.cos(phase[tail])])
        coefficients, *_ = np.linalg.lstsq(basis, v1[tail], rcond=None)
        gains.append(20 * np.log10(np.hypot(*coefficients) / 0.01))
    fine = np.linspace(8e3, 64e3, 561)
    tone = measure.tone(str(tone_folder / "tone.txt"), 32e3, 2)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(fine / 1e3, 20 * np.log10(np.abs(biquad.Biquad().response(fine))), color="0.6",
              label="ideal OTAs, closed form")
    axis.plot(frequencies / 1e3, gains, ".", label="model with the OTA transfers, tt")
    axis.plot([32], [tone["gain_db"]], "s", color="C3", label="transistor tone, tt, integ2 extracted")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("v(outp,outn) / v(inp,inn) (dB)")
    axis.set_title("frequency response")
    axis.legend(loc="lower center", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def distortion_plot(folders, tone_folder, out):
    amplitudes = np.linspace(0.1, 0.8, 15)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, folder in folders:
        filter_model = corner_model(folder)
        values = []
        for amplitude in amplitudes:
            values.append(model_bench.distortion(filter_model, amplitude / 2)[0])
        axis.plot(amplitudes, values, ".-", label=f"model, {corner}")
    tone = measure.tone(str(tone_folder / "tone.txt"), 32e3, 2)
    axis.plot([tone["out_vpp"]], [tone["thd_tr_dbc"]], "s", color="C3", label="transistor tone, tt")
    axis.axhline(-55, color="0.3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("output at 32 kHz (Vpp differential)")
    axis.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    axis.set_title("distortion against output amplitude")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def trim_plot(folder, out):
    names = ["v2", "clk", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
    time, signals = measure.load(str(folder / "trim_search.txt"), names)
    high = 0.5 * np.max(signals["clk"])
    code = sum((signals[f"trim{bit}"] > high) * 2 ** bit for bit in range(6))
    keep = time < 22e-6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(1e6 * time[keep], 1e3 * signals["v2"][keep], linewidth=0.6)
    upper.set_ylabel("v(v2p,v2n) (mV)")
    upper.set_title("trim search, tt, planted 5 mV, integ2 extracted")
    upper.grid(alpha=0.3)
    lower.step(1e6 * time[keep], code[keep], where="post")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time from the start of the supply ramp (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def printed(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return figures


def noise_plot(folders, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    filter_model = biquad.Biquad()
    for corner, folder in folders:
        figures = printed(folder / "command.log")
        sources = {name: figures[f"{name}_est_uv2"] * 1e-12 for name in biquad.NOISE_SOURCES}
        frequency, psd = noise.output_psd(sources, biquad=filter_model)
        keep = (frequency > 2e3) & (frequency < 200e3)
        referred = psd[keep] / np.abs(filter_model.response(frequency[keep])) ** 2
        axis.semilogy(frequency[keep] / 1e3, 1e9 * np.sqrt(referred), linewidth=0.8,
                      label=f"{corner}: {figures['vn_est_nv']:.0f} nV/rtHz at 32 kHz")
    axis.axhline(500, color="0.3", linestyle="--", linewidth=0.8)
    axis.axvline(32, color="0.6", linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("input-referred (nV/rtHz)")
    axis.set_title("noise estimate, per-phase sources without flicker, 8192 samples")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    out = Path("doc")
    corners = ("tt", "ss_cold", "ff_hot")
    tone_plot(RUN / "tone" / "tt", out / "tone_tt.png")
    ring_plot([(corner, RUN / "ring" / corner) for corner in corners], out / "ring.png")
    response_plot(RUN / "model" / "tt", RUN / "tone" / "tt", out / "response.png")
    distortion_plot([(corner, RUN / "model" / corner) for corner in corners], RUN / "tone" / "tt",
                    out / "distortion.png")
    trim_plot(RUN / "trim" / "tt", out / "trim_search.png")
    noise_plot([(corner, RUN / "noise" / corner) for corner in corners], out / "noise.png")


if __name__ == "__main__":
    main()
