#!/usr/bin/env python3
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
from budget import tables  # noqa: E402
from blocks import F_REF, RunFailed  # noqa: E402
from measure import edges, fit, noise  # noqa: E402

ESTIMATE = "estimates from simulated sensitivities and device noise"

# GAIN NEAR LOCK
# fb minus ref of each reference cycle: two coincident cycles to settle, a 5 ps grid over the range in
# which a loop within the specification's static phase error sits, and the two long offsets of the
# large-signal gain. A cycle's charge does not depend on the cycle before (the same offsets in rising
# and falling order agreed within 0.01 fC at slow), so the grid may be run in any order.
SETTLE_CYCLES = 2
GRID_STEP = 5e-12
GRID_REACH = 80e-12
LARGE_OFFSET = 300e-12
SPAN = 10e-12                          # slope taken over the zero offset +-SPAN
STEP_LIMIT = 0.05                      # relative change of the slope when the step is halved


def gain_schedule():
    """Offsets from zero outwards, in alternating signs."""
    grid = [0.0]
    for index in range(1, round(GRID_REACH / GRID_STEP) + 1):
        grid += [index * GRID_STEP, -index * GRID_STEP]
    return [0.0] * SETTLE_CYCLES + grid + [LARGE_OFFSET, -LARGE_OFFSET]


def gain_deck(where, vcm, vd, code, offsets, step):
    return blocks.pfd_deck(where, vcm, vd, offsets, first=5e-9, code=code, step=step)


def cycles(where, offsets, signals, first=5e-9):
    """Net differential charge, (into vcp - into vcn) / 2, and the up and dn pulse widths of every cycle."""
    data, ref, into_p, into_n = blocks.pfd_cycles(where, signals, offsets)
    time = data["scale"]
    half = where["vdd_lv"] / 2
    period = 1 / F_REF
    if np.any(np.abs(ref - (first + np.arange(len(offsets)) * period + blocks.EDGE / 2)) > 20e-12):
        raise RunFailed("pfd_pump: reference edges off their schedule")
    net = (into_p - into_n) / 2

    widths = {}
    for node in ("v(up)", "v(dn)"):
        starts, lengths = fit.pulses(time, data[node], half)
        found = []
        for edge in ref:
            near = np.abs(starts - edge) < 0.2 * period
            if np.count_nonzero(near) != 1:
                raise RunFailed(f"pfd_pump: no single {node} pulse at the reference edge {edge * 1e9:.2f} ns")
            found.append(float(lengths[near][0]))
        widths[node] = np.array(found)
    return net, widths["v(up)"], widths["v(dn)"]


