#!/usr/bin/env python3
"""Solves the operating point of every deck that carries the bias cell, and of the other block decks, at the
ends of every range, on the netlists that signoff hands the benches."""
import argparse
import contextlib
import io
import itertools
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lunaquad.toml"
DOC = ROOT / "doc" / "crossings.md"
START = "<!-- bias-grid start -->"
END = "<!-- bias-grid end -->"
PROBE_CORNER = "typical"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import loop  # noqa: E402
import loop_noise  # noqa: E402
import ring_noise  # noqa: E402

# RANGE ENDS
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [(2.375, 1.14), (2.625, 1.26)]
TEMPERATURES = [-40, 27, 125]
PASSIVES = ["wcs", "bcs"]
HBTS = ["wcs", "bcs"]
VBG_LOW, VBG_HIGH = 0.95, 1.15

# the kit's diode corners, as signoff picks them for each process
DIODES = {"ss": "dio_ss", "ff": "dio_ff"}

# LOCK POINT OF THE MODEL AND LOOP DECKS
# The benches take these from each corner's own measurements. The typical ones (model bench at typical:
# vcm_ref, the lock control, band 6 and code 7 at 3.2 GHz) serve at every range end, since an operating
# point from nothing depends on them only through source values near these.
VCM, VD, BAND, CODE = 1.45, -0.04, 6, 7
FIT = (1.0, 0.2, 0.0)  # ring frequency over 3.2 GHz against vd, about 640 MHz/V
PORT = {"cself": 27e-15, "cmutual": 0.0, "ip": 0.0, "in": 0.0}
DIVIDER_SWING, DIVIDER_RAMP = 0.37, 41e-12  # first divider output, typical


@dataclass
class Deck:
    name: str
    bench: str  # the bench whose netlist the deck runs on
    setup: list = field(default_factory=list)  # control lines before op
    vbg: str = ""  # the bias cell's vbg node, where the deck holds the cell running
    build: Optional[Callable] = None  # a command bench's deck body for a corner, or None for a deck bench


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


# COMMAND BENCH DECKS
def ring_first(name):
    """The band and control of the first analysis of one of the model bench's ring decks."""
    for job, points, _, leaks in blocks.ring_jobs(VCM):
        if job == name:
            return (4, leaks[0]) if leaks else points[0]
    raise KeyError(name)


def divider_count(where):
    high = where["vdd"]
    return blocks.count_circuit(high - DIVIDER_SWING, high, DIVIDER_RAMP)


def ring_group(name):
    def build(where):
        (points, first, leaks), = [(points, first, leaks) for job, points, first, leaks in blocks.ring_jobs(VCM)
                                   if job == name]
        return blocks.ring_group(where, VCM, points, first, name, leaks)
    return build


def settling(where):
    logic = {"library": where["logic"], "band": BAND, "code": CODE, "rate": loop.RATE}
    return loop.settling_run(where, CODE, VCM, VD, FIT, PORT, {}, logic)


# The ring's held bias point and the crossing levels of the divider chain, as the jitter bench takes them
# from its transients at typical: a swing of about 0.4 V below the supply, i_p - i_n at its crossing.
RING_SWING, RING_CROSSING = 0.4, 0.2
SECOND_CROSSING = 0.2


def held_ring(where):
    high = where["vdd"]
    held = {"ring_i_p": high - RING_CROSSING, "ring_i_n": high - RING_CROSSING, "ring_q_p": high,
            "ring_q_n": high - RING_SWING}
    weights = dict.fromkeys(ring_noise.RING_NODES, 1e12)
    return ring_noise.noise_deck(VCM, BAND, VD, held, weights, where["dir"] / "ring_noise.raw")


def chain_levels(where):
    return {"ring": where["vdd"] - RING_CROSSING, "second": where["vdd"] - SECOND_CROSSING}


