"""Figures of the whole-modulator benches, from the waveforms their decks write."""
import argparse
import os
import sys

import numpy as np

from . import runtime, waveform
from .estimators import EstimatorError, kick, ringdown, tone_amplitude
from .loop import FS, centre

OFFSET = 50e3
SETTLE = 12


def after_clear(columns):
    """Times after the clear line falls: the loop runs from there."""
    clear = columns["clr"]
    level = 0.5 * np.max(clear)
    releases = waveform.crossings(columns["time"], clear, level, rising=False)
    if len(releases) != 1:
        raise EstimatorError(f"expected one release of the clear line, found {len(releases)}")
    return releases[0]


def resonator_samples(columns, plus, minus):
    """The resonator's differential output where the early phase ends, as its sampling capacitors see it."""
    time = columns["time"]
    early = columns["pe"]
    edges = waveform.crossings(time, early, 0.5 * np.max(early), rising=False)
    edges = edges[edges > after_clear(columns)] - 50e-12
    return waveform.at(time, columns[plus] - columns[minus], edges)


def decisions(columns):
    """DOUT0 then DOUT1 at each rising DCLK edge after the clear."""
    time = columns["time"]
    level = 0.5 * np.max(columns["dclk"])
    strobe = waveform.crossings(time, columns["dclk"], level, rising=True)
    strobe = strobe[strobe > after_clear(columns)]
    first = waveform.at(time, columns["dout0"], strobe) > level
    second = waveform.at(time, columns["dout1"], strobe) > level
    return np.ravel(np.column_stack([first, second])).astype(float)


def ringdown_figures(path, alpha):
    columns = waveform.read(path, ["clr", "pe", "r1p", "r1n"])
    v = resonator_samples(columns, "r1p", "r1n")
    frequency, radius = ringdown(v, FS)
    target = centre(alpha)
    return {
        "samples": len(v),
        "quiet_samples": kick(v),
        "centre_mhz": frequency / 1e6,
        "centre_error_pct": abs(frequency - target) / target * 100,
        "radius": radius,
    }


def tone_figures(path, alpha, amplitude):
    columns = waveform.read(path, ["clr", "pe", "dclk", "dout0", "dout1", "r1p", "r1n", "r2p", "r2n"])
    bits = decisions(columns)
    if len(bits) < SETTLE + 64:
        raise EstimatorError(f"tone: {len(bits)} decisions after the clear, {SETTLE + 64} needed")
    measured = tone_amplitude(bits[SETTLE:], centre(alpha) + OFFSET, FS)
    run = columns["time"] > after_clear(columns)
    return {
        "decisions": len(bits),
        "tone_dbfs": 20 * np.log10(measured),
        "tone_error_db": abs(20 * np.log10(measured / amplitude)),
        "r1_peak_v": np.max(np.abs(columns["r1p"][run] - columns["r1n"][run])),
        "r2_peak_v": np.max(np.abs(columns["r2p"][run] - columns["r2n"][run])),
    }


def settle_figures(path, least_step=0.05, output=("r1p", "r1n")):
    """Worst settling error of the output at 18.75 ns and 20 ns into each phase, against the phase's final value."""
    plus, minus = output
    columns = waveform.read(path, ["clr", "cp1", "cp2", plus, minus])
    time = columns["time"]
    v = columns[plus] - columns[minus]
    start = after_clear(columns)
    errors = {18.75e-9: [], 20e-9: []}
    steps = []
    for line in ("cp1", "cp2"):
        level = 0.5 * np.max(columns[line])
        rises = waveform.crossings(time, columns[line], level, rising=True)
        falls = waveform.crossings(time, columns[line], level, rising=False)
        for rise in rises[rises > start]:
            later = falls[falls > rise]
            if not len(later) or later[0] - rise < 25e-9:
                continue
            final = waveform.at(time, v, later[0] - 0.5e-9)
            initial = waveform.at(time, v, rise - 0.5e-9)
            if abs(final - initial) < least_step:
                continue
            steps.append(abs(final - initial))
            for delay in errors:
                errors[delay].append(abs(waveform.at(time, v, rise + delay) - final) / abs(final - initial) * 100)
    if len(steps) < 2:
        raise EstimatorError(f"settle: {len(steps)} phases with a step of {least_step} V or more, 2 needed")
    return {
        "phases": len(steps),
        "largest_step_v": max(steps),
        "error_sample_pct": max(errors[18.75e-9]),
        "error_pct": max(errors[20e-9]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tis.post")
    parser.add_argument("kind", choices=["ringdown", "tone", "settle"])
    parser.add_argument("--alpha", type=float)
    parser.add_argument("--file", required=True, help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--amplitude", type=float, default=0.5, help="applied tone, peak, in full scale")
    parser.add_argument("--log", default="run.log", help="the deck's log, for its run time")
    arguments = parser.parse_args(argv)
    if arguments.kind != "settle" and arguments.alpha is None:
        parser.error(f"{arguments.kind} needs --alpha")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, arguments.file)
    try:
        if arguments.kind == "ringdown":
            figures = ringdown_figures(path, arguments.alpha)
        elif arguments.kind == "tone":
            figures = tone_figures(path, arguments.alpha, arguments.amplitude)
        else:
            figures = settle_figures(path)
        with open(os.path.join(folder, arguments.log)) as handle:
            figures.update(runtime.figures(handle.read()))
    except (EstimatorError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
