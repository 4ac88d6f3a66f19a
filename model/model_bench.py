#!/usr/bin/env python3
"""Model figures at signoff's corner: OTA transfers and a short transistor ring from ngspice, then the model."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import biquad  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F0_HZ = 32e3
OUTPUT_PEAK = 0.3
RING_SAMPLES = 32
RING_STEP = 0.05
STEP_PERIODS = 400
# temperature step between the seed operating points of the transfer sweep
SEED_STEP_C = 25

# tone: settles for 30 time constants of the poles, then a coherent record of 32 tone periods
PER_PERIOD = 32
SETTLE_SAMPLES = 1280
RECORD_PERIODS = 32
HARMONICS = range(2, 6)
AMPLITUDE_ROUNDS = 3


def transfers(folder):
    # the sweep's first point is walked from 27 C to the corner's temperature in steps of at most
    # SEED_STEP_C, each operating point seeding the next as nodesets and the last seeding the sweep:
    # at ss_cold ngspice finds it neither from scratch nor, under the load-length fault, from 27 C
    deck = "model/ota_transfer.sp"
    start = sweep_start(spice.ROOT / deck)
    header = spice.environment_path("SIGNOFF_HEADER")
    corner = spice.header_temperature(header)
    steps = math.ceil(abs(corner - 27) / SEED_STEP_C)
    seeds = []
    for index, temperature in enumerate(np.linspace(27, corner, steps + 1)):
        name = f"transfer_seed{index}"
        control = f".control\nalter vtarget {start}\nop\nprint all > {name}.txt\nrusage all\n.endc\n"
        spice.run(deck, folder, name, header=spice.header_at(folder, header, temperature), extra=seeds,
                  control=control)
        seeds = spice.nodesets(folder / f"{name}.txt")
    spice.run(deck, folder, "transfer", extra=seeds)
    return read_transfers(folder / "transfer.txt")


def sweep_start(deck):
    found = re.search(r"^dc vtarget (\S+) ", deck.read_text(), flags=re.M)
    if not found:
        raise spice.SpiceError(f"{deck} has no dc sweep of vtarget")
    return float(found.group(1))


def read_transfers(path):
    """OTA1 and OTA2 transfers from the dc sweep's wrdata record."""
    if not path.is_file():
        raise spice.SpiceError(f"no transfer record {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path}: expected 8 finite columns of the dc sweep")
    return biquad.Transfer(data[:, 1], data[:, 3]), biquad.Transfer(data[:, 5], data[:, 7])


def transistor_ring(folder):
    log = spice.run("model/ring_short.sp", folder, "ring")
    figures = measure.ring(str(folder / "ring.txt"), RING_SAMPLES)
    return figures["f0_khz"] * 1e3, spice.rusage(log)


def model_ring(filter_model):
    v1, _ = filter_model.run(np.full(STEP_PERIODS, RING_STEP))
    return biquad.natural(biquad.ring_poles(v1[1:]))


def tone(filter_model, amplitude):
    count = SETTLE_SAMPLES + RECORD_PERIODS * PER_PERIOD
    n = np.arange(count)
    v1, _ = filter_model.run(amplitude * np.sin(2 * math.pi * n / PER_PERIOD))
    spectrum = np.fft.rfft(v1[SETTLE_SAMPLES:]) * 2 / (RECORD_PERIODS * PER_PERIOD)
    return np.abs(spectrum[RECORD_PERIODS * np.arange(1, max(HARMONICS) + 1)])


def distortion(filter_model, output_peak=OUTPUT_PEAK):
    """THD at a differential output peak, the input amplitude found from the fundamental."""
    amplitude = output_peak / abs(filter_model.response(F0_HZ))
    for _ in range(AMPLITUDE_ROUNDS):
        harmonics = tone(filter_model, amplitude)
        amplitude *= output_peak / harmonics[0]
    harmonics = tone(filter_model, amplitude)
    power = np.sum(harmonics[[order - 1 for order in HARMONICS]] ** 2)
    return 10 * math.log10(max(power, 1e-30) / harmonics[0] ** 2), harmonics[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ota1, ota2 = transfers(folder)
        f0_transistor, cost = transistor_ring(folder)
    except (spice.SpiceError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        # the model's own figures stand; f0_error_pct is left out, so its row fails as unmeasured
        print(f"model: transistor ring not measured: {error}", file=sys.stderr)
        f0_transistor, cost = None, {}

    filter_model = biquad.Biquad(ota1, ota2)
    f0_model, q_model = model_ring(filter_model)
    thd, fundamental = distortion(filter_model)
    figures = {
        "q": q_model,
        "f0_khz": f0_model / 1e3,
        "thd_dbc": thd,
        "out_vpp": 2 * fundamental,
        "gain1_db": 20 * math.log10(ota1.gain()),
        "gain2_db": 20 * math.log10(ota2.gain()),
    }
    if f0_transistor is not None:
        figures["f0_transistor_khz"] = f0_transistor / 1e3
        figures["f0_error_pct"] = 100 * (f0_model - f0_transistor) / f0_transistor
    figures |= {f"ring_{key}": value for key, value in cost.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
