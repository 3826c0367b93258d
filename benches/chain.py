#!/usr/bin/env python3
"""The chain deck's band ends in two ngspice processes side by side: bands 0 to 2 and bands 3 to 7, about
190 ns of band ends each at typical. Each process runs benches/chain.sp as written, with its first and last
band set, and the band figures of the two are joined: count_ok is 1 only when every band's both ends counted
32, each band taken from the process that ran it."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
from blocks import RunFailed  # noqa: E402

DECK = ROOT / "benches" / "chain.sp"
BANDS = 8
SPLIT = 3
PARTS = (("chain_lower", 0, SPLIT - 1), ("chain_upper", SPLIT, BANDS - 1))
BAND_FIGURES = ("band_ok", "ring_f_lo", "ring_f_hi", "fb_cycles_lo", "fb_cycles_hi")
# the deck's own models, supplies' defaults and cells, which signoff's header and netlist replace
OWN_LINE = re.compile(r"^\s*(\.lib\s|\.include\s|\.param\s+vdd\s*=|\.end\s*$)", re.IGNORECASE)


def deck_body(text, first, last):
    """The deck's circuit and control without its title and own models and cells, for bands first to last."""
    lines = text.splitlines()[1:]
    body = [line for line in lines if not OWN_LINE.match(line)]
    bands = [index for index, line in enumerate(body) if re.match(r"^\.param\s+first_band=", line)]
    if len(bands) != 1:
        raise RunFailed(f"{DECK.name}: {len(bands)} lines set first_band, not one")
    body[bands[0]] = f".param first_band={first} last_band={last}"
    return "\n".join(body)


def join(parts):
    """The figures of the whole chain from each part's (first, last, values)."""
    figures = {}
    for first, last, found in parts:
        for band in range(first, last + 1):
            for name in BAND_FIGURES:
                key = f"{name}_{band}"
                if key not in found:
                    raise RunFailed(f"bands {first} to {last}: no {key}")
                figures[key] = found[key]
        if "steps_per_cycle_min" not in found:
            raise RunFailed(f"bands {first} to {last}: no steps_per_cycle_min")
    covered = sorted(band for first, last, _ in parts for band in range(first, last + 1))
    if covered != list(range(BANDS)):
        raise RunFailed(f"the parts cover bands {covered}, not each of 0 to {BANDS - 1} once")
    figures["count_ok"] = int(all(figures[f"band_ok_{band}"] == 1 for band in range(BANDS)))
    figures["ring_fmin_ghz"] = figures["ring_f_lo_0"]
    figures["ring_fmax_ghz"] = max(figures[f"ring_f_hi_{band}"] for band in range(BANDS))
    figures["steps_per_cycle_min"] = min(found["steps_per_cycle_min"] for _, _, found in parts)
    return figures


def main():
    where = blocks.corner()
    loop.line_buffered_children()
    text = DECK.read_text()

    def run(part):
        name, first, last = part
        log, cpu = blocks.ngspice(where, name, deck_body(text, first, last))
        return first, last, blocks.values(log), cpu

    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        done = list(pool.map(run, PARTS))
    figures = join([(first, last, found) for first, last, found, _ in done])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for (name, _, _), (_, _, _, cpu) in zip(PARTS, done):
        print(f"cpu_{name}_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, OSError) as problem:
        print(f"chain bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
