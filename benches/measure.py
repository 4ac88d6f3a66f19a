#!/usr/bin/env python3
"""Figures of the filter benches from their wrdata records in SIGNOFF_DIR.

The band-pass output is sampled once a clock period, just before the clock
falls, when integrator 1 holds its value. OTA2's input difference is read just
before the clock rises, at the end of integrator 2's hold phase.
"""
import argparse
import math
import os
import sys

import numpy as np

HOLD_BEFORE_EDGE = 20e-9
INPUT_SETTLE_CYCLES = 2

# free-ring recursion of the biquad from its capacitor units (cin cd c3 ca c2 cb = 8 2 9 42 7 40)
DAMPING = 2 / 42
LOOP = (9 / 42) * (7 / 40)
NOMINAL_A1 = 2 - DAMPING - LOOP
NOMINAL_A2 = -(1 - DAMPING)
TRIMMED_LIMIT_MV = 1.0
MIN_SWING = 0.3

# tone fit and ring pole search
TONE_HARMONICS = 5
LONG_WINDOW_EXTRA_PERIODS = 2
RING_SEARCH_F0 = 0.04
RING_SEARCH_Q = 0.2
RING_SEARCH_POINTS = 7
RING_SEARCH_ROUNDS = 16
FIT_RESIDUAL_LIMIT_DBC = -60


class MeasureError(Exception):
    pass


def load(path, names):
    """Columns of a wrdata file: time and one value column per name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform file {path}: {error}")
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, "
                           f"got {data.shape[1]} by {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, value, level, rising=True):
    if np.max(value) - np.min(value) < MIN_SWING:
        raise MeasureError("signal never switches")
    found = crossings(time, value, level, rising)
    if len(found) == 0:
        raise MeasureError("signal never crosses its threshold")
    return found[0]


def median_period(time, clock):
    return np.median(np.diff(crossings(time, clock, 0.5 * np.max(clock), False)))


def sample_instants(time, clock, after, count):
    """Instants just before each clock fall after a time."""
    instants = edge_instants(time, clock, rising=False)
    instants = instants[instants + HOLD_BEFORE_EDGE > after]
    if len(instants) < count:
        raise MeasureError(f"only {len(instants)} clock periods after {after * 1e6:.2f} us, need {count}")
    return instants[:count]


def edge_instants(time, clock, rising):
    """Instants just before each clock rise (integrator 2 holds) or fall (integrator 1 holds)."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    return crossings(time, clock, level, rising) - HOLD_BEFORE_EDGE


def sampled(time, value, instants):
    return np.interp(instants, time, value)


def ring_fit(sequence):
    """Poles of x[n] = a1 x[n-1] + a2 x[n-2] + c, with the record's clock as unit."""
    x = np.asarray(sequence, dtype=float)
    if len(x) < 8:
        raise MeasureError("ring record too short")
    rows = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (a1, a2, c), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    if a2 >= 0:
        raise MeasureError(f"record does not ring (a2 = {a2:.4g})")
    radius = math.sqrt(-a2)
    cosine = a1 / (2 * radius)
    if abs(cosine) >= 1:
        raise MeasureError("real poles: record does not ring")
    angle = math.acos(cosine)
    if radius >= 1:
        raise MeasureError(f"growing ring (pole radius {radius:.5f})")
    sigma = -math.log(radius)
    omega = math.hypot(sigma, angle)
    return {"omega": omega, "q": omega / (2 * sigma), "dc": c / (1 - a1 - a2)}


def settled_level(sequence, a1=NOMINAL_A1, a2=NOMINAL_A2):
    """Level that a ringing record settles to, from the recursion with known poles."""
    x = np.asarray(sequence, dtype=float)
    if len(x) < 4:
        raise MeasureError("record too short for its settled level")
    drive = x[2:] - a1 * x[1:-1] - a2 * x[:-2]
    return float(np.mean(drive)) / (1 - a1 - a2)


