#!/usr/bin/env python3
"""Cold start and closed-loop transfer plots from a model run folder (model/run.py PARAMS FOLDER)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_figures as figures  # noqa: E402
import run as model_run  # noqa: E402

RATES_GHZ = (1.6, 2.0, 2.4, 2.8, 3.2)


def cold_start(records, label, folder):
    record = records["cold_start"]
    ref = record.ref
    fb = record.fb
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    middle_times = 0.5 * (fb[1:] + fb[:-1])
    # the sweep and the 3.2 GHz rate both run the counter at N = 32
    top.plot(middle_times * 1e6, 32 / np.diff(fb) / 1e9, linewidth=0.8)
    top.set_ylabel("32 / fb period (GHz)")
    top.grid(alpha=0.3)
    middle.plot(ref[:, 0] * 1e6, ref[:, 1], linewidth=0.8)
    middle.set_ylabel("control vd (V)")
    middle.grid(alpha=0.3)
    bottom.plot(ref[:, 0] * 1e6, ref[:, 3], drawstyle="steps-post")
    bottom.set_ylabel("locked")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    for sweep in record.sweeps:
        for axes in (top, middle, bottom):
            axes.axvline(sweep * 1e6, color="grey", linewidth=0.5)
    top.set_title(f"model cold start at 3.2 GHz: band sweep, trim and lock ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_cold_start.png")


def transfer(records, label, folder):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for rate, ghz in enumerate(RATES_GHZ):
        static, errors, _ = model_run.step_response(records[f"step_{rate}"])
        gain = figures.closed_loop_gain(errors, model_run.STEP, static)
        frequency = np.arange(gain.size) / ((gain.size - 1) * 2 * 10e-9)
        keep = (frequency > 0) & (frequency <= 50e6)
        axes.semilogx(frequency[keep] / 1e6, 20 * np.log10(gain[keep]), label=f"{ghz} GHz")
    axes.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("offset frequency (MHz)")
    axes.set_ylabel("closed-loop gain (dB)")
    axes.set_ylim(-20, 4)
    axes.set_title(f"closed-loop transfer from the model's 0.5 ns step, after trim ({label})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(folder / "model_transfer.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_plots.py RUN_FOLDER LABEL PLOT_FOLDER")
    run, label, folder = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    records, _, _ = figures.read_trace(run / "trace.txt")
    folder.mkdir(exist_ok=True)
    cold_start(records, label, folder)
    transfer(records, label, folder)


if __name__ == "__main__":
    main()