def _sorted(offsets, *columns):
    offsets = np.asarray(offsets, float)
    arrays = [np.asarray(column, float) for column in columns]
    if any(array.shape != offsets.shape for array in arrays) or offsets.size < 2:
        raise ValueError("offsets and values must be equal arrays of two points or more")
    if not all(np.all(np.isfinite(array)) for array in (offsets, *arrays)):
        raise ValueError("a value is not finite")
    order = np.argsort(offsets, kind="stable")
    offsets = offsets[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("an offset is repeated")
    return offsets, [array[order] for array in arrays]


def zero_offset(offsets, net):
    """Offset at which the net charge of a cycle crosses zero, by linear interpolation.

    The charge must rise with the offset (fb lagging pumps into vcp) and cross zero exactly once."""
    offsets, (net,) = _sorted(offsets, net)
    if net[-1] <= net[0]:
        raise ValueError("the net charge falls as fb lags: swapped sign")
    above = net > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise ValueError(f"the net charge crosses zero {changes.size} times where once was expected")
    index = changes[0]
    share = -net[index] / (net[index + 1] - net[index])
    return float(offsets[index] + share * (offsets[index + 1] - offsets[index]))


def slope_about(offsets, net, centre, span=SPAN):
    """Net charge a cycle per second of offset between centre - span and centre + span (A)."""
    offsets, (net,) = _sorted(offsets, net)
    if centre - span < offsets[0] or centre + span > offsets[-1]:
        raise ValueError("the span about the zero offset leaves the measured offsets")
    slope = float((np.interp(centre + span, offsets, net) - np.interp(centre - span, offsets, net)) / (2 * span))
    if slope <= 0:
        raise ValueError("the net charge falls as fb lags: swapped sign")
    return slope


def on_time(offsets, up, dn, centre):
    """Longer of the up and dn pulses at the offset centre: how long the pump's mirrors reach the lines."""
    offsets, (up, dn) = _sorted(offsets, up, dn)
    if not offsets[0] <= centre <= offsets[-1]:
        raise ValueError("the zero offset lies outside the measured offsets")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("a pulse width is not positive")
    return max(float(np.interp(centre, offsets, up)), float(np.interp(centre, offsets, dn)))


def local_schedule(centre):
    """The grid points that cover centre +-SPAN on the 5 ps grid, with one to spare, for the half-step run."""
    base = round(centre / GRID_STEP) * GRID_STEP
    reach = round(SPAN / GRID_STEP) + 1
    grid = [base]
    for index in range(1, reach + 1):
        grid += [base + index * GRID_STEP, base - index * GRID_STEP]
    return [0.0] * SETTLE_CYCLES + grid + [LARGE_OFFSET, -LARGE_OFFSET]


def gain_figures(offsets, net, up, dn):
    """Zero offset, slope about it, on-time and large-signal slope from a schedule of gain_schedule's form:
    settling cycles, the grid, then +LARGE_OFFSET and -LARGE_OFFSET."""
    offsets = np.asarray(offsets, float)
    grid = slice(SETTLE_CYCLES, len(offsets) - 2)
    if len(offsets) < SETTLE_CYCLES + 5 or tuple(offsets[-2:]) != (LARGE_OFFSET, -LARGE_OFFSET):
        raise ValueError("the schedule does not end with the two long offsets")
    ordered, (charge, up_ordered, dn_ordered) = _sorted(offsets[grid], net[grid], up[grid], dn[grid])
    zero = zero_offset(ordered, charge)
    large = (net[-2] - net[-1]) / (2 * LARGE_OFFSET)
    if large <= 0:
        raise ValueError(f"the net charge at +-{LARGE_OFFSET * 1e12:.0f} ps has the wrong sign")
    return {"zero_offset_s": zero, "pd_gain_a": slope_about(ordered, charge, zero),
            "pd_gain_large_a": float(large), "on_time_s": on_time(ordered, up_ordered, dn_ordered, zero),
            "up_width_s": float(np.interp(zero, ordered, up_ordered)),
            "dn_width_s": float(np.interp(zero, ordered, dn_ordered)),
            # the coincident cycles ahead of the grid show whether the deck had settled
            "settle_charge_c": float(np.max(np.abs(net[:SETTLE_CYCLES] - net[SETTLE_CYCLES])))}


def gain_run(where, vcm, vd, code, offsets, step, name):
    folder = where["dir"] / name
    folder.mkdir(exist_ok=True)
    inner = dict(where, dir=folder)
    deck, signals = gain_deck(inner, vcm, vd, code, offsets, step)
    _, cpu = blocks.ngspice(inner, name, deck)
    net, up, dn = cycles(inner, offsets, signals)
    try:
        return gain_figures(offsets, net, up, dn), cpu
    except ValueError as problem:
        raise RunFailed(f"{name}: {problem}") from None


def loop_gain(where, vcm, vd, code):
    """PFD and pump gain near lock, at the bench's step and at half of it, and the pump's on-time in lock.

    The lines are held at the lock voltages and the pump runs at the trimmed code. The second run halves
    the longest step and covers only the grid about the zero offset that the first run found."""
    cpu = {}
    found, cpu["gain"] = gain_run(where, vcm, vd, code, gain_schedule(), blocks.PFD_STEP, "gain")
    half, cpu["gain_half_step"] = gain_run(where, vcm, vd, code, local_schedule(found["zero_offset_s"]),
                                           blocks.PFD_STEP / 2, "gain_half_step")
    change = half["pd_gain_a"] / found["pd_gain_a"] - 1
    figures = dict(found)
    figures |= {"pd_gain_half_step_a": half["pd_gain_a"], "pd_gain_step_change": change,
                "zero_offset_half_step_s": half["zero_offset_s"], "on_time_half_step_s": half["on_time_s"],
                "pd_gain_large_half_step_a": half["pd_gain_large_a"],
                "pd_gain_ratio": found["pd_gain_a"] / found["pd_gain_large_a"]}
    if abs(change) >= STEP_LIMIT:
        raise RunFailed(f"gain near lock: halving the step moved the slope by {change:+.1%} "
                        f"({found['pd_gain_a'] * 1e6:.2f} to {half['pd_gain_a'] * 1e6:.2f} uA)")
    return figures, cpu


# NOISE ANALYSES
# Every .noise runs on ngspice's default solver, since KLU breaks it. Per-device spectra come from
# pts_per_summary and are written with sqrnoise, so every vector is a PSD and the parts of a device add.
NOISE_START = 1e3
NOISE_STOP = 100e6
NOISE_POINTS = 10                      # a decade
NOISE_INPUT = "vnoise_in noise_in 0 dc 0 ac 1\nrnoise_in noise_in 0 1k noisy=0\n"


def noise_lines(output, raw, sweep=None):
    """Control lines of one .noise analysis whose per-device PSDs go to the ASCII rawfile raw."""
    sweep = sweep or f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    return ["destroy all", f"noise {output} vnoise_in {sweep} 1", "setplot noise1", f"write {raw}"]


def pump_deck(where, vcm, vd, code):
    """The pump with up and dn both on, its lines held at the lock voltages by sources whose currents
    give (i_p - i_n) / 2 through current-controlled sources, which are noiseless."""
    body = blocks.pump_circuit(vcm, vd) + NOISE_INPUT
    body += "hsense_p sense_p 0 vline_p 0.5\nhsense_n sense sense_p vline_n -0.5\n"
    raw = where["dir"] / "pump_noise.raw"
    census_raw = where["dir"] / "pump_census.raw"
    control = [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
               *blocks.set_code(code, 1, 1), "op",
               "let half = (i(vline_p) - i(vline_n))/2", "echo pump_half_a = $&half",
               "let common = (i(vline_p) + i(vline_n))/2", "echo pump_common_a = $&common",
               *noise_lines("v(sense)", raw),
               # vbn is reached by every device class of the bias cell: MOS, rppd and HBT
               *noise_lines("v(vbn)", census_raw, "lin 1 1meg 1meg"), ".endc"]
    return body + "\n".join(control), raw, census_raw


def top_instance(device):
    """The top-level instance of a device vector name (n.xpump.xsource_p.nsg13_hv_pmos gives xpump)."""
    return device.split(".")[1] if "." in device else device


def grouped(spectra, groups, default):
    """White and flicker PSDs summed over the devices of each group; groups maps top instances to names."""
    result = {}
    for device, (white, flicker) in spectra.items():
        name = groups.get(top_instance(device), default)
        sums = result.setdefault(name, [np.zeros_like(white), np.zeros_like(white)])
        sums[0] += white
        sums[1] += flicker
    return {name: (white, flicker) for name, (white, flicker) in result.items()}


def filter_deck(where, vcm, vd, code):
    """Filter, bias cell, the pump with its outputs on the dummies, the CMFB off and the ring's control stage
    as the filter's load. The lines take their DC from sources through 1 MH, which the loop sets by the
    charge on the filter, and which is open in the noise band (6 GOhm at 1 kHz against about 3 MOhm of
    line). Output vtp - vtn, open loop."""
    body = blocks.supplies() + blocks.bias_lines()
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("preset0", 0), ("preset1", 0),
                        ("force", 0)):
        body += blocks.logic_level(name, name, level)
    for bit in range(4):
        body += blocks.logic_level(f"icp{bit}", f"icp{bit}", code >> bit & 1)
    body += "xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump\n"
    body += "xcmfb vdda vddd 0 vcp vcn vcm_ref vwin_lo vwin_hi ib_cm force cmfb_on cmfb\n"
    body += "cmfb_on_load cmfb_on 0 5f\n"
    body += "xfilter vcp vcn vtp vtn 0 loop_filter\n" + blocks.control_load()
    body += f"vhold_p hold_p 0 {vcm + vd / 2:.6f}\nlhold_p hold_p vcp 1meg\n"
    body += f"vhold_n hold_n 0 {vcm - vd / 2:.6f}\nlhold_n hold_n vcn 1meg\n"
    body += NOISE_INPUT
    raw = where["dir"] / "filter_noise.raw"
    control = [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", "op",
               "let on = v(cmfb_on)", "echo cmfb_on_v = $&on", "let lines = v(vcp) - v(vcn)",
               "echo lines_vd_v = $&lines", "let control = v(vtp) - v(vtn)", "echo control_vd_v = $&control",
               *noise_lines("v(vtp,vtn)", raw), ".endc"]
    return body + "\n".join(control), raw


# PFD AND COUNTER EDGES
# Each edge's jitter is the device noise of its stage, held at the switching threshold, over the slope
# of the edge there. The slopes come from a short transient of the PFD fed by the reference source and
# by the counter's output stage, the PFD's outputs each carrying the pump's 100 fF. A stage held at its
# threshold has its whole small-signal gain, which a switching edge does not, so the figure errs high.
# Noise above 10 GHz is faster than the edges themselves and averages out within one, so the white part
# is integrated up to there.
EDGE_AT = 3e-9
EDGE_RUN = 6e-9
EDGE_STEP = 2e-12
EDGE_NOISE_STOP = 10e9
PFD_LOADS = ("up", "upb", "dn", "dnb")


def output_stage_input(stage):
    """The node that drives the gates of the devices on the output of counter_output (qb_f today)."""
    header, *lines = stage.strip().splitlines()
    output = header.split()[-1]
    gates = set()
    for line in lines[:-1]:
        words = line.split()
        if len(words) > 5 and output in (words[1], words[3]) and words[2] != output:
            gates.add(words[2])
    if len(gates) != 1:
        raise RunFailed(f"counter_output: the devices on {output} have gates {sorted(gates)}, not one node")
    return gates.pop()


