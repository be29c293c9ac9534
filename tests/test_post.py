import numpy as np
import pytest

from tis import loop, post, waveform
from tis.estimators import EstimatorError
from waveforms import settle_waveform

STEP = 0.25e-9
PHASE = 25e-9
START = 200e-9


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def timeline(n_phases):
    time = np.arange(0, START + n_phases * PHASE, STEP)
    into = (time - START) % PHASE
    early = np.where((time >= START) & (into < 18.75e-9), 1.2, 0.0)
    early[time < START] = 1.2
    clear = np.where(time < START, 1.2, 0.0)
    return time, clear, early


def ringdown_file(path, frequency, radius, n_phases=40, late=0):
    time, clear, early = timeline(n_phases)
    index = np.floor((time - START) / PHASE) - late
    omega = 2 * np.pi * frequency / loop.FS
    v = np.where(index >= 0, 0.1 * radius ** index * np.cos(omega * index + 0.4) + 0.05, 0.0)
    write(path, {"time": time, "clr": clear, "pe": early, "r1p": 0.6 + v / 2, "r1n": 0.6 - v / 2})


@pytest.mark.parametrize("alpha", [0.9, -0.9])
def test_ringdown_figures_from_a_waveform(tmp_path, alpha):
    path = tmp_path / "ring.dat"
    target = loop.centre(alpha)
    ringdown_file(path, target * 1.004, 0.993)
    figures = post.ringdown_figures(path, alpha)
    assert abs(figures["centre_error_pct"] - 0.4) < 0.01
    assert abs(figures["radius"] - 0.993) < 1e-4
    assert figures["samples"] == 40
    assert figures["quiet_samples"] == 0


def test_late_ring_counts_its_quiet_samples(tmp_path):
    path = tmp_path / "late.dat"
    ringdown_file(path, loop.centre(0.9), 0.993, late=4)
    figures = post.ringdown_figures(path, 0.9)
    assert figures["quiet_samples"] == 4
    assert abs(figures["centre_error_pct"]) < 0.01


def tone_file(path, bits, swap=False):
    n_periods = len(bits) // 2
    time, clear, early = timeline(2 * n_periods)
    period = np.floor((time - START) / (2 * PHASE)).astype(int)
    into = (time - START) % (2 * PHASE)
    pairs = bits.reshape(-1, 2) > 0
    current = np.clip(period, 0, n_periods - 1)
    first, second = pairs[current, 0], pairs[current, 1]
    if swap:
        first, second = second, first
    live = period >= 0
    strobe = np.where(live & (into >= 12.5e-9) & (into < 37.5e-9), 1.2, 0.0)
    zero = np.zeros_like(time)
    write(path, {"time": time, "clr": clear, "pe": early, "dclk": strobe,
                 "dout0": np.where(live & first, 1.2, 0.0), "dout1": np.where(live & second, 1.2, 0.0),
                 "r1p": 0.6 + zero, "r1n": 0.6 + zero, "r2p": 0.6 + zero, "r2n": 0.6 + zero})


def test_decisions_come_out_in_time_order(tmp_path):
    bits = np.where(np.random.default_rng(3).random(40) > 0.5, 1.0, -1.0)
    path = tmp_path / "tone.dat"
    tone_file(path, bits)
    recovered = post.decisions(post.waveform.read(path, ["clr", "dclk", "dout0", "dout1"]))
    assert np.array_equal(2 * recovered - 1, bits)


@pytest.mark.xfail(reason="listed miss: at alpha 0 a swapped pair moves the tone to its mirror 100 kHz away, "
                          "inside the main lobe of a 130-decision record")
def test_tone_figures_and_a_swapped_dout_pair(tmp_path):
    frequency = loop.centre(0.0) + post.OFFSET
    n = np.arange(200)
    bits, _, _ = loop.run(0.5 * np.sin(2 * np.pi * frequency / loop.FS * n), 0.0)
    good, swapped = tmp_path / "good.dat", tmp_path / "swapped.dat"
    tone_file(good, bits)
    tone_file(swapped, bits, swap=True)
    assert post.tone_figures(good, 0.0, 0.5)["tone_error_db"] < 0.2
    assert post.tone_figures(swapped, 0.0, 0.5)["tone_error_db"] > 6


def test_tone_figures_from_a_waveform(tmp_path):
    frequency = loop.centre(0.9) + post.OFFSET
    n = np.arange(200)
    bits, _, _ = loop.run(0.25 * np.sin(2 * np.pi * frequency / loop.FS * n), 0.9)
    path = tmp_path / "tone.dat"
    tone_file(path, bits)
    figures = post.tone_figures(path, 0.9, 0.5)
    assert abs(figures["tone_error_db"] - 6.02) < 0.3
    assert figures["decisions"] == 200


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "no_header.dat", "time_reversed.dat"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(EstimatorError):
        post.ringdown_figures(f"tests/cases/{name}", 0.0)


def test_a_time_written_twice_keeps_its_later_row():
    columns = waveform.read("tests/cases/time_repeated.dat", ["r1p", "r1n"])
    assert list(columns["time"]) == [0.0, 1e-10, 2e-10]
    assert list(columns["r1p"]) == [0.6, 0.62, 0.63]


def test_missing_file_fails(tmp_path):
    with pytest.raises(EstimatorError):
        post.ringdown_figures(tmp_path / "absent.dat", 0.0)


def test_command_fails_on_a_bad_file(capsys):
    assert post.main(["ringdown", "--alpha", "0", "--file", "tests/cases/garbled.dat"]) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_settling_error_of_a_known_time_constant(tmp_path, tau):
    path = tmp_path / "settle.dat"
    settle_waveform(path, tau, start=START, pitch=STEP)
    figures = post.settle_figures(path)
    expected = 100 * np.exp(-20e-9 / tau)
    assert figures["error_pct"] == pytest.approx(expected, rel=0.1)
    assert figures["error_sample_pct"] > figures["error_pct"]
