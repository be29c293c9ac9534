"""The model's parameters, each from a block simulation at the run's corner and sample."""
from pathlib import Path

import numpy as np

from . import model, post, spice, waveform
from .estimators import EstimatorError

RESONATOR = ["spice/resonator.spice"]


def capacitors(folder):
    figures = spice.run("capacitors.spice", folder, "capacitors", includes=RESONATOR)
    groups = {name: value for name, value in figures.items() if name.startswith(("xr1_", "xr2_", "xdac2_"))}
    if len(groups) != 52:
        raise spice.SimulationError(f"capacitors: {len(groups)} groups printed, 52 expected")
    return groups, figures["cpu_s"]


def transfers(folder):
    figures = spice.run("ota_gain.spice", folder, "ota_gain")
    data = np.loadtxt(Path(folder) / "ota_gain.dat", skiprows=1)
    in1, out1, in2, out2 = data[:, 1], data[:, 2], data[:, 3], data[:, 4]

    # an operating point that fell back to a transient start leaves the 1 GH servos idle
    middle = np.argmin(abs(out1))
    common = np.abs(data[middle, 5:7] - 0.6).max()
    if common > 0.05:
        raise spice.SimulationError(f"ota_gain: output common mode {common * 1000:.0f} mV off 0.6 V")
    fits = {"transfer_r1": model.transfer_table(out1, in1), "transfer_r2": model.transfer_table(out2, in2)}
    gains = {name: 20 * np.log10(abs(np.gradient(out, inp)[np.argmin(abs(out))])) for name, inp, out in
             (("ota_r1_gain_db", in1, out1), ("ota_r2_gain_db", in2, out2))}
    return fits, gains, figures["cpu_s"]


SETTLE_DECKS = {
    "r1": ("benches/ota_settle.spice", "settle", ("r1p", "r1n")),
    "r2": ("r2_settle.spice", "r2_settle", ("r2p", "r2n")),
}


def settling(folder, resonator="r1"):
    """Fraction of a transfer's step left at the early sampling edge, worst phase of one resonator's step response.

    Taken at alpha +0.9 and -0.9, whose steps differ in size; code 0 takes the larger. Phases with
    steps of 30 mV and more count, because at +0.9 a mismatch sample can leave only one of 50 mV.
    R1 is loaded by R2's input branch and R2 by both comparators.
    """
    deck, name, output = SETTLE_DECKS[resonator]
    fractions, cpu = {}, 0.0
    for code, pins in (("ap9", {"code1": 0, "code0": 1}), ("am9", {"code1": 1, "code0": 1})):
        run = Path(folder) / f"{name}_{code}"
        cpu += spice.run(deck, run, "settle", params=pins)["cpu_s"]
        try:
            figures = post.settle_figures(run / "settle.dat", least_step=0.03, output=output)
        except EstimatorError as error:
            raise spice.SimulationError(f"{name} at {code}: {error}") from None
        fractions[code] = figures["error_sample_pct"] / 100
    fractions["a0"] = max(fractions.values())
    return fractions, cpu


def charge(folder):
    """R1's output change in each switch state at zero input, code 0, references at the common mode.

    At code 0, v[n] = -v[n-2] + e[n], so e[n] = v[n] + v[n-2]; each state's error is its mean.
    """
    figures = spice.run("r1_charge.spice", folder, "r1_charge")
    try:
        columns = waveform.read(Path(folder) / "charge.dat", ["clr", "pe", "r1p", "r1n"])
        v = post.resonator_samples(columns, "r1p", "r1n")
    except EstimatorError as error:
        raise spice.SimulationError(f"r1_charge: {error}") from None
    if len(v) < 10:
        raise spice.SimulationError(f"r1_charge: {len(v)} samples after the clear, 10 needed")
    error = v[2:] + v[:-2]
    states = np.arange(2, len(v)) % 4
    return [float(np.mean(error[states == k])) for k in range(4)], figures["cpu_s"]