def ramps(steps, high):
    """PWL points of a logic wave from 0 that steps to each (time, level) with an edge of blocks.EDGE centred there."""
    points, level = [], 0
    for time, new in steps:
        points += [f"{time - blocks.EDGE / 2:.4e} {level * high:g}", f"{time + blocks.EDGE / 2:.4e} {new * high:g}"]
        level = new
    return " ".join(points)


def edge_deck(where, extra=()):
    """Slopes of the PFD's input stages and of fb in a transient, then the thresholds and device noise of
    a held copy of those stages. extra names more nodes of the transient to write."""
    stage, _ = loop.counter_output_stage(where["netlist"])
    header, *rest = stage.strip().splitlines()
    ports = header.split()[2:]
    driver = output_stage_input(stage)
    held = "\n".join([f".subckt counter_held {' '.join(ports)} {driver}", *rest]) + "\n"
    vdd_lv = where["vdd_lv"]
    half = vdd_lv / 2

    # SWITCHING COPY
    # The reference and fb rise together at 1 ns and again at 3 ns. The first pair clears whatever the
    # operating point left in the PFD (dn already high at slow, so that the dn path never switched), and
    # the slopes are taken on the second. The counter is clocked every nanosecond from 1 to 5 ns with its
    # terminal count high around 1 and 3 ns only, so fb rises at both and is cleared at 2 ns.
    body = blocks.supplies() + stage + held
    start = EDGE_AT - 2e-9
    reference = [(start, 1), (start + 1e-9, 0), (EDGE_AT, 1)]
    body += f"vref_a ref_a_source 0 pwl(0 0 {ramps(reference, vdd_lv)})\nrref_a ref_a_source ref_a 100\n"
    clock = [(time * 1e-9 + 0.5e-9 * (1 - level), level) for time in range(1, 6) for level in (1, 0)]
    body += f"vclock_a clock_a_source 0 pwl(0 0 {ramps(clock, vdd_lv)})\nrclock_a clock_a_source clock_a 100\n"
    terminal = [(start - 0.4e-9, 1), (start + 0.6e-9, 0), (EDGE_AT - 0.4e-9, 1), (EDGE_AT + 0.6e-9, 0)]
    body += (f"vterminal_a terminal_a_source 0 pwl(0 0 {ramps(terminal, vdd_lv)})\n"
             "rterminal_a terminal_a_source terminal_a 1k\n")
    body += "xcounter_a vddd 0 clock_a terminal_a fb_a counter_output\n"
    body += "xpfd_a vddd 0 ref_a fb_a up_a upb_a dn_a dnb_a wide_a pfd\ncwide_a wide_a 0 5f\n"
    body += "".join(f"c{name}_a {name}_a 0 100f\n" for name in PFD_LOADS)

    # HELD COPY
    # A flip-flop with its clock between the rails leaves both latches half open, and the operating point
    # of the PFD then failed from nothing. The held copy is therefore each input's flip-flop alone, held
    # in reset, whose clock inverter and its load are the same as in the PFD.
    body += f"vref_hold ref_b_source 0 {half:.4f}\nrref_b ref_b_source ref_b 100\n"
    body += f"vdriver_hold driver_b 0 {half:.4f}\n"
    body += blocks.logic_level("clock_b", "clock_b", 0) + blocks.logic_level("terminal_b", "terminal_b", 0)
    body += "xcounter_b vddd 0 clock_b terminal_b fb_b driver_b counter_held\n"
    body += "xflop_ref q_ref qn_ref ref_b vddd 0 vddd 0 sg13g2_dfrbp_1\n"
    body += "xflop_fb q_fb qn_fb fb_b vddd 0 vddd 0 sg13g2_dfrbp_1\n"
    body += NOISE_INPUT

    signals = ["v(ref_a)", "v(fb_a)", "v(xpfd_a.xflopup.clkneg)", "v(xpfd_a.xflopdn.clkneg)", *extra]
    table = where["dir"] / "edge_slopes.txt"
    raws = {side: where["dir"] / f"edge_{side}.raw" for side in ("ref", "fb", "counter")}
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {EDGE_NOISE_STOP:g}"
    control = [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
               f"save {' '.join(signals)}", f"tran {EDGE_STEP:.1e} {EDGE_RUN:.1e} 0 {EDGE_STEP:.1e}",
               *blocks.wrdata(table, signals), "delete all",
               "destroy all", f"dc vref_hold {0.25 * vdd_lv:.4f} {0.75 * vdd_lv:.4f} 1m",
               f"meas dc ref_trip when v(xflop_ref.clkneg)={half} cross=1", 'set ref_trip = "$&ref_trip"',
               "destroy all", f"dc vdriver_hold {0.25 * vdd_lv:.4f} {0.75 * vdd_lv:.4f} 1m",
               f"meas dc fb_trip when v(xflop_fb.clkneg)={half} cross=1", 'set fb_trip = "$&fb_trip"',
               "destroy all", "alter vref_hold dc = $ref_trip", "alter vdriver_hold dc = $fb_trip", "op",
               "echo ref_trip_v = $ref_trip", "echo driver_trip_v = $fb_trip",
               "let node = v(xflop_ref.clkneg)", "echo ref_node_v = $&node",
               "let node = v(xflop_fb.clkneg)", "echo fb_node_v = $&node",
               "let node = v(fb_b)", "echo fb_v = $&node",
               *noise_lines("v(xflop_ref.clkneg)", raws["ref"], sweep),
               *noise_lines("v(xflop_fb.clkneg)", raws["fb"], sweep),
               *noise_lines("v(fb_b)", raws["counter"], sweep), ".endc"]
    return body + "\n".join(control), signals, table, raws


def crossing_slope(time, value, low, high, rising, after=0.0):
    """Mean slope (V/s, positive) of the first edge after a time, between its crossings of low and high."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not low < high:
        raise ValueError("the lower level must lie below the upper one")
    late = time >= after
    first = edges.crossings(time[late], value[late], low if rising else high, rising)
    second = edges.crossings(time[late], value[late], high if rising else low, rising)
    if first.size == 0 or second.size == 0 or second[0] <= first[0]:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge through {low:.3g} and {high:.3g} V")
    return (high - low) / (second[0] - first[0])


def band_integral(frequency, psd):
    """Integral of a PSD over its sweep, by trapezoids in ln f of psd * f."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise ValueError("the frequencies must be positive and rise")
    return float(np.trapezoid(psd * frequency, np.log(frequency)))


def edge_phase(frequency, white_variance, flicker, slope, f_ref=F_REF):
    """Phase PSD at the reference (rad^2/Hz) of an edge timed where a node with this noise crosses its
    threshold at this slope. The white variance, sampled once a reference period, folds into a floor of
    2 sigma^2 / f_ref; flicker lies far below f_ref and maps as it is."""
    if slope <= 0 or white_variance < 0 or np.any(np.asarray(flicker) < 0):
        raise ValueError("the slope must be positive and the noise not negative")
    timing = 2 * white_variance / (slope ** 2 * f_ref) + np.asarray(flicker, float) / slope ** 2
    return (2 * math.pi * f_ref) ** 2 * timing * np.ones_like(np.asarray(frequency, float))