def jitter_decks():
    """The jitter bench's own decks that carry the bias cell, besides those of its model part."""
    def stages(name, make):
        def build(where):
            (stage,) = [stage for stage in make(where) if stage["name"] == name]
            return loop_noise.stage_deck(where, stage)[0]
        return build

    sensitivity = dict.fromkeys(ring_noise.SLOW_NETS, 1e9)
    return [
        Deck("jitter_gain", "jitter", [], "xbias.vbg",
             lambda where: loop_noise.gain_deck(where, VCM, VD, CODE, loop_noise.gain_schedule(), blocks.PFD_STEP)[0]),
        Deck("ring_kick", "jitter", blocks.set_point(BAND, VD), "xbias.vbg",
             lambda where: ring_noise.kick_deck(VCM, BAND, VD, [1e-9], 0.25e-15, 2e-9, where["dir"] / "kick.txt")),
        Deck("ring_noise_point", "jitter", blocks.set_point(BAND, VD), "xbias.vbg", held_ring),
        Deck("ring_fm", "jitter", blocks.set_point(BAND, VD), "xbias.vbg",
             lambda where: ring_noise.fm_deck(VCM, BAND, VD, sensitivity, where["dir"] / "fm.raw")),
        Deck("pump_noise", "jitter", blocks.set_code(CODE, 1, 1), "xbias.vbg",
             lambda where: loop_noise.pump_deck(where, VCM, VD, CODE)[0]),
        Deck("filter_noise", "jitter", [], "xbias.vbg", lambda where: loop_noise.filter_deck(where, VCM, VD, CODE)[0]),
        Deck("chain_noise", "jitter", [], "xbias.vbg",
             lambda where: loop_noise.chain_deck(where, chain_levels(where))[0]),
        *[Deck(f"stage_{name}", "jitter", [], "xbias.vbg",
               stages(name, lambda where: loop_noise.shifter_stages(where["netlist"], chain_levels(where))))
          for name in ("shifter_xn", "shifter_yn", "shifter_out")],
    ]


def command_decks():
    """The decks of the model and loop benches that carry the bias cell, with the deck name that the bench
    gives each. At the operating point divider_ring stands for the loop bench's ring_start too,
    settling_start for settling, and loop_start for the check and the whole loop."""
    lower, upper = ring_first("ring_lower"), ring_first("ring_upper")
    return [
        Deck("bias_op", "model", [], "xbias.vbg", blocks.reference_level),
        Deck("bias_settle", "model", [], "", blocks.bias_settle),
        Deck("ring_lower", "model", blocks.set_point(*lower), "xbias.vbg", ring_group("ring_lower")),
        Deck("ring_upper", "model", blocks.set_point(*upper), "xbias.vbg", ring_group("ring_upper")),
        Deck("filter_ac", "model", [], "xdm.xbias.vbg", lambda where: blocks.filter_values(where, VCM)),
        Deck("cmfb_sweep", "model", [], "xbias.vbg", lambda where: blocks.cmfb_window(where, VCM)),
        Deck("presets", "model", [], "xbias.vbg", lambda where: blocks.presets(where, VCM)),
        Deck("pump_codes", "model", blocks.set_code(0, 1, 0), "xbias.vbg",
             lambda where: blocks.pump_codes(where, VCM, VD)),
        Deck("pfd_pump", "model", [], "xbias.vbg", lambda where: blocks.pfd_charge(where, VCM, VD)),
        Deck("divider_ring", "model", blocks.set_point(BAND, VD), "xbias.vbg",
             lambda where: blocks.divider_delay(where, VCM, BAND, VD)),
        Deck("divider_count", "model", [], "xbias.vbg", divider_count),
        Deck("settling_start", "loop", [], "xpll.xbias.vbg", settling),
        Deck("loop_start", "loop", [], "xpll.xbias.vbg",
             lambda where: loop.transistor_start(where, BAND, CODE, VCM, VD)),
        *jitter_decks(),
    ]


def decks():
    # The bias deck ramps its supply from 0 V, so the pulse is held at vdd for the operating point.
    found = [Deck("bias", "bias", ["alter @vsupply[pulse] = [ {vdd} {vdd} 0 1n 1n 1 2 ]"], "xbias.vbg")]
    for vcm, vd in itertools.product([0.6, 1.45, 2.4], [-0.6, 0.6]):
        setup = [f"alterparam vd = {vd}", "reset", f"alter vcm dc = {vcm}"]
        found.append(Deck(f"ring vcm {vcm} vd {vd}", "ring", setup, "xbias.vbg"))
    found.append(Deck("quad", "quad", [], "xbias.vbg"))
    found.append(Deck("ring_top", "ring_top", [], "xbias.vbg"))
    found.append(Deck("pfd_gain", "pfd_gain", [], "xbias.vbg"))
    found.append(Deck("cmfb_release", "cmfb_release", [], "xbias.vbg"))
    found += [Deck(name, name) for name in ("divider", "chain", "buffer", "pump", "cmfb", "pfd")]
    found += command_decks()
    return found


def points():
    return [Point(process, vdd, vdd_lv, temp, res, cap, hbt)
            for process, (vdd, vdd_lv), temp, res, cap, hbt
            in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES, PASSIVES, HBTS)]


