#!/usr/bin/env python3
"""Solves the operating point of every block deck and of the whole loop at the ends of every range."""
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lunaquad.toml"
DOC = ROOT / "doc" / "crossings.md"
START = "<!-- bias-grid start -->"
END = "<!-- bias-grid end -->"

# RANGE ENDS
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [(2.375, 1.14), (2.625, 1.26)]
TEMPERATURES = [-40, 27, 125]
PASSIVES = ["wcs", "bcs"]
CELLS = ["bias", "pfd", "charge_pump", "cmfb", "loop_filter", "ring_vco", "cml_divider", "level_shifter", "tspc_counter",
         "clock_buffer"]
HBTS = ["wcs", "bcs"]
VBG_LOW, VBG_HIGH = 0.95, 1.15


@dataclass
class Deck:
    name: str
    path: str  # a bench deck, or None for the whole loop
    setup: list = field(default_factory=list)  # control lines before op
    vbg: str = ""  # the bias cell's vbg node, where the deck holds the cell


@dataclass
class Point:
    process: str
    vdd: float
    vdd_lv: float
    temp: int
    res: str
    cap: str
    hbt: str

    @property
    def name(self):
        return f"{self.process}_{self.vdd}_{self.temp}_res-{self.res}_cap-{self.cap}_hbt-{self.hbt}"


def decks():
    # The bias deck ramps its supply from 0 V, so the pulse is held at vdd for the operating point.
    found = [Deck("bias", "benches/bias.sp", ["alter @vsupply[pulse] = [ {vdd} {vdd} 0 1n 1n 1 2 ]"], "xbias.vbg")]
    for vcm, vd in itertools.product([0.6, 1.45, 2.4], [-0.6, 0.6]):
        setup = [f"alterparam vd = {vd}", "reset", f"alter vcm dc = {vcm}"]
        found.append(Deck(f"ring vcm {vcm} vd {vd}", "benches/ring.sp", setup, "xbias.vbg"))
    found.append(Deck("divider", "benches/divider.sp"))
    found.append(Deck("chain", "benches/chain.sp"))
    found.append(Deck("buffer", "benches/buffer.sp"))
    found.append(Deck("loop", None, [], "xpll.xbias.vbg"))
    return found


def points():
    return [Point(process, vdd, vdd_lv, temp, res, cap, hbt)
            for process, (vdd, vdd_lv), temp, res, cap, hbt
            in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES, PASSIVES, HBTS)]


def solver_options():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


# DECK TEXT
def circuit(deck_path):
    """The deck's netlist without its title, corner libraries, control block and .end."""
    lines = deck_path.read_text().splitlines()[1:]
    body = []
    in_control = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
            continue
        if word.startswith(".endc"):
            in_control = False
            continue
        if in_control or word.startswith(".lib") or word == ".end":
            continue
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {(deck_path.parent / include.group(1)).resolve()}"
        body.append(line)
    if in_control:
        raise ValueError(f"{deck_path}: .control without .endc")
    return "\n".join(body)


def loop_circuit():
    """The whole loop as the loop bench starts it (band 4, code 8, lines held at 1.45 V), with every cell."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    cells = "".join(f".include {ROOT / 'spice' / name}.spice\n" for name in CELLS)
    text = loop.loop_deck({"vdd_lv": 1.2, "dir": Path(".")}, 4, 8, 1.45, 0.0, [], 1e-9)
    return cells + text.split(".control", 1)[0]


def deck_text(deck, point, body, models, options):
    corner_libs = [("cornerMOSlv.lib", f"mos_{point.process}"), ("cornerMOShv.lib", f"mos_{point.process}"),
                   ("cornerRES.lib", f"res_{point.res}"), ("cornerCAP.lib", f"cap_{point.cap}"),
                   ("cornerHBT.lib", f"hbt_{point.hbt}"), ("cornerDIO.lib", "dio_tt")]
    header = [f"* bias grid, {deck.name} at {point.name}"]
    header += [f".lib {models}/{library} {section}" for library, section in corner_libs]
    header += [f".include {models}/sg13g2_bondpad.lib",
               f".option seed=1 {options}".rstrip(),
               f".temp {point.temp}",
               f".param vdd={point.vdd} vdd_lv={point.vdd_lv}"]

    # The corner supplies go after the deck as well, because the last .param wins.
    control = [".control", "set num_threads=1"]
    control += [line.format(vdd=point.vdd, vdd_lv=point.vdd_lv) for line in deck.setup]
    control += ["op"]
    if deck.vbg:
        control += [f"let vbg = v({deck.vbg})", "print vbg"]
    control += ["echo bias-grid point done", ".endc"]
    tail = [f".param vdd={point.vdd} vdd_lv={point.vdd_lv}"]
    return "\n".join(header + [body] + tail + control + [".end", ""])


# LOG CHECK
FAILURES = re.compile(r"trouble with|could not be simulated|timestep too small|singular matrix|"
                      r"no convergence|simulation\(s\) aborted|^\s*error", re.IGNORECASE | re.MULTILINE)
VBG = re.compile(r"^vbg\s*=\s*(\S+)\s*$", re.MULTILINE)


def check_log(text, has_bias):
    """Returns (converged, through transient op, reason) for one point's ngspice output."""
    if text is None or "bias-grid point done" not in text:
        return False, False, "no complete log"
    through_tran = "Transient op started" in text
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())].strip()
        return False, through_tran, line
    if has_bias:
        found = VBG.findall(text)
        if len(found) != 1:
            return False, through_tran, "no vbg"
        try:
            vbg = float(found[0])
        except ValueError:
            return False, through_tran, f"vbg {found[0]}"
        if not VBG_LOW <= vbg <= VBG_HIGH:
            return False, through_tran, f"vbg {vbg:.3f} V"
    return True, through_tran, ""