def path_phase(frequency, stages):
    """Input phase PSD of edges that pass every stage once: each stage's edge_phase, added in power.
    stages holds (white variance, flicker PSD, slope) of each."""
    if not stages:
        raise ValueError("a path needs one stage or more")
    return sum(edge_phase(frequency, variance, flicker, slope) for variance, flicker, slope in stages)


# HELD COPIES
# A stage is held at its switching threshold in a deck of its own, which holds nothing else, so that its
# rawfile lists only its own devices and its sweep solves only them. The hold source sits where the
# stage's input is driven, so the stages ahead add nothing. Loads are copies of what the stage drives.
RAILS = {"vddd": "vddd", "vss": "0", "0": "0"}
HOLD_SWEEP = (0.25, 0.75)              # fractions of vdd_lv swept to find a threshold
HOLD_LIMIT = 0.01                      # V off vdd_lv / 2 that a held output may sit
HOLD_AGREE = 1e-3                      # V between the thresholds found sweeping up and down
STAGE_WORKERS = 2


def subcircuit(netlist, name):
    """Ports and element lines, in lower case, of the first definition of a subcircuit in a netlist."""
    ports, lines = None, []
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip().lower()
        if line.startswith("+"):
            if ports is not None and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if ports is None and words[1] == name:
                ports = words[2:]
            continue
        if words[0].startswith(".ends"):
            if ports is not None:
                return ports, lines
            continue
        if ports is not None:
            lines.append(line)
    raise RunFailed(f"{netlist}: no subcircuit {name}")


def exposed(netlist, name, copy, nodes):
    """A subcircuit copied under a new name, with internal nodes added to its ports so that a deck can hold them."""
    ports, lines = subcircuit(netlist, name)
    inside = {word for line in lines for word in instance_nodes(line)}
    missing = [node for node in nodes if node in ports or node not in inside]
    if missing:
        raise RunFailed(f"{name}: no internal node {', '.join(missing)}")
    return "\n".join([f".subckt {copy} {' '.join([*ports, *nodes])}", *lines, ".ends"]) + "\n"


def instance_nodes(line):
    """The nodes of an element line: the fields after its name, up to the model or subcircuit name,
    which is the last field ahead of the first parameter."""
    words = line.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    return words[1:end]


def renamed(line, mapping, tag, model=None):
    """An element line copied for one held stage: its name and every node that is neither a rail nor in
    mapping get the tag, and model, when given, replaces its model or subcircuit."""
    words = line.split()
    nodes = instance_nodes(line)
    rest = words[len(nodes) + 1:]
    if model:
        rest[0] = model
    nodes = [mapping.get(node, RAILS.get(node, f"{node}_{tag}")) for node in nodes]
    return " ".join([f"{words[0]}_{tag}", *nodes, *rest]) + "\n"


def instances(netlist, parent):
    """Element lines of a subcircuit by element name."""
    _, lines = subcircuit(netlist, parent)
    return {line.split()[0]: line for line in lines}


# PFD PATH
# The stages that time the leading edge of up behind the reference flip-flop's clock inverter, and the
# same for dn behind the fb flip-flop. When clkneg falls, the slave's pmos pass gate opens onto net4,
# which the master already holds high, and the slave's keeper lets go, so clkneg alone times net5. The
# reset path sets only where the pulses end. In each held flip-flop the clock and every pin are high as
# after the edge. The net5 copy also holds both latches as they are before it (net6 low, net2 high),
# because with clkneg between the rails each latch loop had two operating points and the sweep found
# net5's threshold at 0.55 or 0.60 V depending on where it began.
# output node, node held at the threshold, nodes held at a level, rising output
FLOP_PATH = (("net5", "clkneg", {"net6": "0", "net2": "vddd"}, True), ("net1", "net5", {}, False),
             ("q", "net1", {}, True))
# output node, driving elements, input node, loads, rising output; {s} is up or dn
GATE_PATH = (
    ("q{s}l1", ("xlag{s}1",), "q{s}", ("xlag{s}2",), False),
    ("q{s}l2", ("xlag{s}2",), "q{s}l1", ("xlag{s}3",), True),
    ("q{s}l3", ("xlag{s}3",), "q{s}l2", ("xlag{s}4",), False),
    ("q{s}d", ("xlag{s}4",), "q{s}l3", ("xgate{s}",), True),
    ("{s}n", ("xgate{s}",), "q{s}d", ("x{s}drive1",), False),
    ("{s}a", ("x{s}drive1",), "{s}n", ("x{s}drive2",), True),
    ("{s}m", ("x{s}drive2",), "{s}a", ("xpass{s}n", "xpass{s}p", "xbuf{s}", "x{s}"), False),
    ("{s}pass", ("xpass{s}n", "xpass{s}p"), "{s}m", ("x{s}",), False),
    ("{s}", ("x{s}",), "{s}pass", ("xany", "xanydummy"), True),
)
FLOP_LOADS = ("xlag{s}1", "xboth", "xbothdummy")
PUMP_INPUT = "100f"                    # the pump's inputs on up and dn, as in the switching copy


def pfd_stages(netlist):
    """Held copies of the PFD's stages on the paths of the leading edges of up and dn, in path order.

    Each is a dict: name, body, output (node of the held copy), owners (its own elements), the node of
    the switching copy in the edge transient, and whether that edge rises."""
    pfd = instances(netlist, "pfd")
    flop_ports, _ = subcircuit(netlist, "sg13g2_dfrbp_1")
    pfd_ports, _ = subcircuit(netlist, "pfd")

    def switching(node):
        return f"v({node}_a)" if node in pfd_ports else f"v(xpfd_a.{node})"

    stages = []
    for side, other in (("up", "dn"), ("dn", "up")):
        static = {"rstb": "vddd", other: "0", f"q{other}n": "vddd"}
        flop = pfd[f"xflop{side}"]
        pins = dict(zip(flop_ports, instance_nodes(flop)))
        for node, given, levels, rising in FLOP_PATH:
            tag = f"{side}_{node}"
            copy = f"flop_open_{node}"
            mapping = static | {pins["clk"]: "vddd", pins["d"]: "vddd", pins["reset_b"]: "vddd"}
            line = renamed(flop, mapping, tag, copy).rstrip("\n").split()
            body = exposed(netlist, "sg13g2_dfrbp_1", copy, [given, *levels])
            body += " ".join([*line[:-1], "hold", *levels.values(), line[-1]]) + "\n"
            body += "".join(renamed(pfd[load.format(s=side)], static, tag) for load in FLOP_LOADS)
            owner = f"xflop{side}_{tag}"
            output = f"{pins['q']}_{tag}" if node == "q" else f"{owner}.{node}"
            signal = switching(pins["q"]) if node == "q" else f"v(xpfd_a.xflop{side}.{node})"
            stages.append({"name": tag, "body": body, "output": output, "owners": [owner],
                           "signal": signal, "rising": rising})
        for output, drivers, given, loads, rising in GATE_PATH:
            output, given = output.format(s=side), given.format(s=side)
            tag = f"{side}_{output}"
            mapping = static | {given: "hold"}
            names = [name.format(s=side) for name in (*drivers, *loads)]
            body = "".join(renamed(pfd[name], mapping, tag) for name in dict.fromkeys(names))
            if output in pfd_ports:
                body += f"cpump_{tag} {output}_{tag} 0 {PUMP_INPUT}\n"
            stages.append({"name": tag, "body": body, "output": f"{output}_{tag}",
                           "owners": [f"{name.format(s=side)}_{tag}" for name in drivers],
                           "signal": switching(output), "rising": rising})
    return stages


