"""Behavioural model of the modulator: the charge equations of both resonators, one term per non-ideality.

Voltages are differential, in volts. State k = n mod 4 names the switch state of sample n: k = 0 and
2 are phase p1 (Ca integrates), k = 1 and 3 are p2 (Cb integrates). At the end of sample n the
summing-node charge of the resonator is conserved:

    v[n] + K g(v[n]) = -(v[n-2] + g(v[n-2]))
                       + s Cf/Ci (v[n-1] + nf) + s Ca/Ci (xa + na - r y[n-1]) - Cs/Ci (xs + ns - r y[n-2])

with g the OTA's input for an output v (its DC transfer, gain and offset), K = (Ci + the injecting
capacitors)/Ci, s = sign(alpha), xa and xs the input as the alpha and sampling capacitors took it one
and two samples earlier, r the reference, and n* each capacitor's sampled noise. Ci's own term has a
ratio of exactly 1, because the same pair integrates in states k and k + 2, swapped between halves.
The transfer then ends short of its target by the settling fraction d of its step from v[n-1], each
resonator with its own d, and the OTA's noise and, in R1, the switches' charge error of state k are
added:

    v[n] <- v[n] + d (v[n-1] - v[n]) + no + e[k]

The quantizer is y[n] = sign(v2[n] - offset), comparator A in p1 and B in p2.
"""
import json

import numpy as np

from .estimators import ringdown, sndr
from .loop import FS, centre

REFERENCE = 0.5
BAND = 200e3
OFFSET = 50e3
RECORD = 65536
LEAD_IN = 1024
LEVEL_DBFS = -6
CODES = {"ap9": 0.9, "a0": 0.0, "am9": -0.9}


def state_groups(caps, resonator, branch=None):
    """Capacitances (F) injecting in each state k, from the groups of one resonator as drawn.

    Each group is the mean of its two halves. Ca (xca1, xca2) integrates in p1 and Cb in p2; Cf and
    Calpha of bank 1 sample in p1 and inject in p2; Cs of state j injects in state j + 2.
    """
    def pair(name, where=resonator):
        return (caps[f"{where}_{name}p"] + caps[f"{where}_{name}n"]) / 2

    branch = branch or resonator
    ca = (caps[f"{resonator}_xca1"] + caps[f"{resonator}_xca2"]) / 2
    cb = (caps[f"{resonator}_xcb1"] + caps[f"{resonator}_xcb2"]) / 2
    return {
        "integrating": [ca, cb, ca, cb],
        "feedback": [pair("xf2"), pair("xf1"), pair("xf2"), pair("xf1")],
        "alpha": [pair("xg2", branch), pair("xg1", branch), pair("xg2", branch), pair("xg1", branch)],
        "sampling": [pair("xs2", branch), pair("xs3", branch), pair("xs0", branch), pair("xs1", branch)],
    }


def transfer_table(output, inp, least_gain_db=20.0, points=1001):
    """OTA input against its output on an even grid, over the range where the gain is at least least_gain_db."""
    output, inp = np.asarray(output, float), np.asarray(inp, float)
    order = np.argsort(output)
    output, inp = output[order], inp[order]
    gain = np.gradient(output, inp)
    useful = np.abs(gain) >= 10 ** (least_gain_db / 20)
    low, high = output[useful].min(), output[useful].max()
    grid = np.linspace(low, high, points)
    return {"low": low, "high": high, "table": list(np.interp(grid, output, inp))}


