import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import biquad  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402


def closed_form(filter_model):
    pole = filter_model.poles()[0]
    s = np.log(pole) * biquad.CLOCK_HZ
    return abs(s) / (2 * math.pi), abs(s) / (2 * -s.real)


def test_units_come_from_the_array_generator():
    assert biquad.UNITS == {"cin": 8, "cd": 2, "c3": 9, "ca": 42, "c2": 7, "cb": 40}


def test_ideal_ring_matches_the_poles():
    filter_model = biquad.Biquad()
    f0, q = model_bench.model_ring(filter_model)
    expected_f0, expected_q = closed_form(filter_model)
    assert f0 == pytest.approx(expected_f0, rel=1e-9)
    assert q == pytest.approx(expected_q, rel=1e-9)
    assert f0 == pytest.approx(31997, abs=1)
    assert q == pytest.approx(4.024, abs=1e-3)


def test_peak_gain_and_sign():
    filter_model = biquad.Biquad()
    assert 20 * math.log10(abs(filter_model.response(32e3))) == pytest.approx(12.08, abs=0.01)

    # a positive input step moves V1 up first, and V2 follows it
    v1, v2 = filter_model.run(np.full(4, 0.01))
    assert v1[0] == pytest.approx(0.01 * 8 / 42)
    assert v2[1] == pytest.approx(v1[0] * 7 / 40)


def test_tone_follows_the_response():
    filter_model = biquad.Biquad()
    harmonics = model_bench.tone(filter_model, 0.05)
    assert harmonics[0] == pytest.approx(0.05 * abs(filter_model.response(32e3)), rel=1e-6)
    assert np.all(harmonics[1:] < 1e-12)


def test_finite_gain_lowers_q_as_the_charge_equations_give():
    # a linear ota of gain a leaves x = -v/a on each virtual ground
    gain = 1000
    outputs = np.linspace(-0.5, 0.5, 11)
    linear = biquad.Transfer(outputs, outputs / gain)
    assert linear.gain() == pytest.approx(gain)
    filter_model = biquad.Biquad(linear, linear)
    v1, _ = filter_model.run(np.full(3, 0.01))
    loading = sum(filter_model.c[name] for name in ("cin", "cd", "c3"))
    ca = filter_model.c["ca"]
    first = 0.01 * filter_model.c["cin"] / (ca + (ca + loading) / gain)
    assert v1[0] == pytest.approx(first, rel=1e-9)
    _, q_ideal = model_bench.model_ring(biquad.Biquad())
    _, q = model_bench.model_ring(filter_model)
    assert 0.9 * q_ideal < q < q_ideal


class Stub:
    """Returns a fundamental and a third harmonic of known size for any tone."""

    def __init__(self, third):
        self.third = third

    def response(self, frequency):
        return 4.0

    def run(self, vin):
        n = np.arange(len(vin))
        amplitude = 4 * np.max(np.abs(vin))
        phase = 2 * math.pi * n / model_bench.PER_PERIOD
        return amplitude * (np.sin(phase) + self.third * np.sin(3 * phase)), None


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.001, -60.0), (0.02, -33.98)])
def test_distortion_reads_a_known_harmonic(third, expected):
    thd, fundamental = model_bench.distortion(Stub(third))
    assert thd == pytest.approx(expected, abs=0.01)
    assert fundamental == pytest.approx(model_bench.OUTPUT_PEAK, rel=1e-9)


def test_ring_poles_of_a_known_ring():
    omega, q = 2 * math.pi * 32e3 / biquad.CLOCK_HZ, 4.0
    sigma = omega / (2 * q)
    n = np.arange(200)
    ring = 0.02 + np.exp(-sigma * n) * np.cos(math.sqrt(omega ** 2 - sigma ** 2) * n + 0.3)
    f0, found_q = biquad.natural(biquad.ring_poles(ring))
    assert f0 == pytest.approx(32e3, rel=1e-9)
    assert found_q == pytest.approx(4.0, rel=1e-9)


def test_transfer_refuses_a_fold_and_a_range():
    with pytest.raises(ValueError):
        biquad.Transfer([-0.2, 0.0, 0.1, 0.2], [-2e-5, 0.0, 3e-5, 2e-5])
    transfer = biquad.Transfer([-0.2, 0.2], [-2e-5, 2e-5])
    with pytest.raises(ValueError):
        transfer(0.3)


def test_missing_and_garbled_transfer_records(tmp_path):
    record = tmp_path / "transfer.txt"
    with pytest.raises(spice.SpiceError, match="transfer.txt"):
        model_bench.read_transfers(record)
    record.write_text("0 0.1 0 1e-5\n" * 30)
    with pytest.raises(spice.SpiceError, match="8 finite columns"):
        model_bench.read_transfers(record)


def test_a_saturated_end_reads_and_an_unsettled_first_point_fails(tmp_path):
    target = np.linspace(-0.45, 0.45, 31)
    inputs = 1e-4 * target
    # ota1 saturates above 0.27 V of output, its virtual ground taking the rest
    output = np.where(target > 0.27, 0.27 + 0.01 * (target - 0.27), target)
    inputs[target > 0.27] += 1e-2 * (target[target > 0.27] - 0.27)
    rows = np.column_stack([target, output, target, inputs, target, target, target, 1e-4 * target])
    record = tmp_path / "transfer.txt"
    np.savetxt(record, rows)
    ota1, _ = model_bench.read_transfers(record)
    assert ota1(0.27) == pytest.approx(2.7e-5, rel=1e-3)
    # the first point left where a transient fallback put it, outputs near zero
    rows[0, 1] = rows[0, 5] = 1e-10
    np.savetxt(record, rows)
    with pytest.raises(ValueError, match="not monotonic"):
        model_bench.read_transfers(record)


def test_seed_point_is_the_sweep_start():
    assert model_bench.sweep_start(spice.ROOT / "model" / "ota_transfer.sp") == -0.45


def test_noise_draws_are_fixed_by_the_seed():
    filter_model = biquad.Biquad()
    noise = {name: 1e-9 for name in biquad.NOISE_SOURCES}
    first, _ = filter_model.run(np.zeros(64), noise, seed=3)
    again, _ = filter_model.run(np.zeros(64), noise, seed=3)
    other, _ = filter_model.run(np.zeros(64), noise, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_transfer_seeds_walk_to_the_corner_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -40\n.param vdd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    temperatures = []

    def run(deck, folder, name, header=None, extra=(), control=None):
        if name.startswith("transfer_seed"):
            temperatures.append(spice.header_temperature(header))
            assert bool(extra) == (len(temperatures) > 1)
            (folder / f"{name}.txt").write_text("out1p = 0.3\nout1n = 0.75\n")
        return ""

    monkeypatch.setattr(model_bench.spice, "run", run)
    monkeypatch.setattr(model_bench, "read_transfers", lambda path: path)
    model_bench.transfers(tmp_path)
    assert temperatures == pytest.approx([27, 4.667, -17.667, -40], abs=1e-3)


def test_a_header_without_one_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(spice.SpiceError, match="0 .temp lines"):
        spice.header_at(tmp_path, header, 27)
