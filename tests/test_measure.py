import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CLOCK = 1 / 1.024e6


def resonator(f0, q, count, dc=0.0, amplitude=0.1):
    omega = 2 * math.pi * f0 * CLOCK
    sigma = omega / (2 * q)
    angle = math.sqrt(omega ** 2 - sigma ** 2)
    n = np.arange(count)
    return dc + amplitude * np.exp(-sigma * n) * np.cos(angle * n + 0.3)


def write_record(path, columns, clock_cycles, step=CLOCK / 40):
    time = np.arange(0, clock_cycles * CLOCK, step)
    data = []
    for column in columns:
        data += [time, column(time)]
    np.savetxt(path, np.column_stack(data))
    return time


def clock_wave(time):
    return np.where((time % CLOCK) < CLOCK / 2, 1.2, 0.0)


def held(sequence, start):
    def wave(time):
        index = np.clip(np.floor((time - start) / CLOCK).astype(int), 0, len(sequence) - 1)
        return np.where(time < start, 0.0, np.asarray(sequence)[index])
    return wave


def test_ring_fit_known_poles():
    fit = measure.ring_fit(resonator(32e3, 4.0, 250, dc=2e-3))
    assert fit["omega"] / (2 * math.pi * CLOCK) == pytest.approx(32e3, rel=1e-6)
    assert fit["q"] == pytest.approx(4.0, rel=1e-6)
    assert fit["dc"] == pytest.approx(2e-3, abs=1e-9)


def test_ring_fit_tells_factor_of_two_and_sign():
    assert measure.ring_fit(resonator(64e3, 4.0, 250))["omega"] / (2 * math.pi * CLOCK) == pytest.approx(64e3, rel=1e-6)
    assert measure.ring_fit(resonator(32e3, 8.0, 250))["q"] == pytest.approx(8.0, rel=1e-6)
    assert measure.ring_fit(resonator(32e3, 4.0, 250, dc=-3e-3))["dc"] == pytest.approx(-3e-3, abs=1e-9)


def test_settled_level_of_nominal_ring():
    n = np.arange(24)
    radius = math.sqrt(-measure.NOMINAL_A2)
    angle = math.acos(measure.NOMINAL_A1 / (2 * radius))
    record = 0.7e-3 + 0.9e-3 * radius ** n * np.cos(angle * n + 1.0)
    assert measure.settled_level(record) == pytest.approx(0.7e-3, abs=1e-9)
    assert measure.settled_level(-record) == pytest.approx(-0.7e-3, abs=1e-9)


def test_settled_level_with_poles_two_percent_off():
    sequence = resonator(32e3 * 1.02, 4.0, 24, dc=0.5e-3, amplitude=0.5e-3)
    assert measure.settled_level(sequence) == pytest.approx(0.5e-3, abs=0.03e-3)


def test_ring_fit_refuses_growth():
    growing = resonator(32e3, 4.0, 250)[::-1]
    with pytest.raises(measure.MeasureError):
        measure.ring_fit(growing)


