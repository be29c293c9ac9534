import json

import numpy as np
import pytest

from tis import loop, model

PATHS = ("cf", "calpha", "cs", "ota", "ota_zero")


def ideal(alpha):
    a = abs(alpha)
    resonator = {"integrating": [1.0] * 4, "feedback": [2 * a] * 4, "alpha": [0.25 * a] * 4, "sampling": [0.25] * 4}
    flat = {"low": -10.0, "high": 10.0, "table": [0.0, 0.0]}
    return {
        "r1": resonator,
        "r2": json.loads(json.dumps(resonator)),
        "dac2": {"alpha": [0.125 * a] * 4, "sampling": [0.125] * 4},
        "transfer_r1": flat,
        "transfer_r2": flat,
        "settling": {"ap9": 0.0, "a0": 0.0, "am9": 0.0},
        "charge": [0.0] * 4,
        "offsets": [0.0, 0.0],
        "noise": {resonator_name: dict.fromkeys(PATHS, 0.0) for resonator_name in ("r1", "r2")},
    }


@pytest.mark.parametrize("alpha", [0.9, 0.0, -0.9])
def test_ideal_parameters_give_the_difference_equations(alpha):
    _, x = model.tone(alpha, 3000)
    bits, v1, v2 = model.simulate(ideal(alpha), alpha, x, noise=False)
    reference_bits, reference_v1, reference_v2 = loop.run(x / model.REFERENCE, alpha, c1=0.25, a2=0.125)
    assert np.array_equal(bits, reference_bits)
    assert np.allclose(v1 / model.REFERENCE, reference_v1, atol=1e-12)
    assert np.allclose(v2 / model.REFERENCE, reference_v2, atol=1e-12)


@pytest.mark.parametrize("alpha", [0.9, -0.9])
def test_ideal_ring_down_sits_at_the_centre(alpha):
    assert model.ring_centre(ideal(alpha), alpha) == pytest.approx(loop.centre(alpha), rel=1e-9)


def test_finite_gain_moves_alpha_by_about_two_over_a():
    alpha, gain = 0.9, 500.0
    parameters = ideal(alpha)
    parameters["transfer_r1"] = {"low": -10.0, "high": 10.0, "table": [-10 / gain, 10 / gain]}
    measured = np.cos(2 * np.pi * model.ring_centre(parameters, alpha) / model.FS)
    connected = 1 + 2 * alpha + 0.25 * alpha + 0.25
    assert measured == pytest.approx(alpha * (1 - (connected + 1) / (2 * gain)), rel=2e-4)


def test_bank_mismatch_folds_noise_into_the_band():
    alpha = 0.9
    parameters = ideal(alpha)
    clean = model.sndr_db(parameters, alpha, n_samples=8192)
    parameters["r1"]["feedback"] = [2 * alpha * 0.99, 2 * alpha, 2 * alpha * 0.99, 2 * alpha]
    assert model.sndr_db(parameters, alpha, n_samples=8192) < clean - 6


def test_state_groups_pair_each_bank_with_its_injection_state():
    caps = {}
    for resonator in ("xr1",):
        for name, value in (("xca1", 1.0), ("xca2", 3.0), ("xcb1", 5.0), ("xcb2", 7.0)):
            caps[f"{resonator}_{name}"] = value
        for index, name in enumerate(("xf1", "xf2", "xg1", "xg2", "xs0", "xs1", "xs2", "xs3")):
            caps[f"{resonator}_{name}p"] = 10.0 * (index + 1)
            caps[f"{resonator}_{name}n"] = 10.0 * (index + 1) + 2
    groups = model.state_groups(caps, "xr1")
    assert groups["integrating"] == [2.0, 6.0, 2.0, 6.0]
    assert groups["feedback"] == [21.0, 11.0, 21.0, 11.0]
    assert groups["alpha"] == [41.0, 31.0, 41.0, 31.0]
    assert groups["sampling"] == [71.0, 81.0, 51.0, 61.0]


def test_transfer_table_returns_the_input_of_a_known_amplifier():
    inp = np.linspace(-3e-3, 3e-3, 601)
    out = 0.9 * np.tanh(inp * 1000 / 0.9)
    fit = model.transfer_table(out, inp)
    resonator = model.Resonator(ideal(0.9)["r1"], fit, 0.0)
    for level in (-0.5, -0.1, 0.0, 0.2, 0.6):
        assert resonator.input_of(level) == pytest.approx(0.9 * np.arctanh(level / 0.9) / 1000, abs=2e-6)
