"""Behavioural loop of the modulator: two tunable resonators and a 1-bit quantizer."""
import numpy as np

FS = 40e6
CODES = {"ap9": 0.9, "a0": 0.0, "am9": -0.9}


def centre(alpha, fs=FS):
    return fs * np.arccos(alpha) / (2 * np.pi)


def run(x, alpha, b1=0.25, a1=0.25, c1=0.5, a2=0.25, full_scale=1.0):
    """x in units of full scale; returns bits (+-1) and both resonator states.

    v[n] = 2 alpha v[n-1] - v[n-2] + alpha u[n-1] - u[n-2], y[n] = sign(v2[n]).
    """
    n_samples = len(x)
    v1 = np.zeros(n_samples + 2)
    v2 = np.zeros(n_samples + 2)
    u1 = np.zeros(n_samples + 2)
    u2 = np.zeros(n_samples + 2)
    y = np.zeros(n_samples + 2)
    for n in range(2, n_samples + 2):
        v1[n] = 2 * alpha * v1[n - 1] - v1[n - 2] + alpha * u1[n - 1] - u1[n - 2]
        v2[n] = 2 * alpha * v2[n - 1] - v2[n - 2] + alpha * u2[n - 1] - u2[n - 2]
        y[n] = 1.0 if v2[n] >= 0 else -1.0
        u1[n] = b1 * x[n - 2] - a1 * y[n]
        u2[n] = c1 * v1[n] - a2 * y[n]
    return y[2:], v1[2:] * full_scale, v2[2:] * full_scale
