import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def newest_summary(build):
    found = sorted(Path(build).glob("**/loop/typical/loop_summary.json"), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"no loop_summary.json of a typical loop run under {build}; run make loop first")
    return found[-1]


def tuning(summary, folder):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        low, high = summary["extremes_ghz"][f"{band},-0.6"], summary["extremes_ghz"][f"{band},0.6"]
        axes.plot([-0.6, 0.6], [low, high], marker="o", label=f"band {band}")
    points = [-0.6, -0.3, 0.0, 0.3, 0.6]
    axes.plot(points, summary["band_curve_ghz"], "k--", marker="x", label=f"band {summary['band']}, 5 points")
    axes.axhline(3.2, color="grey", linewidth=0.8)
    axes.set_xlabel("differential control vtp - vtn (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"ring_vco tuning, schematic with wire loads, {summary['corner']}")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "tuning_curves.png")


def lock_transient(summary, folder):
    trajectory = summary["trajectory"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot([t * 1e6 for t in trajectory["time"]], trajectory["vd"])
    top.set_ylabel("vcp - vcn (V)")
    top.grid(alpha=0.3)
    bottom.plot([t * 1e6 for t in trajectory["ref_edges"]], [e * 1e12 for e in trajectory["errors"]], marker=".")
    bottom.set_ylabel("PFD phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"transistor loop, 0.5 ns step at 3.2 GHz, schematic, {summary['corner']}")
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png")


def main():
    build, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(exist_ok=True)
    summary = json.loads(newest_summary(build).read_text())
    tuning(summary, folder)
    lock_transient(summary, folder)


if __name__ == "__main__":
    main()