# NETLISTS FROM SIGNOFF
def benches(config=CONFIG):
    with open(config, "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}


def without_control(text, folder, control=()):
    """Deck lines with every control block replaced by control once and relative includes made absolute."""
    lines, inside, placed = [], False, False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            if inside:
                raise ValueError("a .control inside a .control block")
            inside = True
            if not placed:
                lines += list(control)
                placed = True
            continue
        if word.startswith(".endc"):
            if not inside:
                raise ValueError(".endc without .control")
            inside = False
            continue
        if inside or word == ".end":
            continue
        include = re.match(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", line, re.IGNORECASE)
        if include and not include.group(2).startswith(("/", "$")):
            line = f".{include.group(1)} {(Path(folder) / include.group(2)).resolve()}{include.group(3)}"
        lines.append(line)
    if inside:
        raise ValueError(".control without .endc")
    return lines


def probe_deck(deck_path):
    """A bench deck whose control block is a single op, for signoff to netlist at one corner."""
    control = [".control", "op", "echo probe_done = 1", ".endc"]
    lines = without_control(deck_path.read_text(), deck_path.parent, control)
    return "\n".join(lines + [".end", ""])


# Command benches that run one deck of their own, whose operating point the grid solves as a deck
COMMAND_DECKS = {"chain": "benches/chain.sp"}


def probe_config(folder, deck_benches, command_benches, config=CONFIG):
    """A configuration that adds to config one probe bench for each bench, with the same cells."""
    found = benches(config)
    text = [f'include = ["{config.relative_to(ROOT)}"]', ""]
    for name in deck_benches:
        bench = found[name]
        probe = folder / f"{name}.sp"
        probe.write_text(probe_deck(ROOT / bench.get("deck", COMMAND_DECKS.get(name, ""))))
        text += ["[[bench]]", f'name = "grid_{name}"', f'deck = "{probe}"', f"cell = {cells_of(bench)}", ""]
    for name in command_benches:
        text += ["[[bench]]", f'name = "grid_{name}"', 'command = "python3 scripts/bias_grid.py --probe"',
                 f"cell = {cells_of(found[name])}", ""]
    return "\n".join(text)


def cells_of(bench):
    cells = bench.get("cell", [])
    return "[" + ", ".join(f'"{cell}"' for cell in ([cells] if isinstance(cells, str) else cells)) + "]"


def probe():
    """The probe bench's command: the netlist that signoff hands the bench must hold subcircuits."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print("bias grid probe: no SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    count = len(re.findall(r"(?im)^\s*\.subckt\s", Path(netlist).read_text(errors="replace")))
    print(f"probe_subckts = {count}")
    return 0 if count else 1


def netlists(folder, deck_benches, command_benches, jobs):
    """Runs the probe benches through signoff at the probe corner and returns, for each bench, the header
    lines, the netlist and the deck text that signoff wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "probe.toml"
    config.write_text(probe_config(folder, deck_benches, command_benches))
    names = [f"grid_{name}" for name in [*deck_benches, *command_benches]]
    out = folder / "sim"
    done = subprocess.run(["signoff", "sim", str(config), *names, "--corner", PROBE_CORNER, "--out", str(out),
                           "-j", str(jobs)], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    found = {}
    for name in deck_benches:
        run = out / "spec" / f"grid_{name}" / PROBE_CORNER / "run.sp"
        if not run.is_file():
            raise FileNotFoundError(f"signoff wrote no {run} (see {folder / 'sim.log'})")
        found[name] = split_run(run.read_text(), run.parent)
    for name in command_benches:
        run = out / "spec" / f"grid_{name}" / PROBE_CORNER
        header, netlist = run / "header.spice", run / "cells.spice"
        for path in (header, netlist):
            if not path.is_file():
                raise FileNotFoundError(f"signoff wrote no {path} (see {folder / 'sim.log'})")
        found[name] = (header.read_text().splitlines(), netlist, "")
    spiceinit = out / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise FileNotFoundError(f"signoff wrote no {spiceinit}")
    return found, spiceinit.read_text(), netlist_kinds(out / "netlists")


def netlist_kinds(folder):
    """What signoff handed the benches: "schematic" for NAME.schematic.spice, "extracted NAME" for a drawn
    block's NAME.spice, whose first line names its extraction."""
    kinds = set()
    for path in sorted(folder.glob("*.spice")):
        parts = path.name.split(".")
        if len(parts) == 3 and parts[1] == "schematic":
            kinds.add("schematic")
            continue
        first = path.read_text(errors="replace").split("\n", 1)[0]
        if len(parts) != 2 or "extracted" not in first:
            raise ValueError(f"{path.name}: neither a schematic nor an extracted netlist ({first[:60]!r})")
        kinds.add(f"extracted {parts[0]}")
    if not kinds:
        raise FileNotFoundError(f"signoff wrote no netlists in {folder}")
    return sorted(kinds)


def split_run(text, folder):
    """The header lines, the netlist and the rest of a deck as signoff writes it for a deck bench."""
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines)
                if re.match(r"^\s*\.include\s+\S*cells\.spice\s*$", line, re.IGNORECASE)]
    if len(includes) != 1:
        raise ValueError(f"{len(includes)} includes of cells.spice where signoff writes one")
    index = includes[0]
    netlist = (Path(folder) / lines[index].split()[1]).resolve()
    return lines[:index], netlist, "\n".join(lines[index + 1:])


# DECK TEXT
def point_header(lines, point):
    """signoff's header for one corner, rewritten for a point: corner libraries, temperature and supplies."""
    sections = {"cornerMOSlv.lib": f"mos_{point.process}", "cornerMOShv.lib": f"mos_{point.process}",
                "cornerRES.lib": f"res_{point.res}", "cornerCAP.lib": f"cap_{point.cap}",
                "cornerHBT.lib": f"hbt_{point.hbt}", "cornerDIO.lib": DIODES.get(point.process, "dio_tt")}
    values = {"temp": point.temp, "vdd": point.vdd, "vdd_lv": point.vdd_lv}
    seen = {}
    header = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = None
        if words[0].lower() == ".lib" and len(words) == 3 and Path(words[1]).name in sections:
            key = Path(words[1]).name
            line = f".lib {words[1]} {sections[key]}"
        elif words[0].lower() == ".temp" and len(words) == 2:
            key = "temp"
            line = f".temp {point.temp}"
        else:
            assignment = re.match(r"^\.param\s+(vdd|vdd_lv)\s*=\s*\S+\s*$", line.strip(), re.IGNORECASE)
            if assignment:
                key = assignment.group(1).lower()
                line = f".param {key}={values[key]}"
        if key:
            seen[key] = seen.get(key, 0) + 1
        header.append(line)
    missing = [key for key in [*sections, *values] if seen.get(key) != 1]
    if missing:
        raise ValueError(f"header: {', '.join(missing)} not found exactly once")
    return header


def point_deck(deck, point, source):
    """One point's deck: the bench's deck on signoff's netlist under the point's header, solved by op."""
    header, netlist, body = source
    control = [".control", "set num_threads=1"]
    control += [line.format(vdd=point.vdd, vdd_lv=point.vdd_lv) for line in deck.setup]
    control += ["op"]
    if deck.vbg:
        control += [f"let vbg = v({deck.vbg})", "print vbg"]
    control += ["echo bias-grid point done", ".endc"]
    lines = [f"* bias grid, {deck.name} at {point.name}", *point_header(header, point), f".include {netlist}"]
    lines += without_control(body, Path(netlist).parent)

    # The point's supplies go last as well, because the last .param wins over a deck's own.
    lines += [f".param vdd={point.vdd}", f".param vdd_lv={point.vdd_lv}"]
    return "\n".join(lines + control + [".end", ""])


class Captured(Exception):
    pass


def captured(deck, where):
    """The first deck text that a bench function hands to ngspice, taken before it runs."""
    texts = []

    def record(_, name, body):
        texts.append((name, body))
        raise Captured(name)

    saved = blocks.ngspice, loop.ngspice
    blocks.ngspice = loop.ngspice = record
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            deck.build(where)
    except Captured:
        pass
    finally:
        blocks.ngspice, loop.ngspice = saved
    if not texts:
        # a builder that returns the deck body itself
        body = deck.build(where)
        if not isinstance(body, str):
            raise RuntimeError(f"{deck.name}: the bench handed no deck to ngspice")
        return deck.name, body
    return texts[0]


def command_source(deck, point, source, folder, logic=""):
    header, netlist, _ = source
    where = {"dir": folder, "header": str(folder / "header.spice"), "netlist": str(netlist), "vdd": point.vdd,
             "vdd_lv": point.vdd_lv, "temp": point.temp, "name": point.name, "logic": logic}
    name, body = captured(deck, where)
    if name != deck.name:
        raise RuntimeError(f"{deck.name}: the bench ran {name} first")
    return header, netlist, body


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
def run_point(deck, point, text, folder):
    stem = f"{deck.name.replace(' ', '_')}__{point.name}"
    (folder / f"{stem}.sp").write_text(text)
    with open(folder / f"{stem}.log", "w") as out:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / f"{stem}.log").read_text(errors="replace")
    converged, through_tran, reason = check_log(log, bool(deck.vbg))
    code = os.waitstatus_to_exitcode(status)
    if code != 0 and converged:
        converged, reason = False, f"ngspice exit {code}"
    return deck.name, point.name, converged, through_tran, reason, usage.ru_utime + usage.ru_stime


