"""Estimators for the modulator's benches and model: tone level, ring-down and SNDR."""
import numpy as np


class EstimatorError(ValueError):
    pass


def _samples(values, least, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise EstimatorError(f"{name}: expected a one-dimensional record")
    if len(values) < least:
        raise EstimatorError(f"{name}: {len(values)} samples, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise EstimatorError(f"{name}: record holds a value that is not a finite number")
    return values


def bitstream(bits):
    """Decisions as +-1; anything but 0/1 or -1/+1 is refused."""
    bits = _samples(bits, 1, "bitstream")
    levels = set(np.unique(bits))
    if levels <= {0.0, 1.0}:
        return 2 * bits - 1
    if levels <= {-1.0, 1.0}:
        return bits
    raise EstimatorError(f"bitstream: levels {sorted(levels)[:4]} are not decisions")


def hann(n_samples):
    n = np.arange(n_samples) + 0.5
    return 0.5 - 0.5 * np.cos(2 * np.pi * n / n_samples)


def blackman_harris(n_samples):
    n = np.arange(n_samples) + 0.5
    phase = 2 * np.pi * n / n_samples
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def tone_amplitude(bits, frequency, fs, least=64):
    """Peak amplitude of a tone of known frequency in a +-1 bitstream (1.0 is full scale).

    Hann-windowed correlation at the tone: A = 2 |sum w[n] y[n] exp(-j w n)| / sum w[n].
    """
    y = bitstream(bits)
    if len(y) < least:
        raise EstimatorError(f"tone: {len(y)} decisions, at least {least} needed")
    if not 0 < frequency < fs / 2:
        raise EstimatorError("tone: frequency outside 0 to fs/2")
    window = hann(len(y))
    n = np.arange(len(y))
    correlation = np.sum(window * y * np.exp(-2j * np.pi * frequency / fs * n))
    return 2 * abs(correlation) / window.sum()


def kick(v):
    """Index of the first sample above 5 % of the record's peak."""
    v = np.asarray(v, dtype=float)
    return int(np.argmax(np.abs(v) > 0.05 * np.max(np.abs(v))))


def ringdown(v, fs, least=10):
    """Centre frequency and pole radius per sample of a resonator ring-down.

    The record starts at the kick: samples before the first one above 5 % of the peak are dropped.
    d[n] = v[n] - v[n-2] removes a held DAC's DC and fs/2 terms and keeps the poles;
    d[n] = c1 d[n-1] + c2 d[n-2] by least squares gives r = sqrt(-c2), cos w = c1 / 2r.
    """
    v = _samples(v, least, "ring-down")
    peak = np.max(np.abs(v))
    if peak == 0:
        raise EstimatorError("ring-down: the record does not ring")
    v = _samples(v[kick(v):], least, "ring-down after the kick")
    d = v[2:] - v[:-2]
    if np.max(np.abs(d)) == 0:
        raise EstimatorError("ring-down: the record does not ring")
    regressors = np.stack([d[1:-1], d[:-2]], axis=1)
    (c1, c2), *_ = np.linalg.lstsq(regressors, d[2:], rcond=None)
    if c2 >= 0:
        raise EstimatorError("ring-down: no complex pole pair in the record")
    radius = np.sqrt(-c2)
    cosine = c1 / (2 * radius)
    if abs(cosine) > 1:
        raise EstimatorError("ring-down: poles are real, not a resonance")
    return fs * np.arccos(cosine) / (2 * np.pi), radius


def sndr(bits, frequency, centre, bandwidth, fs, signal_bins=5, least=1024):
    """SNDR in dB in bandwidth around centre, Blackman-Harris window; bits may be any real record."""
    y = _samples(bits, least, "sndr")
    spectrum = np.abs(np.fft.rfft(y * blackman_harris(len(y)))) ** 2
    frequencies = np.fft.rfftfreq(len(y), 1 / fs)
    band = np.abs(frequencies - centre) <= bandwidth / 2
    tone = np.argmin(np.abs(frequencies - frequency))
    if not band[tone]:
        raise EstimatorError("sndr: the tone lies outside the band")
    signal = np.zeros(len(spectrum), dtype=bool)
    signal[max(tone - signal_bins, 0):tone + signal_bins + 1] = True
    noise = spectrum[band & ~signal].sum()
    if noise <= 0:
        raise EstimatorError("sndr: no noise in the band")
    return 10 * np.log10(spectrum[signal].sum() / noise)


def worst(values, sense):
    """The worst of several results: the largest for a 'max' limit, the smallest for a 'min' limit."""
    values = _samples(values, 1, "worst")
    if sense == "max":
        return float(np.max(values))
    if sense == "min":
        return float(np.min(values))
    raise EstimatorError(f"worst: sense must be 'max' or 'min', not {sense!r}")
