#!/usr/bin/env python3
"""Runs the loop bench at typical over fixed-seed mismatch samples and records each sample's figures."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from bias_grid import commit_name, netlist_kinds, write_doc  # noqa: E402

DOC = ROOT / "doc" / "crossings.md"
START = "<!-- loop-mismatch start -->"
END = "<!-- loop-mismatch end -->"
FIGURES = ("locked", "logic_locked", "spe_ps", "spur_dbc", "cmfb_on_ns", "model_error_pct", "start_ring_ppm",
           "drift_ps_cycle", "cpu_s")
FIGURE = re.compile(r"(?m)^([a-z_]+) = (\S+)\s*$")
FAILED = re.compile(r"(?m)^loop bench failed: (.*)$")


def read_sample(text):
    """The figures of one sample's command.log, or the reason it gave none."""
    if text is None:
        return None, "no log"
    failed = FAILED.search(text)
    if failed:
        return None, failed.group(1).strip()
    found = {}
    for name, value in FIGURE.findall(text):
        if name in FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                return None, f"{name} = {value} is not a number"
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return None, f"no {', '.join(missing)}"
    return found, ""


def sample_logs(folder):
    """command.log of each mismatch sample under a signoff sim folder, by sample number."""
    logs = {}
    for path in sorted(folder.glob("spec/loop/typical_sample_*/command.log")):
        number = re.search(r"_sample_(\d+)$", path.parent.name)
        if number:
            logs[int(number.group(1))] = path.read_text(errors="replace")
    return logs


def table(results, commit, kinds):
    lines = ["## Whole loop under mismatch", "",
             f"`make loop-mismatch` on {commit}: the `loop` bench at typical on the {' and '.join(kinds)} netlists "
             "that `signoff sim` handed it, one fixed-seed mismatch sample a run, each deck of a sample drawing its own mismatch. `start_ring_ppm` is the whole "
             "loop's own ring against 3.2 GHz in the check's start run.", "",
             "| Sample | Start | locked | logic_locked | spe_ps | spur_dbc | cmfb_on_ns | model_error_pct | "
             "start_ring_ppm | drift_ps_cycle | CPU (min) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for number, (found, reason) in sorted(results.items()):
        if found is None:
            lines.append(f"| {number} | failed: {reason} |" + " |" * 9)
            continue
        lines.append(f"| {number} | solved | {found['locked']:.0f} | {found['logic_locked']:.0f} | "
                     f"{found['spe_ps']:.1f} | {found['spur_dbc']:.1f} | {found['cmfb_on_ns']:.0f} | "
                     f"{found['model_error_pct']:.1f} | {found['start_ring_ppm']:+.0f} | "
                     f"{found['drift_ps_cycle']:.2f} | {found['cpu_s'] / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--out", default="build/loop_mismatch")
    arguments = parser.parse_args()

    folder = ROOT / arguments.out
    command = ["signoff", "sim", "signoff/lunaquad.toml", "loop", "--corner", "typical",
               "--samples", str(arguments.samples), "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT)
    logs = sample_logs(folder)
    results = {number: read_sample(logs.get(number)) for number in range(1, arguments.samples + 1)}
    try:
        kinds = netlist_kinds(folder / "netlists")
        unread = ""
    except (OSError, ValueError) as error:
        kinds, unread = ["unread"], str(error)
    block = table(results, commit_name(), kinds)
    print(block)
    write_doc(DOC, block, START, END)
    failed = [number for number, (found, _) in results.items() if found is None or found["locked"] != 1]
    if unread:
        print(f"the netlists that signoff handed the bench could not be read: {unread}")
        return 1
    if failed or done.returncode:
        print(f"samples not locked or without figures: {failed}; signoff sim exit {done.returncode}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