def table(results, deck_names, commit, summary=""):
    lines = ["## Bias operating point at the range ends", "",
             f"Operating points from `scripts/bias_grid.py` (`make bias-grid`) on {commit}. Each deck is built from the header and "
             "netlist that `signoff sim` hands its bench, so a drawn block enters with its extracted netlist. "
             "Each point is solved from nothing by one `op` with the signed `[spice]` options, at one end of "
             "every range (process, supplies, temperature, resistor, capacitor and HBT corner), under the "
             f"header that signoff writes for that corner. Where the deck holds the bias cell running, vbg must "
             f"lie from {VBG_LOW} to {VBG_HIGH} V. A point counts as failed on any ngspice error.", "",
             f"The model and loop decks are built by the benches' own code at the typical lock point (vcm "
             f"{VCM} V, vd {VD} V, band {BAND}, code {CODE}), each in the state of its first analysis. At the "
             "operating point `divider_ring` stands for the loop bench's `ring_start` too, "
             "`settling_start` for `settling`, and `loop_start` for the check and the whole loop. The `pump`, "
             "`cmfb` and `pfd` block decks hold ideal stand-ins for the bias cell, and `bias_settle` starts "
             "in power-down.", "",
             "| Deck | Points | Converged | Through transient op | Failed |",
             "|---|---|---|---|---|"]
    for name in deck_names:
        rows = [row for row in results if row[0] == name]
        converged = sum(1 for row in rows if row[2])
        through_tran = sum(1 for row in rows if row[2] and row[3])
        failed = ", ".join(f"`{row[1]}`" for row in rows if not row[2]) or "none"
        lines.append(f"| `{name}` | {len(rows)} | {converged} | {through_tran} | {failed} |")
    if summary:
        lines += ["", summary]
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
    parser.add_argument("--probe", action="store_true", help="the probe bench's command, run by signoff")
    arguments = parser.parse_args()
    if arguments.probe:
        return probe()

    chosen = [deck for deck in decks() if not arguments.decks or deck.name in arguments.decks]
    grid = [point for point in points() if not arguments.points or re.search(arguments.points, point.name)]
    if not chosen or not grid:
        sys.exit("no deck or no point selected")
    started = time.monotonic()

    # NETLISTS
    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck_benches = sorted({deck.bench for deck in chosen if deck.build is None})
    command_benches = sorted({deck.bench for deck in chosen if deck.build is not None})
    found, spiceinit, kinds = netlists(folder / "netlists", deck_benches, command_benches, arguments.jobs)
    (folder / ".spiceinit").write_text(spiceinit)
    logic = ""
    if any(deck.build is settling for deck in chosen):
        logic, _ = loop.build_logic({"dir": folder})

    # DECKS
    jobs = []
    for deck in chosen:
        for point in grid:
            source = found[deck.bench]
            if deck.build is not None:
                source = command_source(deck, point, source, folder, str(logic))
            jobs.append((deck, point, point_deck(deck, point, source)))

    # RUN EVERY POINT
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run_point(job[0], job[1], job[2], folder), jobs))

    failed = [row for row in results if not row[2]]
    for deck_name, point_name, _, _, reason, _ in failed:
        print(f"FAILED {deck_name} at {point_name}: {reason}")
    cpu = sum(row[5] for row in results)
    wall = time.monotonic() - started
    summary = (f"{len(results)} points over {len(chosen)} decks, {len(results) - len(failed)} converged, on "
               f"{' and '.join(kinds)} netlists: {cpu / 60:.1f} CPU minutes on {arguments.jobs} jobs, "
               f"{wall / 60:.1f} minutes.")
    block = table(results, [deck.name for deck in chosen], commit_name(), summary)
    print(block)

    # A partial run leaves the document alone.
    if not arguments.decks and not arguments.points:
        write_doc(DOC, block)
    print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
