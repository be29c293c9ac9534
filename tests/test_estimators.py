import numpy as np
import pytest

from tis import loop, post
from tis.estimators import EstimatorError, ringdown, sndr, tone_amplitude, worst

CASES = "tests/cases"


def loop_bits(alpha, amplitude, n_samples=160, phase=0.3):
    frequency = loop.centre(alpha) + post.OFFSET
    n = np.arange(n_samples)
    bits, _, _ = loop.run(amplitude * np.sin(2 * np.pi * frequency / loop.FS * n + phase), alpha)
    return bits, frequency


@pytest.mark.parametrize("alpha", [0.9, 0.0, -0.9])
@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_tone_level_from_a_short_bitstream(alpha, amplitude):
    bits, frequency = loop_bits(alpha, amplitude)
    measured = tone_amplitude(bits[post.SETTLE:], frequency, loop.FS)
    assert abs(20 * np.log10(measured / amplitude)) < 0.2


def test_tone_level_tells_a_factor_of_two():
    bits, frequency = loop_bits(0.0, 0.25)
    assert abs(20 * np.log10(tone_amplitude(bits[post.SETTLE:], frequency, loop.FS) / 0.5)) > 5


MIRROR = "listed miss: at alpha 0 a swapped pair moves the tone to its mirror 100 kHz away, inside the main lobe of a 130-decision record"


@pytest.mark.xfail(reason=MIRROR)
def test_tone_swapped_pair_order_is_seen():
    bits, frequency = loop_bits(0.0, 0.5)
    swapped = bits.reshape(-1, 2)[:, ::-1].ravel()
    assert tone_amplitude(swapped[post.SETTLE:], frequency, loop.FS) < 0.5 / 2


@pytest.mark.parametrize("alpha", [0.9, -0.9])
def test_tone_swapped_pair_order_is_seen_at_the_tuned_codes(alpha):
    errors = []
    for phase in np.linspace(0, 6, 12):
        bits, frequency = loop_bits(alpha, 0.5, phase=phase)
        swapped = bits.reshape(-1, 2)[:, ::-1].ravel()
        errors.append(abs(20 * np.log10(tone_amplitude(swapped[post.SETTLE:], frequency, loop.FS) / 0.5)))
    assert max(errors) > 2


def test_tone_refuses_levels_that_are_not_decisions():
    with pytest.raises(EstimatorError):
        tone_amplitude(np.full(100, 0.3), 1e6, loop.FS)


def test_tone_refuses_a_truncated_record():
    bits, frequency = loop_bits(0.0, 0.5, n_samples=60)
    with pytest.raises(EstimatorError):
        tone_amplitude(bits, frequency, loop.FS)


def damped(frequency, radius, n_samples=30, dc=0.0, alternating=0.0):
    n = np.arange(n_samples)
    omega = 2 * np.pi * frequency / loop.FS
    return 0.1 * radius**n * np.cos(omega * n + 0.7) + dc + alternating * (-1.0) ** n


@pytest.mark.parametrize("frequency", [2.871e6, 10.0e6, 17.129e6])
@pytest.mark.parametrize("radius", [0.999, 0.98])
def test_ringdown_recovers_centre_and_radius(frequency, radius):
    measured, measured_radius = ringdown(damped(frequency, radius), loop.FS)
    assert abs(measured / frequency - 1) < 1e-6
    assert abs(measured_radius - radius) < 1e-6


@pytest.mark.parametrize("frequency", [2.871e6, 17.129e6])
def test_ringdown_ignores_held_dac_terms(frequency):
    record = damped(frequency, 0.995, dc=0.125, alternating=0.125)
    measured, radius = ringdown(record, loop.FS)
    assert abs(measured / frequency - 1) < 1e-6
    assert abs(radius - 0.995) < 1e-6


def test_ringdown_starts_at_the_kick():
    record = np.concatenate([np.full(4, 1e-4), damped(2.871e6, 0.995, n_samples=12, dc=-0.05)])
    measured, radius = ringdown(record, loop.FS)
    assert abs(measured / 2.871e6 - 1) < 1e-6
    assert abs(radius - 0.995) < 1e-6


def test_ringdown_refuses_a_truncated_record():
    with pytest.raises(EstimatorError):
        ringdown(damped(10e6, 0.99, n_samples=8), loop.FS)


def test_ringdown_refuses_garbled_and_silent_records():
    record = damped(10e6, 0.99)
    record[5] = np.nan
    with pytest.raises(EstimatorError):
        ringdown(record, loop.FS)
    with pytest.raises(EstimatorError):
        ringdown(np.full(30, 0.2), loop.FS)


def test_sndr_of_a_tone_in_known_noise():
    rng = np.random.default_rng(7)
    n_samples, bandwidth, expected = 65536, 200e3, 60.0
    sigma = np.sqrt(0.5 / (10 ** (expected / 10) * 2 * bandwidth / loop.FS))
    n = np.arange(n_samples)
    record = np.sin(2 * np.pi * 10.05e6 / loop.FS * n) + sigma * rng.standard_normal(n_samples)
    assert abs(sndr(record, 10.05e6, 10e6, bandwidth, loop.FS) - expected) < 0.5


def test_sndr_refuses_a_tone_outside_the_band():
    record = np.sin(2 * np.pi * 3e6 / loop.FS * np.arange(4096))
    with pytest.raises(EstimatorError):
        sndr(record, 3e6, 10e6, 200e3, loop.FS)


@pytest.mark.parametrize("values", [[0.4, 0.9], [0.9, 0.4]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 0.9
    assert worst(values, "min") == 0.4


def test_worst_refuses_an_unknown_sense_and_no_values():
    with pytest.raises(EstimatorError):
        worst([1.0, 2.0], "mean")
    with pytest.raises(EstimatorError):
        worst([], "max")
