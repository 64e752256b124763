"""Writes the datasheet plots from the channel, noise and overrange runs of the last `signoff run signoff/channel.toml`."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import channel_post, linearity, noise_post  # noqa: E402
from doc import datasheet  # noqa: E402

RUN = "build/signoff/channel"
CHANNEL_RUN = os.path.join(RUN, "spec", "channel", "tt")
NOISE_RUN = os.path.join(RUN, "spec", "noise", "ss_hot")


def staircase(path):
    record = channel_post.read_record(os.path.join(ROOT, CHANNEL_RUN, "channel.txt"), channel_post.CHANNEL_COLUMNS)
    figures = channel_post.measure(record)
    levels = [figures[f"level_code{code}_v"] for code in range(channel_post.CODES)]
    currents = [2 * (code + 1) for code in range(channel_post.CODES)]
    errors = linearity.inl(levels)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(currents, levels, "o-", markersize=4)
    top.set_ylabel("OUT held level (V)")
    top.set_title("Staircase, DAC extracted, rest schematic, tt (signoff run)", fontsize=9)
    top.grid(True, alpha=0.3)
    bottom.bar(currents, errors, width=1.2)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("injected current (nA)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def spectrum(path):
    folder = os.path.join(ROOT, NOISE_RUN)
    frequency, chain = noise_post.read_spectrum(os.path.join(folder, "noise_x.txt"))
    out_frequency, buffer = noise_post.read_spectrum(os.path.join(folder, "noise_out.txt"))
    clamp_frequency, clamp = noise_post.read_spectrum(os.path.join(folder, "noise_clamp.txt"))
    weight = 2 * np.abs(np.sin(np.pi * frequency * noise_post.CDS_WINDOW_S))

    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.loglog(frequency, chain * 1e9, label="X, integrating")
    axis.loglog(frequency, chain * weight * 1e9, label="X, CDS weighted", alpha=0.7)
    axis.loglog(clamp_frequency, clamp * 1e9, label="X and H, clamp", alpha=0.7)
    axis.loglog(out_frequency, buffer * 1e9, label="OUT, hold")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title("Noise spectra, DAC extracted, rest schematic, ss_hot (signoff run)", fontsize=9)
    axis.set_xlim(10, 1e9)
    axis.set_ylim(0.1, 1e5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def transfer(path):
    run = os.path.join(ROOT, RUN)
    names = [name for entry in datasheet.TRANSFER for name in entry[:2]]
    # dark plotted at 1 nA on the log axis
    currents = np.array([max(entry[3], 1.0) for entry in datasheet.TRANSFER])

    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in datasheet.CORNERS:
        figures = datasheet.bench_figures(run, "overrange", corner, names)
        levels = np.array([figures[entry[0]] for entry in datasheet.TRANSFER])
        flagged = np.array([figures[entry[1]] == 1 for entry in datasheet.TRANSFER])
        line, = axis.semilogx(currents, levels, "-", label=corner)
        axis.plot(currents[~flagged], levels[~flagged], "o", markersize=4, color=line.get_color())
        axis.plot(currents[flagged], levels[flagged], "x", markersize=6, color=line.get_color())
    axis.axvspan(1, 32, color="green", alpha=0.08)
    axis.set_xlabel("photocurrent (nA), dark plotted at 1 nA; x: OVR raised")
    axis.set_ylabel("OUT held level (V)")
    axis.set_title("Detector mode to 100 x full scale, DAC extracted, rest schematic (signoff run)", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    staircase(os.path.join(ROOT, "doc", "staircase_tt.png"))
    spectrum(os.path.join(ROOT, "doc", "noise_ss_hot.png"))
    transfer(os.path.join(ROOT, "doc", "transfer.png"))
