"""Plots for the datasheet from bench runs at typical.

python3 -m tis.plots RINGDOWN_SPEC_FOLDER TONE_SPEC_FOLDER OUTPUT_FOLDER, each spec folder as signoff leaves it;
python3 -m tis.plots model MODEL_RUN_FOLDER OUTPUT_FOLDER, from the parameters a model run saved.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model, post, waveform
from .estimators import blackman_harris, hann, ringdown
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


def model_spectrum_plot(parameters, output, n_samples=model.RECORD):
    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5))
    for axis, (name, alpha) in zip(axes, CODES):
        frequency, x = model.tone(alpha, n_samples + model.LEAD_IN)
        bits, _, _ = model.simulate(parameters, alpha, x)
        bits = bits[model.LEAD_IN:]
        window = blackman_harris(n_samples)
        spectrum = np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2)
        frequencies = np.fft.rfftfreq(n_samples, 1 / FS)
        near = np.abs(frequencies - centre(alpha)) <= 2e6
        axis.plot(frequencies[near] / 1e6, 20 * np.log10(np.maximum(spectrum[near], 1e-9)), linewidth=0.5)
        for edge in (-model.BAND / 2, model.BAND / 2):
            axis.axvline((centre(alpha) + edge) / 1e6, color="grey", linewidth=0.5)
        sndr = model.sndr_db(parameters, alpha, n_samples=n_samples)
        axis.set_title(f"alpha {alpha:+.1f}: SNDR {sndr:.1f} dB in 200 kHz", fontsize=9)
        axis.set_ylabel("dBFS")
        axis.set_ylim(-140, 5)
    axes[-1].set_xlabel("MHz")
    figure.suptitle(f"model, -6 dBFS tone 50 kHz above the centre, {n_samples} samples, Blackman-Harris",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "model_spectrum.png"), dpi=80)


def sndr_level_plot(parameters, output, levels=np.arange(-80, 1, 5), n_samples=model.RECORD):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for name, alpha in CODES:
        values = [model.sndr_db(parameters, alpha, level_dbfs=level, n_samples=n_samples) for level in levels]
        axis.plot(levels, values, "o-", markersize=3, label=f"alpha {alpha:+.1f}")
    axis.set_xlabel("tone level, dBFS")
    axis.set_ylabel("SNDR in 200 kHz, dB")
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("model, tone 50 kHz above the centre", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "sndr_level.png"), dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "model":
        parameters = model.load(os.path.join(argv[1], "parameters.json"))
        model_spectrum_plot(parameters, argv[2])
        sndr_level_plot(parameters, argv[2])
        return
    if len(argv) != 3:
        sys.exit("usage: python3 -m tis.plots RINGDOWN_SPEC_FOLDER TONE_SPEC_FOLDER OUTPUT_FOLDER\n"
                 "       python3 -m tis.plots model MODEL_RUN_FOLDER OUTPUT_FOLDER")
    ringdowns, tones, output = argv
    ringdown_plot(ringdowns, output)
    tone_plot(tones, output)


if __name__ == "__main__":
    main()
