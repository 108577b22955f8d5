#!/usr/bin/env python3
"""Plots for the datasheet.

usage: plots.py channel OUT.png
       plots.py eye RUNDIR OUT.png
       plots.py training TRACE.csv OUT.png
       plots.py bathtub RUNDIR OUT.png

channel draws the coupled channel's loss and far-end crosstalk from the model.
eye draws the slicer-input eye of a lane bench run folder (lane_slicer.txt and
figures.json, as benches/lane.py leaves them). training draws the codes against
time from the trace that the logic's training on the model leaves
(logic/training_trace.csv in a lane, model or xtalk run folder). bathtub draws the
estimated error rate at 16 Gb/s against the sampling phase from a model bench run
folder (link_16g.npz and figures.json), on the codes, trims and reference trained there.
"""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import channel as board  # noqa: E402
from model import estimate  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import link  # noqa: E402


def channel_plot(out):
    line = board.fit_tan_delta(board.Channel.build())
    freqs = np.linspace(0.05e9, 20e9, 400)
    transfer = line.far_end(freqs)
    power_sum = -10 * np.log10(np.sum(np.abs(2 * transfer[:, :, 1]) ** 2, axis=1))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(freqs / 1e9, -power_sum, label="lane 2, power to all far ends (loss)")
    axis.plot(freqs / 1e9, 20 * np.log10(np.abs(2 * transfer[:, 1, 1])), label="lane 2, direct through")
    axis.plot(freqs / 1e9, 20 * np.log10(np.abs(2 * transfer[:, 1, 0])), label="far-end crosstalk from lane 1 (1W)")
    axis.plot(freqs / 1e9, 20 * np.log10(np.abs(2 * transfer[:, 1, 2])), label="far-end crosstalk from lane 3 (2W)")
    axis.axvline(8, color="grey", lw=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-50, 2)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("coupled channel, 15 cm, exact multiconductor response", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def eye_plot(run, out):
    data = np.loadtxt(os.path.join(run, "lane_slicer.txt"), ndmin=2)
    figures = json.load(open(os.path.join(run, "figures.json")))
    times = data[:, 0]
    differential = (data[:, 1] - data[:, 3]) * 1e3
    ui = lanemodel.UI
    # a sampling instant falls in the middle of each trace
    centre = figures.get("eye_centre_ps", figures["eye_phase_ps"]) * 1e-12
    start = 30 * ui + centre - ui
    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    grid = np.arange(0, 2 * ui, 0.5e-12)
    for index in range(int((times[-1] - start) / ui) - 2):
        origin = start + index * ui
        trace = np.interp(origin + grid, times, differential)
        axis.plot(grid * 1e12, trace, color="tab:blue", lw=0.3, alpha=0.4)
    axis.axvline(ui * 1e12, color="grey", lw=0.5)
    axis.set_xlabel("time from one UI before the sampling instant (ps)")
    axis.set_ylabel("slicer input, differential (mV)")
    axis.set_title(f"eye at the slicer input over {figures['eye_bits']} bits: {figures['eye_height_mv']:.1f} mV, "
                   f"{figures['eye_width_ui']:.3f} UI", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=60)


def training_plot(trace, out):
    data = np.genfromtxt(trace, delimiter=",", names=True)
    if data.size < 2:
        sys.exit(f"{trace} holds no training steps")
    times = data["time_ns"] / 1e3
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].step(times, data["trim0"], where="post", label="trim0")
    axes[0].step(times, data["trim180"], where="post", label="trim180")
    axes[0].set_ylabel("trim code")
    axes[1].step(times, data["vga1"], where="post", label="vga1")
    axes[1].step(times, data["vga3"], where="post", label="vga3")
    axes[1].set_ylabel("vga code")
    axes[2].step(times, data["vref"], where="post", label="vref")
    axes[2].step(times, data["state"], where="post", label="sequence step")
    axes[2].set_ylabel("code, step")
    axes[2].set_xlabel("time from reset (us)")
    for axis in axes:
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def bathtub_plot(run, out):
    try:
        params = link.load_params(os.path.join(run, "link_16g.npz"))
        with open(os.path.join(run, "figures.json")) as handle:
            figures = json.load(handle)
        codes = (int(figures["vga1_code"]), int(figures["vga3_code"]))
        trims = (int(figures["trim0_code"]), int(figures["trim180_code"]))
        counted = figures["errors_16g"] / figures["bits_16g"]
        tub = estimate.bathtub(params, codes, trims, int(figures["vref_code"]))
    except (OSError, KeyError, ValueError, TypeError, link.LinkError, estimate.MeasureError) as error:
        sys.exit(f"bathtub: {run}: {error}")
    phases = tub.phases_ui * params.ui * 1e12
    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    axis.semilogy(phases, np.maximum(tub.rates, 1e-30), color="tab:blue", marker=".", label="estimate")
    if counted > 0:
        axis.semilogy([0], [counted], "o", color="tab:red", label=f"counted, {figures['bits_16g']} bits")
    axis.axhline(1e-12, color="grey", lw=0.5)
    axis.set_ylim(1e-20, 1)
    axis.set_xlabel("sampling phase from the bench instant (ps)")
    axis.set_ylabel("error rate")
    axis.set_title(f"lane 2 at 16 Gb/s, model: {params.noise_rms * 1e3:.1f} mV rms noise, "
                   f"{params.jitter_rms * 1e12:.1f} ps rms jitter", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=60)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "channel":
        channel_plot(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "eye":
        eye_plot(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "training":
        training_plot(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "bathtub":
        bathtub_plot(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