def ring(path, count):
    time, signals = load(path, ["out", "clk", "done"])
    done = first_crossing(time, signals["done"], 0.5 * np.max(signals["done"]))
    clock_period = median_period(time, signals["clk"])
    instants = sample_instants(time, signals["clk"], done + 2 * clock_period, count)
    fit = ring_fit(sampled(time, signals["out"], instants))
    f0 = fit["omega"] / (2 * math.pi * clock_period)
    return {"f0_khz": f0 / 1e3, "q": fit["q"], "output_offset_mv": 1e3 * fit["dc"],
            "cal_us": done * 1e6}


def nominal_ring():
    """Natural frequency (radians a clock period) and Q of the nominal poles, as ring_fit gives them."""
    radius = math.sqrt(-NOMINAL_A2)
    sigma = -math.log(radius)
    omega = math.hypot(sigma, math.acos(NOMINAL_A1 / (2 * radius)))
    return omega, omega / (2 * sigma)


def pole_pair(omega, q):
    """Radius and angle of the poles of a ring with natural frequency omega and a Q."""
    sigma = omega / (2 * q)
    return math.exp(-sigma), math.sqrt(omega ** 2 - sigma ** 2)


def tone_fit(sequence, per_period, poles=None):
    """Phasors of harmonics 1 to TONE_HARMONICS and the rms left, fitted with DC and a free ring at the poles."""
    x = np.asarray(sequence, dtype=float)
    n = np.arange(len(x))
    columns = [np.ones(len(x))]
    for order in range(1, TONE_HARMONICS + 1):
        phase = 2 * math.pi * order * n / per_period
        columns += [np.cos(phase), np.sin(phase)]
    if poles is not None:
        radius, angle = poles
        columns += [radius ** n * np.cos(angle * n), radius ** n * np.sin(angle * n)]
    basis = np.column_stack(columns)
    if len(x) < 2 * basis.shape[1]:
        raise MeasureError(f"tone window of {len(x)} samples is too short for {basis.shape[1]} fitted terms")
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    phasors = coefficients[1:2 * TONE_HARMONICS:2] - 1j * coefficients[2:2 * TONE_HARMONICS + 1:2]
    return phasors, float(np.sqrt(np.mean((x - basis @ coefficients) ** 2)))


def ring_search(sequence, per_period):
    """Poles near nominal whose ring, fitted with the tone, leaves the least residual."""
    omega, q = nominal_ring()
    bound = np.log1p([RING_SEARCH_F0, RING_SEARCH_Q])
    span = bound.copy()
    centre = np.zeros(2)
    steps = np.linspace(-1, 1, RING_SEARCH_POINTS)

    def poles(point):
        return pole_pair(omega * math.exp(point[0]), q * math.exp(point[1]))

    def left_over(point):
        return tone_fit(sequence, per_period, poles(point))[1]

    # zoom in on the best grid point; the residual is smooth and has one minimum across this range
    for _ in range(RING_SEARCH_ROUNDS):
        trials = [np.clip(centre + span * (a, b), -bound, bound) for a in steps for b in steps]
        centre = min(trials, key=left_over)
        span = span / 2
    return poles(centre)


def tone_window(time, signals, clock_period, frequency, periods):
    per_period = 1 / (frequency * clock_period)
    count = int(round(periods * per_period))
    if abs(count - periods * per_period) > 1e-3 * count:
        raise MeasureError("record is not a whole number of tone periods")
    start = time[-1] - (count + 2) * clock_period
    instants = sample_instants(time, signals["clk"], start, count)
    output = sampled(time, signals["out"], instants)
    reference = tone_fit(sampled(time, signals["in"], instants), count / periods)[0][0]
    phasors, left_over = tone_fit(output, count / periods, ring_search(output, count / periods))
    if abs(reference) == 0 or abs(phasors[0]) == 0:
        raise MeasureError("no tone in the record")

    # a window the model does not explain, such as one reaching back before the filter starts, gives no figures
    residual_dbc = 20 * math.log10(max(left_over, 1e-30) * math.sqrt(2) / abs(phasors[0]))
    if residual_dbc > FIT_RESIDUAL_LIMIT_DBC:
        raise MeasureError(f"tone fit over the last {periods} periods leaves {residual_dbc:.1f} dBc unexplained")
    return phasors, reference