def counter_stage(netlist):
    """Held copy of the counter's clocked stage ahead of its output inverter, with its clock held.

    The stage's other gates are held as they are through the edge: y_f high and the keepers, which fb
    gates, as fb is before it (low). Held by their own loops instead, the clock's threshold came out at
    0.575 V sweeping up and 0.629 V sweeping down at slow."""
    stage, _ = loop.counter_output_stage(netlist)
    header, *lines = stage.strip().splitlines()
    supply, ground, clock, count, output = header.split()[2:]
    node = output_stage_input(stage)
    gates = set()
    body = []
    for line in lines[:-1]:
        words = line.split()
        if len(words) > 5 and node in (words[1], words[3]):
            if words[2] == output:
                words[2] = "keep"
            elif words[2] != clock:
                gates.add(words[2])
        body.append(" ".join(words))
    if len(gates) != 1:
        raise RunFailed(f"counter_output: the stage on {node} has gates {sorted(gates)} besides the clock and {output}")
    other = gates.pop()
    text = "\n".join([f".subckt counter_clocked {supply} {ground} {clock} {count} {output} keep {other}", *body,
                      ".ends"])
    text += "\nxcounter_k vddd 0 hold vddd fb_k 0 vddd counter_clocked\n"
    text += "xflop_k q_k qn_k fb_k vddd 0 vddd 0 sg13g2_dfrbp_1\n"
    return {"name": "counter_clocked", "body": text, "output": f"xcounter_k.{node}", "owners": ["xcounter_k"],
            "signal": f"v(xcounter_a.{node})", "rising": False}


def stage_deck(where, stage):
    """The held stage with its input swept for the threshold, then its noise there."""
    vdd_lv = where["vdd_lv"]
    half = vdd_lv / 2
    output = f"v({stage['output']})"
    raw = where["dir"] / f"stage_{stage['name']}.raw"
    body = blocks.supplies() + stage["body"] + f"vhold hold 0 dc {half:.4f}\n" + NOISE_INPUT
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {EDGE_NOISE_STOP:g}"
    control = [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
               f"dc vhold {HOLD_SWEEP[0] * vdd_lv:.4f} {HOLD_SWEEP[1] * vdd_lv:.4f} 1m",
               f"meas dc trip when {output}={half} cross=1", f"meas dc last when {output}={half} cross=last",
               'set trip = "$&trip"', "echo trip_v = $trip", "echo last_v = $&last", "destroy all",
               # a loop with two stable states shows as a threshold that moves with the sweep's direction
               f"dc vhold {HOLD_SWEEP[1] * vdd_lv:.4f} {HOLD_SWEEP[0] * vdd_lv:.4f} -1m",
               f"meas dc back when {output}={half} cross=1", "echo back_v = $&back", "destroy all",
               "alter vhold dc = $trip", "op", f"let node = {output}", "echo node_v = $&node",
               *noise_lines(output, raw, sweep), ".endc"]
    return body + "\n".join(control), raw


def held_noise(raw, owners):
    """White variance over the rawfile's sweep, and the flicker PSD, of the owners' devices at the output."""
    frequency, spectra = noise.noise_table(raw)
    groups = grouped(spectra, {owner: "stage" for owner in owners}, "load")
    if "stage" not in groups:
        raise RunFailed(f"{raw}: no device of {', '.join(owners)}")
    white, flicker = groups["stage"]
    variance = band_integral(frequency, white)
    if not variance > 0:
        raise RunFailed(f"{raw}: {', '.join(owners)} give no white noise")
    return frequency, variance, flicker


def held_point(found, name, vdd_lv):
    """The threshold of a held stage from its deck's figures. The sweep must cross it once and the same
    sweep run down must find it within HOLD_AGREE, and the operating point at it must put the output
    within HOLD_LIMIT of vdd_lv / 2."""
    trip, last, back, node = blocks.wanted(found, ["trip_v", "last_v", "back_v", "node_v"], name)
    if abs(last - trip) > 1e-6:
        raise RunFailed(f"{name}: the output crosses its threshold at {trip:.4f} V and again at {last:.4f} V")
    if abs(back - trip) > HOLD_AGREE:
        raise RunFailed(f"{name}: the threshold is {trip:.4f} V sweeping up and {back:.4f} V sweeping down")
    if abs(node - vdd_lv / 2) > HOLD_LIMIT:
        raise RunFailed(f"{name}: held at {node:.4f} V, off its threshold")
    return trip


def stage_run(where, stage):
    deck, raw = stage_deck(where, stage)
    text, cpu = blocks.ngspice(where, f"stage_{stage['name']}", deck)
    trip = held_point(blocks.values(text), f"stage_{stage['name']}", where["vdd_lv"])
    frequency, variance, flicker = held_noise(raw, stage["owners"])
    return {"trip_v": trip, "frequency": frequency, "variance": variance, "flicker": flicker}, cpu


# DIVIDER CHAIN
# The first divider is held with its clock balanced at the ring's crossing level behind the ring's load
# resistance, and the second divider and the level shifter hang on the held stage ahead as in lunaquad.
# A divider whose clock is balanced settles with its own outputs balanced, so each sits at its crossing.
# Only ampn of the level shifter's pair reaches count_clk, through gn, xn and yn; the other side drives
# a dummy. The shifter's inverters are held one at a time like the PFD's stages.
RING_LOAD = 316                        # ring_vco's load resistors
BALANCE_LIMIT = 1e-3                   # V of differential output that a held divider may show
RING_SETTLED = 1.5e-9                  # start of the ring table's steady part, as divider_delay reads it
COUNT_SETTLED = 6e-9                   # the same for the counting table
TABLE_EDGES = 3                        # fewest edges a table must give each slope
SHIFTER_PATH = (("xn", "gn", True), ("yn", "xn", False), ("out", "yn", True))
RING_SIGNALS = ["v(ring_i_p)", "v(ring_i_n)", "v(d1_i_p)", "v(d1_i_n)"]
COUNT_SIGNALS = ["v(d2_i_p)", "v(d2_i_n)", "v(xshift.ampn)", "v(xshift.xn)", "v(xshift.yn)", "v(count_clk)"]