# RUNS
def run_point(deck, point, body, folder, models, options):
    stem = f"{deck.name.replace(' ', '_')}__{point.name}"
    (folder / f"{stem}.sp").write_text(deck_text(deck, point, body, models, options))
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    converged, through_tran, reason = check_log(log, bool(deck.vbg))
    if done.returncode != 0 and converged:
        converged, reason = False, f"ngspice exit {done.returncode}"
    return deck.name, point.name, converged, through_tran, reason


def table(results, deck_names, commit):
    lines = ["## Bias operating point at the range ends", "",
             f"Schematic operating points from `make bias-grid` on {commit}. Each point is solved from nothing "
             "at one end of every range (process, supplies, temperature, resistor, capacitor and HBT corner), "
             f"with the bias in its running state (vbg from {VBG_LOW} to {VBG_HIGH} V) where the deck holds it. "
             "A point counts as failed on any ngspice error.", "",
             "| Deck | Points | Converged | Through transient op | Failed |",
             "|---|---|---|---|---|"]
    for name in deck_names:
        rows = [row for row in results if row[0] == name]
        converged = sum(1 for row in rows if row[2])
        through_tran = sum(1 for row in rows if row[2] and row[3])
        failed = ", ".join(f"`{row[1]}`" for row in rows if not row[2]) or "none"
        lines.append(f"| `{name}` | {len(rows)} | {converged} | {through_tran} | {failed} |")
    return "\n".join(lines)


def write_doc(path, block, start=START, end=END):
    text = path.read_text() if path.exists() else ""
    section = f"{start}\n{block}\n{end}"
    if start in text and end in text and text.index(start) < text.index(end):
        text = text[:text.index(start)] + section + text[text.index(end) + len(end):]
    else:
        text = text.rstrip("\n") + "\n\n" + section + "\n"
    path.write_text(text)


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/bias_grid")
    parser.add_argument("--decks", nargs="*", help="a subset of the decks by name, for a rerun")
    parser.add_argument("--points", help="a regular expression on point names, for a rerun")
    arguments = parser.parse_args()

    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    options = solver_options()
    chosen = [deck for deck in decks() if not arguments.decks or deck.name in arguments.decks]
    grid = [point for point in points() if not arguments.points or re.search(arguments.points, point.name)]
    if not chosen or not grid:
        sys.exit("no deck or no point selected")

    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    bodies = {deck.path: circuit(ROOT / deck.path) if deck.path else loop_circuit() for deck in chosen}

    # RUN EVERY POINT
    jobs = [(deck, point) for deck in chosen for point in grid]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run_point(job[0], job[1], bodies[job[0].path], folder, models,
                                                      options), jobs))

    failed = [row for row in results if not row[2]]
    for deck_name, point_name, _, _, reason in failed:
        print(f"FAILED {deck_name} at {point_name}: {reason}")
    block = table(results, [deck.name for deck in chosen], commit_name())
    print(block)

    # A partial run leaves the document alone.
    if not arguments.decks and not arguments.points:
        write_doc(DOC, block)
    print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
