import json

import numpy as np
import pytest

from tis import blocks, loop, model, spice
from waveforms import settle_waveform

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
        "settling_r2": {"ap9": 0.0, "a0": 0.0, "am9": 0.0},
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


def held_loop(x, alpha, settling_r1, settling_r2):
    """Both resonators' difference equations with the decisions held low, each transfer short by its own fraction."""
    v1 = np.zeros(len(x) + 2)
    v2 = np.zeros(len(x) + 2)
    y = np.full(len(x) + 2, -1.0)
    y[:2] = 0.0
    u1 = 0.25 * (np.concatenate([[0.0, 0.0], x]) - model.REFERENCE * y)
    for n in range(2, len(x) + 2):
        target = 2 * alpha * v1[n - 1] - v1[n - 2] + alpha * u1[n - 1] - u1[n - 2]
        v1[n] = target + settling_r1 * (v1[n - 1] - target)
        u2 = 0.25 * v1[n - 2:n] - 0.125 * model.REFERENCE * y[n - 2:n]
        target = 2 * alpha * v2[n - 1] - v2[n - 2] + alpha * u2[1] - u2[0]
        v2[n] = target + settling_r2 * (v2[n - 1] - target)
    return v1[2:], v2[2:]


@pytest.mark.parametrize("alpha", [0.9, -0.9])
@pytest.mark.parametrize("settling_r1, settling_r2", [(0.01, 0.05), (0.05, 0.01)])
def test_each_resonator_takes_its_own_settling_fraction(alpha, settling_r1, settling_r2):
    parameters = ideal(alpha)
    code = model.code_of(alpha)
    parameters["settling"][code] = settling_r1
    parameters["settling_r2"][code] = settling_r2
    _, x = model.tone(alpha, 60)
    _, v1, v2 = model.simulate(parameters, alpha, x, noise=False, hold=-1.0)
    assert np.abs(v2).max() < 5.0
    reference_v1, reference_v2 = held_loop(x, alpha, settling_r1, settling_r2)
    assert np.allclose(v1, reference_v1, atol=1e-12)
    assert np.allclose(v2, reference_v2, atol=1e-12)


def fake_settle_runs(monkeypatch, columns, taus):
    decks = []

    def run(deck, folder, name, params=None, **_):
        code = "am9" if params["code1"] else "ap9"
        folder.mkdir(parents=True, exist_ok=True)
        settle_waveform(folder / "settle.dat", taus[code], columns, swing=0.1, start=400e-9)
        decks.append(deck)
        return {"cpu_s": 1.0}

    monkeypatch.setattr(spice, "run", run)
    return decks


@pytest.mark.parametrize("taus", [{"ap9": 2.5e-9, "am9": 3.5e-9}, {"ap9": 3.5e-9, "am9": 2.5e-9}])
def test_r2_settling_reads_its_own_deck_and_code_0_takes_the_larger(tmp_path, monkeypatch, taus):
    decks = fake_settle_runs(monkeypatch, ("r2p", "r2n"), taus)
    fractions, cpu = blocks.settling(tmp_path, "r2")
    assert decks == ["r2_settle.spice", "r2_settle.spice"]
    for code, tau in taus.items():
        assert fractions[code] == pytest.approx(np.exp(-18.75e-9 / tau), rel=0.1)
    assert fractions["a0"] == max(fractions["ap9"], fractions["am9"])
    assert cpu == 2.0


def test_r2_settling_fails_on_r1_columns(tmp_path, monkeypatch):
    fake_settle_runs(monkeypatch, ("r1p", "r1n"), {"ap9": 3e-9, "am9": 3e-9})
    with pytest.raises(spice.SimulationError, match="r2_settle at ap9"):
        blocks.settling(tmp_path, "r2")
