import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def spec_folder(run):
    """The spec folder of one sign-off run. A planted fault's rerun is refused."""
    run = Path(run).resolve()
    if "faults" in run.parts:
        sys.exit(f"{run}: a fault's rerun, not a sign-off run")
    spec = run / "spec"
    if not spec.is_dir():
        sys.exit(f"{run}: no spec folder, so not a signoff run or sim folder")
    return spec


def run_file(spec, relative):
    path = spec / relative
    if not path.is_file():
        sys.exit(f"{spec.parent}: no {relative} in its spec folder")
    return path


def band_edges(log):
    """f_lo_K and f_hi_K in GHz as the ring deck prints them."""
    found = dict(re.findall(r"(?m)^\s*(f_(?:lo|hi)_\d)\s*=\s*([-+0-9.eE]+)", log.read_text(errors="replace")))
    if len(found) != 16:
        sys.exit(f"{log}: the ring deck printed {len(found)} of the 16 band edges")
    return {name: float(value) for name, value in found.items()}


def tuning(summary, ring, label, folder):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        low, high = ring[f"f_lo_{band}"], ring[f"f_hi_{band}"]
        axes.plot([-0.6, 0.6], [low, high], marker="o", label=f"band {band}")
    points = [-0.6, -0.3, 0.0, 0.3, 0.6]
    axes.plot(points, summary["band_curve_ghz"], "k--", marker="x", label=f"band {summary['band']}, 5 points")
    axes.axhline(3.2, color="grey", linewidth=0.8)
    axes.set_xlabel("differential control vtp - vtn (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"ring_vco bands (ring deck) and the loop's band (loop bench), typical\n{label}", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "tuning_curves.png")


def lock_transient(summary, label, folder):
    trajectory = summary["trajectory"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot([t * 1e6 for t in trajectory["time"]], trajectory["vd"])
    top.set_ylabel("vcp - vcn (V)")
    top.grid(alpha=0.3)
    bottom.plot([t * 1e6 for t in trajectory["ref_edges"]], [e * 1e12 for e in trajectory["errors"]], marker=".")
    bottom.set_ylabel("PFD phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"loop bench settling run, 0.5 ns step at 3.2 GHz, {summary['corner']}, {label}\n"
                  "transistor bias, PFD, pump, CMFB and filter, fitted behavioural oscillator and divider", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py RUN_FOLDER LABEL PLOT_FOLDER")
    spec, label, folder = spec_folder(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    summary = json.loads(run_file(spec, "loop/typical/loop_summary.json").read_text())
    ring = band_edges(run_file(spec, "ring/typical/run.log"))
    folder.mkdir(exist_ok=True)
    tuning(summary, ring, label, folder)
    lock_transient(summary, label, folder)


if __name__ == "__main__":
    main()
