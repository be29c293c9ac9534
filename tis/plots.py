"""Plots for the datasheet from bench runs at typical.

python3 -m tis.plots RINGDOWN_SPEC_FOLDER TONE_SPEC_FOLDER OUTPUT_FOLDER, each spec folder as signoff leaves it.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import post, waveform
from .estimators import hann, ringdown
from .loop import FS, centre

CODES = [("ap9", 0.9), ("a0", 0.0), ("am9", -0.9)]
CORNER = "tt_1v20_27c"


def ringdown_plot(runs, output):
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for axis, (name, alpha) in zip(axes, CODES):
        columns = waveform.read(os.path.join(runs, f"ringdown_{name}", CORNER, "ringdown.dat"), ["clr", "pe", "r1p", "r1n"])
        v = post.resonator_samples(columns, "r1p", "r1n")
        frequency, radius = ringdown(v, FS)
        d = v[2:] - v[:-2]
        axis.plot(np.arange(2, len(v)), 1000 * d, "o-", markersize=3)
        axis.set_ylabel("mV")
        axis.set_title(f"alpha {alpha:+.1f}: {frequency / 1e6:.3f} MHz against {centre(alpha) / 1e6:.3f}, r = {radius:.4f}",
                       fontsize=9)
    axes[-1].set_xlabel("sample n (40 MS/s)")
    figure.suptitle("R1 ring-down, v[n] - v[n-2], typical corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "ringdown.png"), dpi=80)


def tone_plot(runs, output):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5))
    columns = waveform.read(os.path.join(runs, "tone_a0", CORNER, "tone.dat"),
                            ["clr", "pe", "dclk", "dout0", "dout1", "r1p", "r1n", "r2p", "r2n"])
    time = columns["time"]
    axes[0].plot(1e6 * time, columns["r1p"] - columns["r1n"], linewidth=0.6, label="R1")
    axes[0].plot(1e6 * time, columns["r2p"] - columns["r2n"], linewidth=0.6, label="R2")
    axes[0].set_xlabel("us")
    axes[0].set_ylabel("V differential")
    axes[0].legend(fontsize=8)
    bits = 2 * post.decisions(columns)[post.SETTLE:] - 1
    n_fft = 4096
    spectrum = np.abs(np.fft.rfft(bits * hann(len(bits)), n_fft)) / (hann(len(bits)).sum() / 2)
    frequencies = np.fft.rfftfreq(n_fft, 1 / FS)
    axes[1].plot(frequencies / 1e6, 20 * np.log10(np.maximum(spectrum, 1e-6)), linewidth=0.7)
    axes[1].axvline((centre(0.0) + post.OFFSET) / 1e6, color="grey", linewidth=0.5)
    axes[1].set_xlabel("MHz")
    axes[1].set_ylabel("dBFS")
    axes[1].set_ylim(-60, 5)
    figure.suptitle("alpha 0, -6 dBFS tone at 10.05 MHz, typical corner, Hann window", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "tone_a0.png"), dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit("usage: python3 -m tis.plots RINGDOWN_SPEC_FOLDER TONE_SPEC_FOLDER OUTPUT_FOLDER")
    ringdowns, tones, output = argv
    ringdown_plot(ringdowns, output)
    tone_plot(tones, output)


if __name__ == "__main__":
    main()
