import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402
from biquad import CLOCK_HZ, NOISE_SOURCES, Biquad  # noqa: E402

# unequal sources, so that a swapped gain shows
SOURCES = {"cin_1": 4e-9, "cd_1": 4e-8, "c3_1": 2e-8, "ca_2": 2.5e-9, "c2_2": 5e-9, "cb_1": 1.5e-9}


def write_spectrum(path, frequency, density):
    path.write_text(" frequency onoise_spectrum\n"
                    + "".join(f" {f:.10e} {d:.10e}\n" for f, d in zip(frequency, density)))


def single_pole(frequency, floor, pole):
    return floor / np.sqrt(1 + (frequency / pole) ** 2)


def test_band_integral_of_a_single_pole_is_its_kt_over_c():
    frequency = np.logspace(3, 11, 321)
    floor, pole = 1e-8, 100e6
    total, low, high = noise.sampled(frequency, single_pole(frequency, floor, pole))
    exact = floor ** 2 * pole * (math.atan(noise.BAND_HIGH_HZ / pole) - math.atan(noise.BAND_LOW_HZ / pole))
    assert total == pytest.approx(exact, rel=2e-3)
    assert 0 < low < 0.2 and 0 < high < 1


def test_band_outside_the_simulated_range_fails():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(ValueError, match="outside"):
        noise.sampled(frequency, single_pole(frequency, 1e-8, 1e8))


def test_flicker_fit_finds_the_planted_corner():
    frequency = np.logspace(3, 6, 121)
    white, corner = 1e-16, 20e3
    density = np.sqrt(white * (1 + corner / frequency))
    excess, floor, error = noise.flicker(frequency, density)
    assert excess == pytest.approx(white * corner / noise.CENTRE_HZ, rel=1e-3)
    assert floor == pytest.approx(white, rel=1e-3)
    assert error < 1e-3


def test_reader_rejects_garbled_and_short_files(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e3 nan-ish\n")
    with pytest.raises(ValueError, match="garbled.txt"):
        noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    write_spectrum(short, [1e3, 1e4], [1e-8, 1e-8])
    with pytest.raises(ValueError, match="short.txt"):
        noise.read_spectrum(short)
    negative = tmp_path / "negative.txt"
    write_spectrum(negative, np.logspace(3, 6, 20), np.full(20, -1e-8))
    with pytest.raises(ValueError, match="negative.txt"):
        noise.read_spectrum(negative)


def test_missing_source_fails():
    partial = dict(SOURCES)
    del partial["cb_1"]
    with pytest.raises(KeyError, match="cb_1"):
        noise.output_psd(partial)


def test_closed_form_matches_a_long_record():
    biquad = Biquad()
    closed = noise.closed_form(SOURCES, biquad.c)
    frequency, psd = noise.output_psd(SOURCES, seed=3, count=1 << 17, biquad=biquad)
    centre = int(round(noise.CENTRE_HZ / (frequency[1] - frequency[0])))
    record = np.mean(psd[centre - 2:centre + 3] / np.abs(biquad.response(frequency[centre - 2:centre + 3])) ** 2)
    assert record == pytest.approx(sum(closed.values()), rel=0.08)


def test_each_source_gain_against_its_own_record():
    # one source at a time, so a gain given to the wrong source fails
    biquad = Biquad()
    for name in NOISE_SOURCES:
        alone = {key: (SOURCES[key] if key == name else 0.0) for key in NOISE_SOURCES}
        frequency, psd = noise.output_psd(alone, seed=4, count=1 << 16, biquad=biquad)
        centre = int(round(noise.CENTRE_HZ / (frequency[1] - frequency[0])))
        bins = slice(centre - 2, centre + 3)
        record = np.mean(psd[bins] / np.abs(biquad.response(frequency[bins])) ** 2)
        assert record == pytest.approx(noise.closed_form(alone, biquad.c)[name], rel=0.15), name


def test_input_referred_adds_the_continuous_term():
    without, shaped = noise.input_referred(SOURCES)
    with_term, _ = noise.input_referred(SOURCES, continuous=1e-14)
    assert without == pytest.approx(math.sqrt(shaped))
    assert with_term == pytest.approx(math.sqrt(shaped + 1e-14))


def test_flicker_gains_of_the_drawn_capacitors():
    first, second = noise.flicker_gains(Biquad().c)
    assert first == pytest.approx((8 + 2 + 9) / 8)
    assert second == pytest.approx(9 * 7 / (8 * 40) / (2 * math.sin(math.pi * 32e3 / CLOCK_HZ)))
