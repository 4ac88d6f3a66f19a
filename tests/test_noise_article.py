# First-order SC low-pass of M. Rashtian, A. M. A. Hemmatyar, O. Hashemipour, "A new simple
# method for analysing of thermal noise in switched-capacitor filters", International Journal
# of Electronics, 2012, Section 3: C1, C2, the clock and both on-resistances are typed from there.
#
# The difference equation is derived here from charge conservation. When M2 joins C1 to C2,
# (C1 + C2) vo[n] = C1 (vi + vnC1) + C2 vo[n-1], so the previous output is weighted by
# C2/(C1+C2). The stored text of the article's Equation (3) prints C1/(C1+C2) there, which
# would give a DC gain of 1.13 and a DC noise density 28% high.
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

C1 = 51e-12
C2 = 45e-12
CLOCK_HZ = 5e3
KT = 1.380649e-23 * 300.15  # ngspice's default 27 C

RECORD = 8192
SEGMENT = 256
SEED = 5

MEAN_SQUARE_TOLERANCE = 0.01
PSD_TOLERANCE = 0.15


def simulate(deck, result, directory):
    completed = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=directory,
                               capture_output=True, text=True, check=False)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return noise.read_spectrum(directory / result)


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    directory = tmp_path_factory.mktemp("lowpass")
    held = {}
    for deck, result in [("lowpass_phase1.sp", "lowpass_c1.txt"), ("lowpass_phase2.sp", "lowpass_c2.txt")]:
        frequency, density = simulate(deck, result, directory)
        held[result] = noise.mean_square(frequency, density, 1, 10e9)
    return held["lowpass_c1.txt"], held["lowpass_c2.txt"]


def lowpass(vin, noise_c1, noise_c2, c1=C1, c2=C2):
    """vo[n] = C2/(C1+C2) vo[n-1] + C1/(C1+C2) (vin[n-1] + vnC1[n]) + vnC2[n]."""
    previous = c2 / (c1 + c2)
    forward = c1 / (c1 + c2)
    delayed = np.concatenate([[0.0], vin[:-1]])
    return signal.lfilter([1.0], [1.0, -previous], forward * (delayed + noise_c1) + noise_c2)


def test_phase1_holds_kt_over_c1(sources):
    assert sources[0] == pytest.approx(KT / C1, rel=MEAN_SQUARE_TOLERANCE)


def test_phase2_holds_kt_c1_over_c2_c1_plus_c2(sources):
    assert sources[1] == pytest.approx(KT * C1 / (C2 * (C1 + C2)), rel=MEAN_SQUARE_TOLERANCE)


def test_shaped_psd_matches_closed_form(sources):
    generator = np.random.default_rng(SEED)
    noise_c1 = generator.normal(0.0, math.sqrt(sources[0]), RECORD)
    noise_c2 = generator.normal(0.0, math.sqrt(sources[1]), RECORD)
    output = lowpass(np.zeros(RECORD), noise_c1, noise_c2)
    frequency, psd = signal.welch(output, fs=CLOCK_HZ, window="hann", nperseg=SEGMENT, detrend=False)

    # the output node holds kT/C2 in all, shaped by the pole at C2/(C1+C2)
    pole = C2 / (C1 + C2)
    closed = (2 / CLOCK_HZ) * (KT / C2) * (1 - pole ** 2) / np.abs(1 - pole * np.exp(-2j * np.pi * frequency / CLOCK_HZ)) ** 2

    # four bands of 32 bins each, dc and nyquist bins left out
    for band in np.array_split(np.arange(1, len(frequency) - 1), 4):
        assert np.mean(psd[band]) == pytest.approx(np.mean(closed[band]), rel=PSD_TOLERANCE), \
            f"{frequency[band[0]]:.0f} to {frequency[band[-1]]:.0f} Hz"


def test_unity_gain_at_dc():
    output = lowpass(np.ones(200), np.zeros(200), np.zeros(200))
    assert output[-1] == pytest.approx(1.0, rel=1e-9)


def test_missing_noise_result_names_the_file(tmp_path):
    absent = tmp_path / "lowpass_c1.txt"
    with pytest.raises(FileNotFoundError, match=str(absent)):
        noise.read_spectrum(absent)