class Resonator:
    def __init__(self, groups, transfer, settling, charge=(0, 0, 0, 0), dac=None):
        self.ci = groups["integrating"]
        self.cf = groups["feedback"]
        self.ca = groups["alpha"]
        self.cs = groups["sampling"]
        self.dac_ca = dac["alpha"] if dac else [0.0] * 4
        self.dac_cs = dac["sampling"] if dac else [0.0] * 4
        self.table = [float(value) for value in transfer["table"]]
        self.low, self.high = transfer["low"], transfer["high"]
        self.pitch = (self.high - self.low) / (len(self.table) - 1)
        self.settling = settling
        self.charge = list(charge)

    def input_of(self, v):
        """g(v), linear between the table's points; beyond its ends the OTA is taken as saturated."""
        position = (min(max(v, self.low), self.high) - self.low) / self.pitch
        index = min(int(position), len(self.table) - 2)
        share = position - index
        return self.table[index] + share * (self.table[index + 1] - self.table[index])

    def step(self, k, s, previous, before, xa, xs, ya, ys, noise, reference):
        """v[n] from v[n-1], v[n-2], the inputs xa and xs and the decisions ya and ys as sampled.

        reference is the level the shared input capacitors switch to by the decision (R1); R2's own
        dac capacitors switch to the reference from the common mode.
        """
        nf, na, ns, no = noise
        ci = self.ci[k]
        injected = (s * self.cf[k] * (previous + nf)
                    + s * self.ca[k] * (xa + na - reference * ya)
                    - self.cs[k] * (xs + ns - reference * ys)
                    - s * self.dac_ca[k] * REFERENCE * ya
                    + self.dac_cs[k] * REFERENCE * ys)
        connected = ci + abs(s) * (self.cf[k] + self.ca[k] + self.dac_ca[k]) + self.cs[k] + self.dac_cs[k]
        k_gain = connected / ci
        target = -(before + self.input_of(before)) + injected / ci
        v = target
        for _ in range(3):
            v = min(max(target - k_gain * self.input_of(v), self.low), self.high)
        v += self.settling * (previous - v)
        return v + no + self.charge[k]


def code_of(alpha):
    return "ap9" if alpha > 0 else "am9" if alpha < 0 else "a0"


def simulate(parameters, alpha, x, seed=1, noise=True, hold=None):
    """Decisions (+-1) and both resonators' outputs for an input record x (volts, differential).

    hold fixes every decision at that value, as the HOLD pin does, for a ring-down.
    """
    code = code_of(alpha)
    r1 = Resonator(parameters["r1"], parameters["transfer_r1"], parameters["settling"][code], parameters["charge"])
    r2 = Resonator(parameters["r2"], parameters["transfer_r2"], parameters["settling_r2"][code], dac=parameters["dac2"])
    s = float(np.sign(alpha))
    offsets = parameters["offsets"]
    sigma = parameters["noise"]
    n_samples = len(x)
    rng = np.random.default_rng(seed)
    paths = ("cf", "calpha", "cs", "ota" if alpha else "ota_zero")
    draws = {
        resonator: [rng.normal(0.0, sigma[resonator][path], n_samples + 2) if noise else np.zeros(n_samples + 2)
                    for path in paths]
        for resonator in ("r1", "r2")
    }
    v1 = np.zeros(n_samples + 2)
    v2 = np.zeros(n_samples + 2)
    y = np.full(n_samples + 2, -1.0 if hold is None else hold)
    y[:2] = 0.0
    xin = np.concatenate([[0.0, 0.0], np.asarray(x, float)])
    for n in range(2, n_samples + 2):
        k = (n - 2) % 4
        d1 = [draw[n] for draw in draws["r1"]]
        d2 = [draw[n] for draw in draws["r2"]]
        v1[n] = r1.step(k, s, v1[n - 1], v1[n - 2], xin[n - 1], xin[n - 2], y[n - 1], y[n - 2], d1, REFERENCE)
        v2[n] = r2.step(k, s, v2[n - 1], v2[n - 2], v1[n - 1], v1[n - 2], y[n - 1], y[n - 2], d2, 0.0)
        offset = offsets[0] if k % 2 == 0 else offsets[1]
        y[n] = hold if hold is not None else (1.0 if v2[n] - offset >= 0 else -1.0)
    return y[2:], v1[2:], v2[2:]


def tone(alpha, n_samples, level_dbfs=LEVEL_DBFS):
    frequency = centre(alpha) + OFFSET
    amplitude = REFERENCE * 10 ** (level_dbfs / 20)
    return frequency, amplitude * np.sin(2 * np.pi * frequency / FS * np.arange(n_samples))


def sndr_db(parameters, alpha, level_dbfs=LEVEL_DBFS, n_samples=RECORD, seed=1):
    frequency, x = tone(alpha, n_samples + LEAD_IN, level_dbfs)
    bits, _, _ = simulate(parameters, alpha, x, seed=seed)
    return sndr(bits[LEAD_IN:], frequency, centre(alpha), BAND, FS)


def ring_centre(parameters, alpha, n_samples=16):
    """Centre frequency (Hz) of R1's ring-down with the loop held open, as the transistor bench runs it."""
    _, v1, _ = simulate(parameters, alpha, np.zeros(n_samples), noise=False, hold=-1.0)
    frequency, _ = ringdown(v1, FS)
    return frequency


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1)


def load(path):
    with open(path) as handle:
        return json.load(handle)
