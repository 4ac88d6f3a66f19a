"""Difference equations of the band-pass biquad, one sample a clock period.

Voltages are differential. Each integrator conserves the charge on its virtual
ground while its top plates are switched onto it. Integrator 2 integrates in
phi1, with V1 held. Integrator 1 integrates in phi2, with the input, V1 (on Cd)
and the new V2 (on C3) sampled in the phi1 before it, so the damping acts one
period late.

    phi1:  CB (x2' - V2') + (Cp2 + C2) x2' + C2 V1              = CB (x2 - V2) + Cp2 x2 + C2 n_c2
    phi2:  CA (x1' - V1') + (Cp1 + Cin + Cd + C3) x1'
                        = CA (x1 - V1) + Cp1 x1 - Cin (vin + n_cin) + Cd (V1 - n_cd) + C3 (V2' - n_c3)

x1 and x2 are the virtual-ground voltages that the OTAs need for their
outputs, x = -e(V) with e the OTA's static input-output transfer. With e = 0
the equations reduce to

    V2[n] = V2[n-1] + (C2/CB) V1[n-1]
    V1[n] = (1 - Cd/CA) V1[n-1] - (C3/CA) V2[n] + (Cin/CA) vin[n]

with vin[n] sampled in the phi1 of period n.

Noise sources are white and discrete: the mean-square voltage held on a
capacitor at the end of a phase, one independent draw a period.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from capunits import ARRAYS  # noqa: E402

UNITS = {cap: units for groups in ARRAYS.values() for cap, units in groups}
UNIT_FARADS = 250e-15
CLOCK_HZ = 1.024e6

# name: capacitor, phase at whose end it is held
NOISE_SOURCES = {
    "cin_1": ("cin", 1),
    "cd_1": ("cd", 1),
    "c3_1": ("c3", 1),
    "ca_2": ("ca", 2),
    "c2_2": ("c2", 2),
    "cb_1": ("cb", 1),
}

NEWTON_STEPS = 6


class Transfer:
    """Static OTA transfer: input difference e that holds an output difference v."""

    def __init__(self, outputs=None, inputs=None):
        if outputs is None:
            self.outputs = self.inputs = None
            return
        order = np.argsort(outputs)
        self.outputs = np.asarray(outputs, dtype=float)[order]
        self.inputs = np.asarray(inputs, dtype=float)[order]
        self.inputs = self.inputs - np.interp(0.0, self.outputs, self.inputs)
        if np.any(np.diff(self.inputs) <= 0):
            raise ValueError("OTA transfer is not monotonic over its table")

    def __call__(self, v):
        if self.outputs is None:
            return 0.0
        if not self.outputs[0] <= v <= self.outputs[-1]:
            raise ValueError(f"output {v:.3f} V outside the OTA's transfer table "
                             f"({self.outputs[0]:.3f} to {self.outputs[-1]:.3f} V)")
        return float(np.interp(v, self.outputs, self.inputs))

    def slope(self, v):
        """de/dv, for Newton steps."""
        if self.outputs is None:
            return 0.0
        index = int(np.clip(np.searchsorted(self.outputs, v), 1, len(self.outputs) - 1))
        return float((self.inputs[index] - self.inputs[index - 1])
                     / (self.outputs[index] - self.outputs[index - 1]))

    def gain(self):
        """Differential gain at zero output."""
        if self.outputs is None:
            return math.inf
        return 1 / self.slope(0.0)


def settle(charge, feedback, loading, transfer, guess):
    """Output V and virtual ground x with feedback (x - V) + loading x = charge and x = -e(V).

    Beyond the ends of its table the OTA saturates: V stays at the end and x takes up the rest of the charge.
    """
    def residual(v):
        x = -transfer(v)
        return feedback * (x - v) + loading * x - charge

    if transfer.outputs is not None:
        for end in (transfer.outputs[0], transfer.outputs[-1]):
            if (end < 0 and residual(end) < 0) or (end > 0 and residual(end) > 0):
                return end, (charge + feedback * end) / (feedback + loading)
        guess = min(max(guess, transfer.outputs[0]), transfer.outputs[-1])
    v = guess
    for _ in range(NEWTON_STEPS):
        derivative = -(feedback + loading) * transfer.slope(v) - feedback
        v -= residual(v) / derivative
        if transfer.outputs is not None:
            v = min(max(v, transfer.outputs[0]), transfer.outputs[-1])
    return v, -transfer(v)


class Biquad:
    def __init__(self, ota1=None, ota2=None, parasitic1=0.0, parasitic2=0.0, units=UNITS):
        self.c = {name: count * UNIT_FARADS for name, count in units.items()}
        self.ota1 = ota1 or Transfer()
        self.ota2 = ota2 or Transfer()
        self.parasitic1 = parasitic1
        self.parasitic2 = parasitic2

    def run(self, vin, noise=None, seed=1, v1=0.0, v2=0.0):
        """V1 held in phi1 and V2 held in phi2 of each period, for the input sampled in each phi1."""
        c = self.c
        vin = np.asarray(vin, dtype=float)
        count = len(vin)
        draws = {name: np.zeros(count) for name in NOISE_SOURCES}
        if noise:
            generator = np.random.default_rng(seed)
            for name in NOISE_SOURCES:
                if noise.get(name, 0.0) < 0:
                    raise ValueError(f"negative mean-square noise for {name}")
                draws[name] = generator.normal(0.0, math.sqrt(noise.get(name, 0.0)), count)

        loading1 = self.parasitic1 + c["cin"] + c["cd"] + c["c3"]
        loading2 = self.parasitic2 + c["c2"]
        x1, x2 = -self.ota1(v1), -self.ota2(v2)
        out1, out2 = np.empty(count), np.empty(count)
        for n in range(count):
            # phi1: integrator 2 takes V1 through C2
            charge = c["cb"] * (x2 - v2) + self.parasitic2 * x2 + c["c2"] * draws["c2_2"][n] - c["c2"] * v1
            v2, x2 = settle(charge, c["cb"], loading2, self.ota2, v2)
            v2 += draws["cb_1"][n]

            # phi2: integrator 1 takes the input, its own output and V2
            charge = (c["ca"] * (x1 - v1) + self.parasitic1 * x1
                      - c["cin"] * (vin[n] + draws["cin_1"][n])
                      + c["cd"] * (v1 - draws["cd_1"][n])
                      + c["c3"] * (v2 - draws["c3_1"][n]))
            v1, x1 = settle(charge, c["ca"], loading1, self.ota1, v1)
            v1 += draws["ca_2"][n]
            out1[n], out2[n] = v1, v2
        return out1, out2

    def poles(self):
        """Poles of the ideal-OTA recursion, z^2 - (2 - d - k1 k2) z + (1 - d) = 0."""
        c = self.c
        damping = c["cd"] / c["ca"]
        loop = c["c3"] / c["ca"] * c["c2"] / c["cb"]
        return np.roots([1, -(2 - damping - loop), 1 - damping])

    def response(self, frequency, clock=CLOCK_HZ):
        """V1 over vin of the ideal-OTA recursion at a frequency."""
        c = self.c
        z = np.exp(2j * np.pi * np.asarray(frequency) / clock)
        damping = c["cd"] / c["ca"]
        loop = c["c3"] / c["ca"] * c["c2"] / c["cb"]
        numerator = c["cin"] / c["ca"] * (1 - z ** -1)
        return numerator / ((1 - (1 - damping) * z ** -1) * (1 - z ** -1) + loop * z ** -1)


def natural(omega_q):
    omega, q = omega_q
    return omega * CLOCK_HZ / (2 * math.pi), q


def ring_poles(sequence):
    """Natural frequency (radians a period) and Q from x[n] = a1 x[n-1] + a2 x[n-2] + c.

    Real poles give a Q below 0.5, so a record that no longer rings still has one.
    """
    x = np.asarray(sequence, dtype=float)
    rows = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (a1, a2, _), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    poles = np.roots([1, -a1, -a2])
    if np.any(np.abs(poles) >= 1) or np.any((np.abs(poles.imag) < 1e-12) & (poles.real <= 0)):
        raise ValueError(f"poles {poles} of the record are not those of a decaying low-frequency ring")
    s = np.log(poles.astype(complex))
    omega = math.sqrt(abs((s[0] * s[1]).real))
    return omega, omega / float(-(s[0] + s[1]).real)