def swing_slope(time, value, rising, after=0.0, least=1):
    """Mean slope (V/s, positive) of every edge in one direction after a time, each taken between 40% and
    60% of the swing there."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    late = time >= after
    if np.count_nonzero(late) < 2:
        raise ValueError("no samples after the settling time")
    time, value = time[late], value[late]
    low, high = float(value.min()), float(value.max())
    if not high > low:
        raise ValueError("the waveform does not move")
    lower, upper = low + 0.4 * (high - low), low + 0.6 * (high - low)
    starts = edges.crossings(time, value, lower if rising else upper, rising)
    stops = edges.crossings(time, value, upper if rising else lower, rising)
    slopes = []
    for index, start in enumerate(starts):
        limit = starts[index + 1] if index + 1 < starts.size else np.inf
        found = stops[(stops > start) & (stops < limit)]
        if found.size:
            slopes.append((upper - lower) / (found[0] - start))
    if len(slopes) < least:
        raise ValueError(f"{len(slopes)} {'rising' if rising else 'falling'} edges where {least} were needed")
    return float(np.mean(slopes))


def crossing_level(time, positive, negative, after=0.0):
    """Mean common level of a differential pair at its crossings after a time."""
    time, positive, negative = (np.asarray(array, float) for array in (time, positive, negative))
    late = time >= after
    times = np.concatenate([edges.crossings(time[late], (positive - negative)[late], 0.0, rising)
                            for rising in (True, False)])
    if times.size == 0:
        raise ValueError("the pair never crosses")
    return float(np.mean(np.interp(times, time, (positive + negative) / 2)))


def divider_slopes(ring_table, count_table):
    """Slopes of the edges that time fb through the divider chain, and the levels at which its inputs
    cross, from the transient tables of blocks.divider_delay.

    A divider's I outputs are its master's, which tracks while ckp is high, so the second divider
    switches on the rising crossing of the first one's I outputs (24 ps behind it at slow). count_clk
    rises with the second divider's I outputs, through ampn falling, xn rising and yn falling."""
    ring = blocks.read_table(ring_table, RING_SIGNALS)
    count = blocks.read_table(count_table, COUNT_SIGNALS)
    for name, data, settled in (("ring", ring, RING_SETTLED), ("count", count, COUNT_SETTLED)):
        if data["scale"][-1] <= settled:
            raise RunFailed(f"{name} table ends at {data['scale'][-1] * 1e9:.3f} ns, before it settles")
    try:
        time = ring["scale"]
        slopes = {"divider_first": swing_slope(time, ring["v(d1_i_p)"] - ring["v(d1_i_n)"], True, RING_SETTLED,
                                               TABLE_EDGES)}
        levels = {"ring": crossing_level(time, ring["v(ring_i_p)"], ring["v(ring_i_n)"], RING_SETTLED)}
        time = count["scale"]
        levels["second"] = crossing_level(time, count["v(d2_i_p)"], count["v(d2_i_n)"], COUNT_SETTLED)
        slopes["divider_second"] = swing_slope(time, count["v(d2_i_p)"] - count["v(d2_i_n)"], True, COUNT_SETTLED,
                                               TABLE_EDGES)
        for name, rising in (("ampn", False), ("xn", True), ("yn", False)):
            slopes[f"shifter_{name}"] = swing_slope(time, count[f"v(xshift.{name})"], rising, COUNT_SETTLED,
                                                    TABLE_EDGES)
        slopes["shifter_out"] = swing_slope(time, count["v(count_clk)"], True, COUNT_SETTLED, TABLE_EDGES)
    except ValueError as problem:
        raise RunFailed(f"divider tables: {problem}") from None
    return slopes, levels


def chain_circuit(netlist, levels):
    """Bias, the two dividers held at their crossings, the level shifter and the counter's clock input."""
    body = blocks.supplies() + blocks.bias_lines() + blocks.reference_loads("ib_cp", "ib_cm", "ib_vco")
    for node in ("ring_i_p", "ring_i_n", "ring_q_p", "ring_q_n"):
        body += f"v{node} {node}_source 0 {levels['ring']:.4f}\nr{node} {node}_source {node} {RING_LOAD} noisy=0\n"
    body += "xdiv1 vdda 0 vbn ring_i_p ring_i_n ring_q_p ring_q_n d1_i_p d1_i_n d1_q_p d1_q_n cml_divider\n"
    body += "xdiv2 vdda 0 vbn d1_i_p d1_i_n d1_q_p d1_q_n d2_i_p d2_i_n d2_q_p d2_q_n cml_divider\n"
    body += "xshift vdda vddd 0 vbn d2_i_p d2_i_n count_clk level_shifter\n"
    return body + counter_load(netlist, "count_clk", "chain")


def counter_load(netlist, node, tag):
    """The counter's clock input on a node, without the counter's state: every MOS gate on the clock as a
    capacitor to the rail of its kind, every flip-flop cell held in reset, and the clock wire. A whole
    counter with its clock held between the rails has no single operating point, and it stopped the
    shifter's output stage on its operating point."""
    ports, lines = subcircuit(netlist, "tspc_counter")
    clock = ports[2]
    body = []
    for line in lines:
        words = line.split()
        nodes = instance_nodes(line)
        if clock not in nodes:
            continue
        model = words[len(nodes) + 1]
        if words[0].startswith("c"):
            body.append(renamed(line, {clock: node}, tag))
        elif "mos" in model and len(nodes) == 4 and nodes[1] == clock:
            rail = "vddd" if "pmos" in model else "0"
            body.append(renamed(line, {clock: node} | dict.fromkeys((nodes[0], nodes[2], nodes[3]), rail), tag))
        elif model.startswith("sg13g2_"):
            pins = subcircuit(netlist, model)[0]
            if dict(zip(pins, nodes)).get("clk") != clock or "reset_b" not in pins:
                raise RunFailed(f"tspc_counter: {words[0]} takes the clock on a pin other than a flip-flop's clock")
            held = {"clk": node, "d": "0", "reset_b": "0", "vdd": "vddd", "vss": "0"}
            nodes = [held.get(pin, f"{name}_{tag}") for pin, name in zip(pins, nodes)]
            body.append(" ".join([f"{words[0]}_{tag}", *nodes, *words[len(nodes) + 1:]]) + "\n")
        else:
            raise RunFailed(f"tspc_counter: no clock load for {words[0]}")
    if not body:
        raise RunFailed("tspc_counter: nothing on the clock")
    return "".join(body)


def chain_deck(where, levels):
    raws = {name: where["dir"] / f"chain_{name}.raw" for name in ("first", "second", "ampn")}
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {EDGE_NOISE_STOP:g}"
    control = [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", "op",
               "let node = v(d1_i_p) - v(d1_i_n)", "echo first_v = $&node",
               "let node = v(d2_i_p) - v(d2_i_n)", "echo second_v = $&node",
               "let node = v(xshift.ampn) - v(xshift.ampp)", "echo pair_v = $&node",
               *noise_lines("v(d1_i_p,d1_i_n)", raws["first"], sweep),
               *noise_lines("v(d2_i_p,d2_i_n)", raws["second"], sweep),
               *noise_lines("v(xshift.ampn)", raws["ampn"], sweep), ".endc"]
    return chain_circuit(where["netlist"], levels) + NOISE_INPUT + "\n".join(control), raws


