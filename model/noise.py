"""Per-phase sampled-noise estimate of the biquad.

Each clock phase has its own .noise run on the phase's equivalent circuit. The
mean square held on a capacitor at the end of its phase is the integral of the
output density over the band, and enters the difference equations of
model/biquad.py as a white discrete source. OTA flicker noise near f0 is slow
against the clock, so it is not folded by this method and is added to the
input-referred density at f0 as a continuous term.
"""
import math
from pathlib import Path

import numpy as np
from scipy import signal

from biquad import CLOCK_HZ, NOISE_SOURCES, Biquad

CENTRE_HZ = 32e3
RECORD = 8192
SEGMENT = 512
SEED = 1

# integration band of the sampled terms
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e9
# the check points that show the integral has settled at both edges
BAND_LOW_CHECK_HZ = 100e3
BAND_HIGH_CHECK_HZ = 10e9

# flicker fit S = A + B/f + C/f^2 over this range of a virtual-ground density
FLICKER_FIT_HZ = (1e3, 300e3)
# bins of the record around f0 averaged for the input-referred density
CENTRE_BINS = 2


def read_spectrum(path):
    """Frequency and density (V/rtHz) of an ngspice wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f".noise result {path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f".noise result {path} cannot be read: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise ValueError(f".noise result {path} holds {data.shape[0]} points")
    frequency, density = data[:, 0], data[:, -1]
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError(f".noise result {path} has a non-finite, negative or unordered point")
    return frequency, density


def mean_square(frequency, density, low, high):
    """Integral of density^2 from low to high, trapezoids on the simulated points."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the simulated "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside] ** 2, frequency[inside]))


def sampled(frequency, density):
    """Mean square over the band, and its change in percent when either edge moves in a decade."""
    total = mean_square(frequency, density, BAND_LOW_HZ, BAND_HIGH_HZ)
    if total <= 0:
        raise ValueError("zero noise over the band")
    low = mean_square(frequency, density, BAND_LOW_CHECK_HZ, BAND_HIGH_HZ)
    high = mean_square(frequency, density, BAND_LOW_HZ, BAND_HIGH_CHECK_HZ)
    return total, 100 * (1 - low / total), 100 * (1 - high / total)


def flicker(frequency, density, at=CENTRE_HZ):
    """Density squared above the white floor at a frequency, from a fit of A + B/f + C/f^2."""
    low, high = FLICKER_FIT_HZ
    inside = (frequency >= low) & (frequency <= high)
    power = density[inside] ** 2
    basis = np.column_stack([np.ones(inside.sum()), 1 / frequency[inside], 1 / frequency[inside] ** 2])
    coefficients, *_ = np.linalg.lstsq(basis / power[:, None], np.ones(inside.sum()), rcond=None)
    floor, slope, curve = coefficients
    fit = basis @ coefficients
    error = float(np.max(np.abs(fit / power - 1)))
    return max(slope / at + curve / at ** 2, 0.0), floor, error


def flicker_gains(capacitors, at=CENTRE_HZ, clock=CLOCK_HZ):
    """Input-referred gains of a slow error at the virtual ground of OTA1 and of OTA2.

    A slow error at OTA1's virtual ground moves the top plates of Cin, Cd and C3
    between their phases. One at OTA2's enters integrator 2 as V1 does, and the
    loop refers it to the input through the second integrator and C3.
    """
    c = capacitors
    first = (c["cin"] + c["cd"] + c["c3"]) / c["cin"]
    second = c["c3"] * c["c2"] / (c["cin"] * c["cb"]) / (2 * math.sin(math.pi * at / clock))
    return first, second


def output_psd(noise, seed=SEED, count=RECORD, biquad=None):
    """One-sided PSD of V1 (V^2/Hz) for the sources alone, vin = 0."""
    biquad = biquad or Biquad()
    missing = [name for name in NOISE_SOURCES if name not in noise]
    if missing:
        raise KeyError(f"noise sources missing: {', '.join(missing)}")
    v1, _ = biquad.run(np.zeros(count), noise=noise, seed=seed)
    return signal.welch(v1, fs=CLOCK_HZ, window="hann", nperseg=SEGMENT, detrend=False,
                        return_onesided=True, scaling="density")


def input_referred(noise, continuous=0.0, seed=SEED, biquad=None):
    """Input-referred density at f0 (V/rtHz): the shaped sampled noise over |V1/vin|^2, plus the continuous term.

    The ratio is taken in each of the bins within CENTRE_BINS of f0 and averaged,
    so that the filter's slope across those bins cancels.
    """
    biquad = biquad or Biquad()
    frequency, psd = output_psd(noise, seed=seed, biquad=biquad)
    centre = int(round(CENTRE_HZ / (frequency[1] - frequency[0])))
    bins = slice(centre - CENTRE_BINS, centre + CENTRE_BINS + 1)
    gain = np.abs(biquad.response(frequency[bins])) ** 2
    shaped = float(np.mean(psd[bins] / gain))
    return math.sqrt(shaped + continuous), shaped


def source_gains(capacitors, at=CENTRE_HZ, clock=CLOCK_HZ):
    """Input-referred gain of each sampled source at a frequency, from the ideal-OTA equations.

    Cin, Cd, C3 and CA sources enter integrator 1 beside the input. C2 and CB
    sources enter integrator 2 and pass the loop through C3, so they carry the
    second integrator's 1/|1 - z^-1|.
    """
    c = capacitors
    forward = c["cin"] / c["ca"]
    loop = c["c3"] / c["ca"]
    difference = 2 * math.sin(math.pi * at / clock)
    return {
        "cin_1": 1.0,
        "cd_1": c["cd"] / c["ca"] / forward,
        "c3_1": loop / forward,
        "ca_2": 1 / forward,
        "c2_2": loop * c["c2"] / c["cb"] / (forward * difference),
        "cb_1": loop / (forward * difference),
    }


def closed_form(noise, capacitors, at=CENTRE_HZ, clock=CLOCK_HZ):
    """Input-referred density squared at f0 of each sampled source, one-sided."""
    gains = source_gains(capacitors, at, clock)
    return {name: 2 / clock * noise[name] * gains[name] ** 2 for name in NOISE_SOURCES}