def distortion_dbc(phasors):
    power = float(np.sum(np.abs(phasors[1:]) ** 2))
    return 10 * math.log10(max(power, 1e-30) / abs(phasors[0]) ** 2)


def tone(path, frequency, periods):
    time, signals = load(path, ["out", "in", "clk", "done"])
    clock_period = median_period(time, signals["clk"])
    phasors, reference = tone_window(time, signals, clock_period, frequency, periods)
    longer, _ = tone_window(time, signals, clock_period, frequency, periods + LONG_WINDOW_EXTRA_PERIODS)
    return {"gain_db": 20 * math.log10(abs(phasors[0] / reference)),
            "phase_deg": math.degrees(np.angle(phasors[0] / reference)),
            "out_vpp": 2 * float(abs(phasors[0])),
            "thd_tr_dbc": distortion_dbc(phasors),
            "thd_tr_long_dbc": distortion_dbc(longer)}


def offset(path, count, with_output=False):
    """OTA2's input-referred offset, trimmed and untrimmed, from its input difference at the end of the hold phase."""
    names = ["input", "clk", "done", "untrim"] + (["out"] if with_output else [])
    time, signals = load(path, names)
    done = first_crossing(time, signals["done"], 0.5 * np.max(signals["done"]))
    untrim = first_crossing(time, signals["untrim"], 0.5 * np.max(signals["untrim"]))
    clock_period = median_period(time, signals["clk"])
    ends = edge_instants(time, signals["clk"], rising=True)

    # trimmed: the last holds before the override, from the settling cycle after done on
    trimmed = ends[(ends > done + (INPUT_SETTLE_CYCLES - 1) * clock_period) & (ends < untrim)]
    if len(trimmed) < count:
        raise MeasureError(f"only {len(trimmed)} settled hold phases from done to the override, need {count}")
    offset_mv = 1e3 * float(np.mean(sampled(time, signals["input"], trimmed[-count:])))

    # untrimmed: the first settled holds after the override
    untrimmed = ends[ends > untrim + (INPUT_SETTLE_CYCLES - 1) * clock_period]
    if len(untrimmed) < count:
        raise MeasureError(f"only {len(untrimmed)} settled hold phases after the override, need {count}")
    untrimmed_mv = 1e3 * float(np.mean(sampled(time, signals["input"], untrimmed[:count])))

    figures = {"offset_mv": offset_mv, "offset_untrimmed_mv": untrimmed_mv}
    if with_output:
        falls = edge_instants(time, signals["clk"], rising=False)
        falls = falls[(falls > done) & (falls < untrim)]
        figures["output_offset_mv"] = 1e3 * settled_level(sampled(time, signals["out"], falls))

    # a calibration that leaves more than the limit has not finished, however early done rose
    if abs(offset_mv) <= TRIMMED_LIMIT_MV:
        figures["cal_us"] = done * 1e6
    else:
        print(f"measure: trimmed offset {offset_mv:.3f} mV, so no cal_us", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["ring", "tone", "offset"])
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, default=32e3)
    parser.add_argument("--samples", type=int, default=250)
    parser.add_argument("--tone-periods", type=int, default=2)
    parser.add_argument("--output", action="store_true", help="offset: the record holds the filter output too")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        if args.kind == "ring":
            figures = ring(path, args.samples)
        elif args.kind == "tone":
            figures = tone(path, args.frequency, args.tone_periods)
        else:
            figures = offset(path, args.samples, args.output)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