def test_ring_from_waveform(tmp_path):
    start = 30 * CLOCK
    sequence = resonator(32e3, 4.0, 300, dc=1e-3)
    path = tmp_path / "ring.txt"
    write_record(path, [held(sequence, start), clock_wave, lambda t: np.where(t > 28.3 * CLOCK, 1.2, 0.0)], 340)
    figures = measure.ring(str(path), 250)
    assert figures["f0_khz"] == pytest.approx(32.0, rel=1e-3)
    assert figures["q"] == pytest.approx(4.0, rel=1e-2)
    assert figures["output_offset_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["cal_us"] == pytest.approx(28.3 * CLOCK * 1e6, rel=1e-3)


def test_tone_gain_and_distortion(tmp_path):
    n = np.arange(200)
    phase = 2 * math.pi * n / 32
    output = 0.3 * np.sin(phase) + 0.003 * np.sin(3 * phase)
    tone_in = 0.075 * np.sin(phase - 0.5)
    path = tmp_path / "tone.txt"
    write_record(path, [held(output, 0.0), held(tone_in, 0.0), clock_wave, lambda t: 0 * t], 200)
    figures = measure.tone(str(path), 32e3, 2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["thd_tr_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_tone_with_swapped_input_and_output(tmp_path):
    n = np.arange(200)
    phase = 2 * math.pi * n / 32
    path = tmp_path / "tone.txt"
    write_record(path, [held(0.075 * np.sin(phase), 0.0), held(0.3 * np.sin(phase), 0.0), clock_wave,
                        lambda t: 0 * t], 200)
    assert measure.tone(str(path), 32e3, 2)["gain_db"] == pytest.approx(-20 * math.log10(4), abs=0.01)


def ringing_tone(cycles=160, scale=1.0, start=0):
    """Tone of 0.6 Vpp with a -70 dBc 2nd and -80 dBc 3rd on a ring at f0 1 % high and Q 5 % low of nominal."""
    n = np.arange(cycles)
    phase = 2 * math.pi * n / 32
    omega, q = measure.nominal_ring()
    ring = resonator(1.01 * omega / (2 * math.pi * CLOCK), 0.95 * q, cycles, amplitude=0.2)
    harmonics = 10 ** (-70 / 20) * np.sin(2 * phase + 1.1) + 10 ** (-80 / 20) * np.sin(3 * phase - 0.7)
    output = 0.3 * (np.sin(phase + 0.4) + harmonics) + ring + np.random.default_rng(7).normal(0, 3e-6, cycles)
    return np.where(n < start, 0.0, scale * output)


def write_tone(path, output, input_sign=1.0):
    tone_in = input_sign * 0.075 * np.sin(2 * math.pi * np.arange(len(output)) / 32)
    write_record(path, [held(output, 0.0), held(tone_in, 0.0), clock_wave, lambda t: 0 * t], len(output))


def window_only_thd(window, periods):
    spectrum = np.abs(np.fft.rfft(window))
    return 10 * math.log10(np.sum(spectrum[[2 * periods, 3 * periods, 4 * periods, 5 * periods]] ** 2)
                           / spectrum[periods] ** 2)


TRUE_THD_DBC = 10 * math.log10(1e-7 + 1e-8)


def test_tone_with_ring_reads_true_figures_over_both_windows(tmp_path, monkeypatch, capsys):
    output = ringing_tone()
    write_tone(tmp_path / "tone.txt", output)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tone", "tone.txt", "--tone-periods", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["phase_deg"] == pytest.approx(math.degrees(0.4), abs=0.1)
    assert figures["out_vpp"] == pytest.approx(0.6, rel=1e-3)
    assert figures["thd_tr_dbc"] == pytest.approx(TRUE_THD_DBC, abs=0.3)
    assert figures["thd_tr_long_dbc"] == pytest.approx(TRUE_THD_DBC, abs=0.3)
    assert figures["thd_tr_long_dbc"] == pytest.approx(figures["thd_tr_dbc"], abs=0.3)

    # the window-only reading of the same two periods takes the ring for distortion
    assert window_only_thd(output[-66:-2], 2) > TRUE_THD_DBC + 10


def test_tone_fit_reads_each_harmonic():
    window = ringing_tone()[-66:-2]
    phasors, _ = measure.tone_fit(window, 32, measure.ring_search(window, 32))
    harmonics_dbc = 20 * np.log10(np.abs(phasors[1:]) / np.abs(phasors[0]))
    assert harmonics_dbc[0] == pytest.approx(-70, abs=0.3)
    assert harmonics_dbc[1] == pytest.approx(-80, abs=0.5)
    assert np.all(harmonics_dbc[2:] < -100)


def test_ring_search_needed_off_nominal():
    window = ringing_tone()[-130:-2]
    omega, q = measure.nominal_ring()
    nominal, nominal_left = measure.tone_fit(window, 32, measure.pole_pair(omega, q))
    assert 20 * math.log10(nominal_left * math.sqrt(2) / abs(nominal[0])) > measure.FIT_RESIDUAL_LIMIT_DBC
    assert abs(20 * math.log10(abs(nominal[1] / nominal[0])) + 70) > 2

    poles = measure.ring_search(window, 32)
    searched, searched_left = measure.tone_fit(window, 32, poles)
    assert poles == pytest.approx(measure.pole_pair(1.01 * omega, 0.95 * q), rel=1e-4)
    assert 20 * math.log10(searched_left * math.sqrt(2) / abs(searched[0])) < -90
    assert 20 * math.log10(abs(searched[1] / searched[0])) == pytest.approx(-70, abs=0.3)


def test_tone_gain_doubled(tmp_path):
    write_tone(tmp_path / "tone.txt", ringing_tone(scale=2.0))
    figures = measure.tone(str(tmp_path / "tone.txt"), 32e3, 2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(8), abs=0.01)
    assert figures["thd_tr_dbc"] == pytest.approx(TRUE_THD_DBC, abs=0.3)


def test_tone_input_sign_swapped(tmp_path):
    write_tone(tmp_path / "tone.txt", ringing_tone(), input_sign=-1.0)
    figures = measure.tone(str(tmp_path / "tone.txt"), 32e3, 2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["phase_deg"] == pytest.approx(math.degrees(0.4) - 180, abs=0.1)


def test_tone_window_before_filter_start_fails(tmp_path):
    write_tone(tmp_path / "tone.txt", ringing_tone(start=40))
    with pytest.raises(measure.MeasureError, match="unexplained"):
        measure.tone(str(tmp_path / "tone.txt"), 32e3, 2)


def test_tone_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.tone(str(tmp_path / "absent.txt"), 32e3, 2)


def test_tone_garbled_file_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_tone(path, ringing_tone())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.tone(str(path), 32e3, 2)


UNSETTLED = 0.02


def offset_record(path, trimmed, untrimmed, done=9.0005, untrim=13.25, cycles=18.5, output=None):
    """OTA2's input difference: the given levels at the end of each hold phase (just before a
    clock rise), 7 mV more just before each fall, and an unsettled level in the first hold after
    done and after the override."""
    def settled(t):
        level = np.where(t > untrim * CLOCK, untrimmed, np.where(t > done * CLOCK, trimmed, UNSETTLED))
        first = ((t > done * CLOCK) & (t < (np.floor(done) + 1) * CLOCK)) | \
                ((t > untrim * CLOCK) & (t < (np.floor(untrim) + 1) * CLOCK))
        return np.where(first, UNSETTLED, level)

    def difference(t):
        phase = (t % CLOCK) / CLOCK
        return settled(t) + np.where(phase < 0.5, 7e-3, 0.0)

    columns = [difference, clock_wave,
               lambda t: np.where(t > done * CLOCK, 1.2, 0.0),
               lambda t: np.where(t > untrim * CLOCK, 1.2, 0.0)]
    if output is not None:
        columns.append(output)
    write_record(path, columns, cycles)


def test_offset_read_at_the_inputs_not_the_output(tmp_path):
    path = tmp_path / "offset.txt"
    offset_record(path, -0.4e-3, 4.7e-3, output=lambda t: 0 * t + 0.9e-3)
    figures = measure.offset(str(path), 3, with_output=True)
    assert figures["offset_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert figures["offset_untrimmed_mv"] == pytest.approx(4.7, abs=1e-6)
    assert figures["output_offset_mv"] == pytest.approx(0.9, abs=1e-6)
    assert figures["cal_us"] == pytest.approx(9.0005 * CLOCK * 1e6, abs=0.02)


def test_offset_windows_not_swapped(tmp_path):
    for trimmed, untrimmed in ((0.3e-3, -6.1e-3), (-6.1e-3, 0.3e-3)):
        path = tmp_path / "offset.txt"
        offset_record(path, trimmed, untrimmed)
        figures = measure.offset(str(path), 3)
        assert figures["offset_mv"] == pytest.approx(1e3 * trimmed, abs=1e-6)
        assert figures["offset_untrimmed_mv"] == pytest.approx(1e3 * untrimmed, abs=1e-6)


def test_offset_read_before_the_rising_edge(tmp_path):
    # before each fall the record holds 7 mV more, so a reading at the falling edge is off by 7 mV
    path = tmp_path / "offset.txt"
    offset_record(path, 0.25e-3, -2.0e-3)
    figures = measure.offset(str(path), 3)
    assert figures["offset_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["offset_untrimmed_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_offset_skips_the_first_hold(tmp_path):
    # with the first hold after done read, the mean would carry the 20 mV unsettled level
    path = tmp_path / "offset.txt"
    offset_record(path, 0.1e-3, 0.2e-3)
    figures = measure.offset(str(path), 3)
    assert abs(figures["offset_mv"] - 0.1) < 1e-6
    assert abs(figures["offset_untrimmed_mv"] - 0.2) < 1e-6


def test_offset_output_level_from_a_ring(tmp_path):
    path = tmp_path / "offset.txt"
    n = np.arange(24)
    radius = math.sqrt(-measure.NOMINAL_A2)
    angle = math.acos(measure.NOMINAL_A1 / (2 * radius))
    ring = 1.5e-3 + 4e-3 * radius ** n * np.cos(angle * n + 0.4)
    offset_record(path, 0.1e-3, 3e-3, output=held(ring, 9 * CLOCK))
    figures = measure.offset(str(path), 3, with_output=True)
    assert figures["output_offset_mv"] == pytest.approx(1.5, abs=1e-6)


def test_offset_over_limit_withholds_cal_time(tmp_path):
    path = tmp_path / "offset.txt"
    offset_record(path, 1.6e-3, 1.6e-3)
    figures = measure.offset(str(path), 3)
    assert figures["offset_mv"] == pytest.approx(1.6, abs=1e-6)
    assert "cal_us" not in figures


def test_offset_override_too_early_fails(tmp_path):
    path = tmp_path / "offset.txt"
    offset_record(path, 0.1e-3, 3e-3, untrim=12.25)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 3)


def test_offset_record_too_short_fails(tmp_path):
    path = tmp_path / "offset.txt"
    offset_record(path, 0.1e-3, 3e-3, cycles=16.5)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 3)


def test_offset_no_override_fails(tmp_path):
    path = tmp_path / "offset.txt"
    offset_record(path, 0.1e-3, 3e-3, untrim=1000)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 3)


def test_offset_input_column_missing_fails(tmp_path):
    path = tmp_path / "offset.txt"
    write_record(path, [clock_wave, lambda t: np.where(t > 9 * CLOCK, 1.2, 0.0),
                        lambda t: np.where(t > 13.25 * CLOCK, 1.2, 0.0)], 18.5)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 3)
    offset_record(path, 0.1e-3, 3e-3)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 3, with_output=True)


def test_offset_input_column_garbled_fails(tmp_path):
    for index, text in ((200, "1.2.3e-3"), (401, "nan")):
        path = tmp_path / "offset.txt"
        offset_record(path, 0.1e-3, 3e-3)
        lines = path.read_text().splitlines()
        fields = lines[index].split()
        fields[1] = text
        lines[index] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(measure.MeasureError):
            measure.offset(str(path), 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ring(str(tmp_path / "absent.txt"), 250)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n1 oops 3\n")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 12)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "short.txt"
    write_record(path, [clock_wave, clock_wave], 20)
    with pytest.raises(measure.MeasureError):
        measure.ring(str(path), 10)


def test_no_done_fails(tmp_path):
    path = tmp_path / "nodone.txt"
    write_record(path, [lambda t: 0 * t, clock_wave, lambda t: 0 * t + 0.0, lambda t: 0 * t], 40)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(path), 8)


def test_done_stuck_near_zero_fails(tmp_path):
    path = tmp_path / "stuck.txt"
    write_record(path, [lambda t: 0 * t, clock_wave, lambda t: 1e-6 * np.sin(t * 1e7)], 40)
    with pytest.raises(measure.MeasureError):
        measure.ring(str(path), 8)


def test_command_exits_nonzero_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ring", "absent.txt"]) == 1