def balanced(found):
    """Check that both held dividers and the shifter's pair sit at their crossings."""
    names = ["first_v", "second_v", "pair_v"]
    for name, value in zip(names, blocks.wanted(found, names, "chain_noise")):
        if abs(value) > BALANCE_LIMIT:
            raise RunFailed(f"chain_noise: {name[:-2]} held {value * 1e3:+.2f} mV off its crossing")


def shifter_stages(netlist, levels):
    """Held copies of the level shifter, one for each inverter on the way from gn to count_clk."""
    stages = []
    for output, held, rising in SHIFTER_PATH:
        copy = f"level_shifter_{held}"
        body = blocks.bias_lines() + blocks.reference_loads("ib_cp", "ib_cm", "ib_vco")
        body += f"vshift_in shift_in 0 {levels['second']:.4f}\n" + exposed(netlist, "level_shifter", copy, [held])
        node = "out" if output == "out" else f"xls_{held}.{output}"
        body += f"xls_{held} vdda vddd 0 vbn shift_in shift_in out hold {copy}\n" + counter_load(netlist, "out", held)
        stages.append({"name": f"shifter_{output}", "body": body, "output": node, "owners": [f"xls_{held}"],
                       "rising": rising})
    return stages


# STATED FIGURES
# The reference is the integrator's clock and is not simulated, so its figure is a requirement that
# lunaquad places on it: L(f) in dBc/Hz at 100 MHz, flat beyond the last point.
REFERENCE_REQUIREMENT = ((1e4, -140.0), (1e5, -150.0), (1e6, -155.0), (1e8, -155.0))


def reference_phase(frequency):
    """The reference requirement as phase PSD at the PFD input, S = 2 * 10^(L/10) (rad^2/Hz)."""
    points, levels = zip(*REFERENCE_REQUIREMENT)
    level = np.interp(np.log10(frequency), np.log10(points), levels)
    return 2 * 10 ** (level / 10)


# SOURCES TABLE
def read_sources(path):
    """{name: (kind, frequency, psd)} of a sources file, read by the budget's own reader."""
    try:
        found = tables.read_sources([path])
    except tables.BudgetError as problem:
        raise ValueError(str(problem)) from None
    return {source.name: (source.kind, source.frequency, source.psd) for source in found}


def at(frequency, psd, where):
    """A table's PSD at one frequency, interpolated log-log as the budget does."""
    return float(np.exp(np.interp(math.log(where), np.log(frequency), np.log(psd))))


# SOURCES
def on_time_scaled(white, flicker, ratio):
    """Noise of a pump whose mirrors reach the lines for ratio of every reference period: the white part
    folds and scales with ratio, the flicker part lies below the reference rate and scales with its square."""
    if not 0 < ratio < 1:
        raise ValueError(f"on-time ratio {ratio} outside (0, 1)")
    return np.asarray(white, float) * ratio + np.asarray(flicker, float) * ratio ** 2


def split_spectrum(frequency, psd):
    """White level W and flicker coefficient K of psd = W + K / f, by least squares in relative error."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.size < 3 or frequency.shape != psd.shape or np.any(psd <= 0) or np.any(frequency <= 0):
        raise ValueError("a spectrum of three points or more with positive values is needed")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(psd), rcond=None)
    return float(white), float(flicker)


PUMP_GROUPS = {"xpump": "pump", "xbias": "pump_bias"}
FILTER_GROUPS = {"xfilter": "filter", "xbias": "bias"}
CLASSES = ("mos", "rppd", "hbt")
REPORT_AT = {"10khz": 10e3, "1mhz": 1e6, "10mhz": 10e6}


def pump_sources(where, vcm, vd, code, ratio):
    """Pump and bias through the pump, as half current into the lines, scaled to the on-time ratio."""
    deck, raw, census_raw = pump_deck(where, vcm, vd, code)
    text, cpu = blocks.ngspice(where, "pump_noise", deck)
    figures = dict(zip(("pump_half_a", "pump_common_a"),
                       blocks.wanted(blocks.values(text), ["pump_half_a", "pump_common_a"], "pump_noise")))
    frequency, spectra = noise.noise_table(raw)
    groups = grouped(spectra, PUMP_GROUPS, "pump")
    white, flicker = groups["pump"]
    level, coefficient = split_spectrum(frequency, white + flicker)
    figures |= {"pump_on_white_a2_hz": float(white[-1]), "pump_flicker_corner_hz": coefficient / level,
                "pump_flicker_share_1mhz": at(frequency, flicker, 1e6) / at(frequency, white + flicker, 1e6)}

    _, counted = noise.noise_table(census_raw)
    for name, (devices, noisy) in noise.census(counted).items():
        figures[f"noise_{name}_devices"] = devices
        figures[f"noise_{name}_noisy"] = noisy
    silent = [name for name in CLASSES if figures.get(f"noise_{name}_noisy", 0) == 0]
    if silent:
        raise RunFailed(f"pump_noise: no device of class {', '.join(silent)} gave noise at vbn")
    sources = [(name, "pump_current", frequency, on_time_scaled(*groups[name], ratio))
               for name in ("pump", "pump_bias")]
    return sources, figures, cpu


def filter_sources(where, vcm, vd, code):
    deck, raw = filter_deck(where, vcm, vd, code)
    text, cpu = blocks.ngspice(where, "filter_noise", deck)
    names = ["cmfb_on_v", "lines_vd_v", "control_vd_v"]
    figures = dict(zip(names, blocks.wanted(blocks.values(text), names, "filter_noise")))
    if figures["cmfb_on_v"] > where["vdd_lv"] / 2:
        raise RunFailed(f"filter_noise: the CMFB is on at a common mode of {vcm:.4f} V, where lock leaves it off")
    frequency, spectra = noise.noise_table(raw)
    groups = grouped(spectra, FILTER_GROUPS, "pump_off")
    sources = [(name, "control_voltage", frequency, white + flicker) for name, (white, flicker) in groups.items()]
    return sorted(sources, key=lambda source: ("filter", "bias", "pump_off").index(source[0])), figures, cpu


def edge_sources(where, divider_tables):
    """Input phase of every stage that times the reference and fb edges at the pump: the PFD's input
    stages and the stages behind them, the two dividers, the level shifter and the counter's last two
    stages, each from its device noise at its switching threshold over the slope of its edge.
    divider_tables maps divider_ring and divider_count to the tables of blocks.divider_delay, which give
    the divider chain's slopes."""
    missing = {"divider_ring", "divider_count"} - set(divider_tables)
    if missing:
        raise RunFailed(f"edge noise: no {' or '.join(sorted(missing))} table given")
    chain_slopes, chain_levels = divider_slopes(divider_tables["divider_ring"], divider_tables["divider_count"])
    netlist = where["netlist"]
    cpu = {}
    pfd = pfd_stages(netlist)
    counter = counter_stage(netlist)
    deck, signals, table, raws = edge_deck(where, [stage["signal"] for stage in (*pfd, counter)])
    text, cpu["edge_noise"] = blocks.ngspice(where, "edge_noise", deck)
    names = ["ref_trip_v", "driver_trip_v", "ref_node_v", "fb_node_v", "fb_v"]
    figures = dict(zip(names, blocks.wanted(blocks.values(text), names, "edge_noise")))
    half = where["vdd_lv"] / 2
    if max(abs(figures["ref_node_v"] - half), abs(figures["fb_node_v"] - half)) > HOLD_LIMIT:
        raise RunFailed("edge_noise: an input stage is not held at its switching threshold")

    # INPUT STAGES AND COUNTER OUTPUT
    data = blocks.read_table(table, signals)
    levels = (0.4 * where["vdd_lv"], 0.6 * where["vdd_lv"])
    after = EDGE_AT - 0.5e-9
    try:
        slopes = {"ref": crossing_slope(data["scale"], data["v(xpfd_a.xflopup.clkneg)"], *levels, False, after),
                  "fb": crossing_slope(data["scale"], data["v(xpfd_a.xflopdn.clkneg)"], *levels, False, after),
                  "counter": crossing_slope(data["scale"], data["v(fb_a)"], *levels, True, after)}
        for stage in (*pfd, counter):
            slopes[stage["name"]] = swing_slope(data["scale"], data[stage["signal"]], stage["rising"], after)
    except ValueError as problem:
        raise RunFailed(f"edge_noise slopes: {problem}") from None

    owners = {"ref": "xflop_ref", "fb": "xflop_fb", "counter": "xcounter_b"}
    held = {}
    for side, owner in owners.items():
        frequency, variance, flicker = held_noise(raws[side], [owner])
        held[side] = {"frequency": frequency, "variance": variance, "flicker": flicker}
        figures[f"{side}_slope_v_s"] = slopes[side]
        figures[f"{side}_noise_v"] = math.sqrt(variance)
        figures[f"{side}_jitter_s"] = math.sqrt(variance) / slopes[side]

    # DIVIDER CHAIN
    slopes |= chain_slopes
    figures |= {f"{name}_crossing_v": level for name, level in chain_levels.items()}
    deck, chain_raws = chain_deck(where, chain_levels)
    text, cpu["chain_noise"] = blocks.ngspice(where, "chain_noise", deck)
    balanced(blocks.values(text))
    for name, owner in (("divider_first", "xdiv1"), ("divider_second", "xdiv2"), ("shifter_ampn", "xshift")):
        frequency, variance, flicker = held_noise(chain_raws[name.split("_")[-1]], [owner])
        held[name] = {"frequency": frequency, "variance": variance, "flicker": flicker}

    # HELD STAGES
    # two decks at a time
    stages = [*pfd, counter, *shifter_stages(netlist, chain_levels)]
    with ThreadPoolExecutor(max_workers=STAGE_WORKERS) as pool:
        jobs = {stage["name"]: pool.submit(stage_run, where, stage) for stage in stages}
        cpu["stages"] = 0.0
        for name, job in jobs.items():
            held[name], seconds = job.result()
            cpu["stages"] += seconds
            figures[f"{name}_trip_v"] = held[name]["trip_v"]
    for name in [name for name in held if name not in owners]:
        figures[f"{name}_slope_v_s"] = slopes[name]
        figures[f"{name}_noise_v"] = math.sqrt(held[name]["variance"])
        figures[f"{name}_jitter_s"] = math.sqrt(held[name]["variance"]) / slopes[name]

    # SOURCES
    frequency = held["ref"]["frequency"]
    band = frequency <= NOISE_STOP * (1 + 1e-9)
    for found in held.values():
        if found["frequency"].shape != frequency.shape or np.any(found["frequency"] != frequency):
            raise RunFailed("edge noise: the held stages were swept over different frequencies")
    paths = {"pfd": ["ref", "fb"], "pfd_stages": [stage["name"] for stage in pfd],
             "divider_first": ["divider_first"], "divider_second": ["divider_second"],
             "level_shifter": ["shifter_ampn", *(f"shifter_{output}" for output, _, _ in SHIFTER_PATH)],
             "counter_stages": [counter["name"]], "counter_output": ["counter"]}
    sources = []
    for source, names in paths.items():
        path = [(held[name]["variance"], held[name]["flicker"][band], slopes[name]) for name in names]
        sources.append((source, "input_phase", frequency[band], path_phase(frequency[band], path)))
        figures[f"{source}_jitter_s"] = math.sqrt(sum(variance / slope ** 2 for variance, _, slope in path))
    return sources, figures, cpu


def stated_sources(frequency):
    return [("reference", "input_phase", frequency, reference_phase(frequency))]


def loop_sources(where, vcm, vd, code, on_time_s, divider_tables):
    """Noise sources of the loop at the lock point, written as a sources table into where["dir"].
    divider_tables maps divider_ring and divider_count to the tables that blocks.divider_delay wrote at this corner."""
    ratio = on_time_s * F_REF
    cpu, figures = {}, {"on_time_ratio": ratio}
    pump, found, cpu["pump_noise"] = pump_sources(where, vcm, vd, code, ratio)
    figures |= found
    lines, found, cpu["filter_noise"] = filter_sources(where, vcm, vd, code)
    figures |= found
    edge, found, more = edge_sources(where, divider_tables)
    figures |= found
    cpu |= more
    sources = pump + lines + edge + stated_sources(pump[0][2])

    path = where["dir"] / "loop_sources.txt"
    comments = [f"Loop noise sources of lunaquad at the {where['name']} corner, {ESTIMATE}",
                f"Lock point vcm {vcm:.4f} V, vd {vd:+.4f} V, pump code {code}, on-time {on_time_s * 1e12:.1f} ps "
                f"a reference period",
                "reference is a requirement on the integrator's clock and is not simulated"]
    try:
        tables.write_sources(path, sources, comments)
        table = read_sources(path)
    except ValueError as problem:
        raise RunFailed(f"sources table: {problem}") from None
    for name, (kind, frequency, psd) in table.items():
        for label, point in REPORT_AT.items():
            figures[f"{name}_psd_{label}"] = at(frequency, psd, point)
    return path, figures, cpu


# BENCH
def show(figures, cpu):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vd", type=float, required=True)
    parser.add_argument("--vcm", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    arguments = parser.parse_args()
    if arguments.code not in blocks.CODES:
        raise RunFailed(f"pump code {arguments.code} outside 0 to 15")
    if arguments.band not in blocks.BANDS:
        raise RunFailed(f"band {arguments.band} outside 0 to 7")
    where = blocks.corner()
    loop.line_buffered_children()
    print(f"loop noise: gain near lock from transistor runs; noise sources are {ESTIMATE}")

    # Run alone, the bench writes the divider tables that the model part writes in the jitter bench.
    _, found = blocks.divider_delay(where, arguments.vcm, arguments.band, arguments.vd)
    cpu = {f"divider_{name}": seconds for name, seconds in found.items()}
    divider_tables = {name: where["dir"] / f"{name}.txt" for name in ("divider_ring", "divider_count")}
    figures, more = loop_gain(where, arguments.vcm, arguments.vd, arguments.code)
    cpu |= more
    _, found, more = loop_sources(where, arguments.vcm, arguments.vd, arguments.code, figures["on_time_s"],
                                  divider_tables)
    show(figures | found, cpu | more)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError) as problem:
        print(f"loop noise bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
