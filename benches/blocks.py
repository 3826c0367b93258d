import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, fit, waveform  # noqa: E402

F_REF = 100e6
F_TARGET = 3.2e9
N_TARGET = 32
CONTROL_POINTS = (-0.6, -0.3, 0.0, 0.3, 0.6)
BANDS = range(8)
CODES = range(16)
LOCK_CODE = 8

# The ring's balanced operating point holds in a noiseless transient, so a 100 ps current kick into one
# ring node starts it, as noise would. An .ic on the ring nodes makes the operating point fail, and so
# did a kick held on at DC at the fast corner.
KICK = "ikick 0 {node} pulse(0 200u 20p 20p 20p 100p 1)\n"

# PFD cycles: fb edge minus ref edge in each reference cycle. One cycle settles the PFD, three coincident
# cycles give the reset pulse and the common-mode charge, the small offsets the dead zone, and the two
# long offsets the wide window, with a coincident cycle between them that clears wide.
WARM_CYCLES = 1
ZERO_CYCLES = 3
SMALL_OFFSETS = (2e-12, -2e-12, 10e-12, -10e-12, 30e-12, -30e-12, 100e-12, -100e-12)
WIDE_OFFSET = 2e-9
PFD_STEP = 100e-12
EDGE = 50e-12


class RunFailed(RuntimeError):
    pass


# Longest time step of any transient that carries the HBT ring, its buffers or the dividers. Their CML
# edges take about 20 ps, and a longer step than this stopped the kit's HBT model on a time step too
# small in low bands, where a step taken from the ring period alone reached 11 to 18 ps.
CML_STEP = 4e-12
# The model bench's ring points, which need their frequency to about 0.1% and not to 10 ppm, take up to
# 5 ps, the cap that the chain deck's band ends hold at every corner on the same ring and dividers.
RING_STEP = 5e-12
# Each ring point timed one period earlier too, as (run, index): relative change of the frequency
STARTUP = {}


# RUNNING NGSPICE
def corner():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
               if name not in environment]
    if missing:
        raise RunFailed(f"run through signoff: {', '.join(missing)} not set")
    return {
        "dir": Path(environment["SIGNOFF_DIR"]),
        "header": environment["SIGNOFF_HEADER"],
        "netlist": environment["SIGNOFF_NETLIST"],
        "vdd": float(environment["SIGNOFF_VDD"]),
        "vdd_lv": float(environment["SIGNOFF_VDD_LV"]),
        "temp": float(environment.get("SIGNOFF_TEMP", "27")),
        "name": environment.get("SIGNOFF_CORNER", "hand"),
    }


def ngspice(where, name, body):
    """Run one deck in the corner's folder and return its log and the CPU seconds of that process alone."""
    deck = where["dir"] / f"{name}.sp"
    log = where["dir"] / f"{name}.log"
    deck.write_text(f"* lunaquad {name}\n.include {where['header']}\n.include {where['netlist']}\n{body}\n.end\n")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                   cwd=where["dir"])
        # wait4 gives this child's own rusage, which os.times cannot when two runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|failed!|no such vector|Timestep too small|simulation\(s\) aborted",
                        line)]
    seconds = usage.ru_utime + usage.ru_stime
    if process.returncode or bad:
        error = RunFailed(f"{name}: ngspice exit {process.returncode}: {bad[:2]} (see {log})")
        error.cpu = seconds
        raise error
    return text, seconds


def values(text):
    found = {}
    for name, number in re.findall(r"(?m)^\s*([\w.]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", text):
        found[name.lower()] = float(number)
    return found


def wanted(found, names, step):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunFailed(f"{step}: no value for {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return [found[name] for name in names]


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames; the first is the scale."""
    try:
        return waveform.read_columns(path, names)
    except waveform.WaveformError as problem:
        raise RunFailed(str(problem)) from None


def wrdata(path, vectors):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {path} {' '.join(vectors)}"]


# COMMON PARTS
def supplies():
    return "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd_lv}\n"


def logic_level(name, node, value):
    """A static 1.2 V code bit, driven through 1 kOhm like a logic output."""
    return f"v{name} {node}_drive 0 {{{value}*vdd_lv}}\nr{name} {node}_drive {node} 1k\n"


def logic_wave(name, node, points):
    """A 1.2 V logic input with 50 ps edges at the given (time, level) steps, through 1 kOhm."""
    pwl = ["0", f"{{{points[0][1]}*vdd_lv}}"]
    for time, level in points[1:]:
        pwl += [f"{time:.6e}", "{%s*vdd_lv}" % (1 - level), f"{time + EDGE:.6e}", f"{{{level}*vdd_lv}}"]
    return f"v{name} {node}_drive 0 pwl({' '.join(pwl)})\nr{name} {node}_drive {node} 1k\n"


def spine(node):
    """Clock-spine stub: three RC sections, 60 Ohm and 150 fF in all, into a 20 fF receiver."""
    return (f"rs1_{node} {node} {node}_s1 20\ncs1_{node} {node}_s1 0 50f\n"
            f"rs2_{node} {node}_s1 {node}_s2 20\ncs2_{node} {node}_s2 0 50f\n"
            f"rs3_{node} {node}_s2 {node}_s3 20\ncs3_{node} {node}_s3 0 70f\n")


def bias_lines(pd_drive=None):
    body = "xbias vdda vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias\n"
    return body + (pd_drive or logic_level("pd", "pd", 0))


def reference_loads(*ports):
    """Diode-connected hv PMOS in place of the pump, CMFB or ring reference inputs that a deck leaves out."""
    return "".join(f"x{port}_load vdda {port} {port} vdda sg13_hv_pmos w=2u l=2u\n" for port in ports)


def control_load():
    """The ring's control stage as the load of the filter: its tails get no vbn, so it cannot oscillate,
    while its transconductor and steering mirrors run from ib_vco as in lunaquad."""
    body = "".join(logic_level(f"load_band{bit}", f"load_band{bit}", 0) for bit in range(3))
    return body + ("xload_vco vdda vddd 0 vtp vtn load_band0 load_band1 load_band2 load_i_p load_i_n load_q_p load_q_n "
                   "0 ib_vco ring_vco\n")


# BIAS
def reference_level(where):
    """vcm_ref of bias at this corner, with a unit tail on vbn."""
    body = supplies() + bias_lines() + reference_loads("ib_cp", "ib_cm", "ib_vco")
    body += "xtail vdda vbn tail_e 0 npn13G2 Nx=1 selft=0\nxtail_r tail_e 0 0 rppd w=1u l=4u\n"
    body += ".control\nset num_threads=1\nop\nlet vcm = v(vcm_ref)\necho vcm_ref_v = $&vcm\n.endc"
    text, cpu = ngspice(where, "bias_op", body)
    (vcm,) = wanted(values(text), ["vcm_ref_v"], "bias_op")
    return vcm, cpu


def bias_settle(where):
    """Time from the fall of pd until every bias output stays within 1% of its final value."""
    release, run = 50e-9, 3e-6
    body = supplies() + bias_lines(logic_wave("pd", "pd", [(0, 1), (release, 0)]))
    for port in ("ib_cp", "ib_cm", "ib_vco"):
        body += f"vmeter_{port} {port}_meter {port} 0\nx{port}_load vdda {port}_meter {port}_meter vdda sg13_hv_pmos w=2u l=2u\n"
    # 90 unit tails hang on vbn in lunaquad, here as nine of ten units each
    for index in range(9):
        body += f"xtail{index} vdda vbn tail_e{index} 0 npn13G2 Nx=10 selft=0\nxtail_r{index} tail_e{index} 0 0 rppd w=10u l=4u\n"
    signals = ["v(vcm_ref)", "v(vbn)", "v(vpre_lo)", "v(vpre_hi)", "i(vmeter_ib_cp)", "i(vmeter_ib_cm)", "i(vmeter_ib_vco)"]
    table = where["dir"] / "bias_settle.txt"
    control = [".control", "set num_threads=1", f"tran 2n {run:.3e} 0 2n", *wrdata(table, signals), ".endc"]
    _, cpu = ngspice(where, "bias_settle", body + "\n".join(control))
    data = read_table(table, signals)
    time = data["scale"]
    worst = 0.0
    for name in signals:
        # adjacent points averaged, because trap rings on the ammeter currents after a fast edge
        trace = (data[name][:-1] + data[name][1:]) / 2
        final = float(np.mean(trace[time[1:] > run - 100e-9]))
        if final == 0:
            raise RunFailed(f"bias_settle: {name} ends at zero")
        try:
            worst = max(worst, fit.settle_time(time[1:], trace, release, 0.01 * abs(final), final))
        except ValueError as problem:
            raise RunFailed(f"bias_settle: {name}: {problem}") from None
    return worst, cpu


# RING WITH ITS LOADS
def ring_circuit(vcm, excitation="", meter=False):
    """The ring with the loads it has in lunaquad, its control held by sources at (band, vd) parameters.
    The level shifter drives 5 fF in place of the counter's clock input. excitation (" ac 1") drives the
    positive control line for a port measurement. meter puts ammeters (vmeter_ring_a, vmeter_ring_d) in the
    ring's own supply pins."""
    body = supplies() + bias_lines() + reference_loads("ib_cp", "ib_cm")
    body += ".param band0=0 band1=0 band2=0 vd=0\n"
    body += f"vcontrol_p vtp 0 dc {{{vcm}+vd/2}}{excitation}\nvcontrol_n vtn 0 dc {{{vcm}-vd/2}}\n"
    for bit in range(3):
        body += logic_level(f"band{bit}", f"band{bit}", f"band{bit}")
    supply = "vdda_ring vddd_ring" if meter else "vdda vddd"
    if meter:
        body += "vmeter_ring_a vdda vdda_ring 0\nvmeter_ring_d vddd vddd_ring 0\n"
    body += f"xvco {supply} 0 vtp vtn band0 band1 band2 ring_i_p ring_i_n ring_q_p ring_q_n vbn ib_vco ring_vco\n"
    body += "xbuf_i vdda 0 vbn ring_i_p ring_i_n i_p i_n clock_buffer\nxbuf_q vdda 0 vbn ring_q_p ring_q_n q_p q_n clock_buffer\n"
    body += "xdiv1 vdda 0 vbn ring_i_p ring_i_n ring_q_p ring_q_n d1_i_p d1_i_n d1_q_p d1_q_n cml_divider\n"
    body += "xdiv2 vdda 0 vbn d1_i_p d1_i_n d1_q_p d1_q_n d2_i_p d2_i_n d2_q_p d2_q_n cml_divider\n"
    body += "xshift vdda vddd 0 vbn d2_i_p d2_i_n count_clk level_shifter\n"
    for node in ("i_p", "i_n", "q_p", "q_n"):
        body += spine(node)
    body += "cshift_load count_clk 0 5f\n"
    body += KICK.format(node="ring_i_p")
    return body


def set_point(band, vd):
    return [f"alterparam band0={band & 1}", f"alterparam band1={band >> 1 & 1}", f"alterparam band2={band >> 2 & 1}",
            f"alterparam vd={vd}", "reset"]


def altered_point(band, vd, vcm, vdd_lv):
    """The band bits and control lines of ring_circuit set at (band, vd) by altering their sources, with no reset."""
    lines = [f"alter vband{bit} dc = {(band >> bit & 1) * vdd_lv:.6g}" for bit in range(3)]
    return lines + [f"alter vcontrol_p dc = {vcm + vd / 2:.6f}", f"alter vcontrol_n dc = {vcm - vd / 2:.6f}"]


def ring_deck(where, points, vcm, first_range, leak_points=()):
    """Frequency of each (band, vd) point, echoed as ring_f_<index>, and the port current at each leak vd.
    The period one earlier is echoed as ring_early_<index>, to show what a shorter start-up would change.

    Each point has its sources altered, starts from its own operating point and the kick, waits 2.2 periods and
    is timed over one. The transient stops at the second rising crossing after the wait, and runs at most 5 periods
    past the wait where the ring has no such crossings. The step and the wait follow the frequency of the point
    before, so consecutive points must lie within about 10% of each other. A point whose edges are not both found,
    or whose transient ran to that limit, echoes nothing, so it can never take the times of the point before."""
    low, high = first_range
    control = [".control", "set num_threads=1", "save v(ring_i_p) v(ring_i_n) i(vcontrol_p) i(vcontrol_n)",
               f"set tstep = {min(1 / (50 * high), RING_STEP):.4e}", f"set tstart = {2.2 / low:.4e}",
               f"set tlimit = {7.2 / low:.4e}"]
    for index, vd in enumerate(leak_points):
        control += ["destroy all", *set_point(4, vd), "op",
                    "let leak = (i(vcontrol_n) - i(vcontrol_p))/2", f"echo port_leak_{index} = $&leak"]
    crossings = ["delete all", "stop when v(ring_i_p) < v(ring_i_n)", "resume",
                 "delete all", "stop when v(ring_i_p) > v(ring_i_n)", "resume"]
    for index, (band, vd) in enumerate(points):
        control += ["destroy all", *altered_point(band, vd, vcm, where["vdd_lv"]),
                    "delete all", "stop when time > $tstart", "tran $tstep $tlimit 0 $tstep", *crossings, *crossings,
                    "delete all"]
        control += ["let ta = -1", "let tb = -1",
                    "meas tran ta when v(ring_i_p)=v(ring_i_n) rise=1 from=$tstart",
                    "meas tran tb when v(ring_i_p)=v(ring_i_n) rise=2 from=$tstart",
                    "let tearly = $tstart*1.2/2.2", "let te = -1", "let tf = -1",
                    "meas tran te when v(ring_i_p)=v(ring_i_n) rise=1 from=$&tearly",
                    "meas tran tf when v(ring_i_p)=v(ring_i_n) rise=2 from=$&tearly",
                    "if ta > 0 & tb > ta & vecmax(time) < 0.999*$tlimit",
                    "let f = 1/(tb-ta)", f"echo ring_f_{index} = $&f",
                    "if te > 0 & tf > te", "let fearly = 1/(tf-te)", f"echo ring_early_{index} = $&fearly", "end",
                    "let next = 1/(50*1.1*f)", f"if next > {RING_STEP:g}", f"let next = {RING_STEP:g}", "end",
                    'set tstep = "$&next"',
                    "let next = 2.2/f", 'set tstart = "$&next"',
                    "let next = 2.2/f + 5/f", 'set tlimit = "$&next"',
                    "end"]
    control += [".endc"]
    return ring_circuit(vcm) + "\n".join(control)


def ring_group(where, vcm, points, first_range, name, leak_points=()):
    text, cpu = ngspice(where, name, ring_deck(where, points, vcm, first_range, leak_points))
    found = values(text)
    frequencies = wanted(found, [f"ring_f_{index}" for index in range(len(points))], name)
    early = wanted(found, [f"ring_early_{index}" for index in range(len(points))], name)
    STARTUP.update({(name, index): fit.startup_change(late, soon) for index, (late, soon) in
                    enumerate(zip(frequencies, early))})
    leaks = wanted(found, [f"port_leak_{index}" for index in range(len(leak_points))], name)
    return dict(zip(points, frequencies)), leaks, cpu


def ring_jobs(vcm):
    """Four groups of two bands for four processes, the lower bands upwards and the upper ones downwards, so
    that each point's frequency is near the one before. The first point of each may lie anywhere in its range:
    bands 0 and 2 at -0.6 V and bands 7 and 5 at +0.6 V over the five corners lie inside these ranges."""
    def upwards(bands):
        return [(band, vd) for band in bands for vd in CONTROL_POINTS]

    def downwards(bands):
        return [(band, vd) for band in bands for vd in reversed(CONTROL_POINTS)]

    leak_points = (CONTROL_POINTS[0], 0.0, CONTROL_POINTS[-1])
    return [("ring_lower", upwards((0, 1)), (0.9e9, 1.8e9), leak_points),
            ("ring_lower_mid", upwards((2, 3)), (1.2e9, 2.6e9), ()),
            ("ring_upper_mid", downwards((5, 4)), (2.3e9, 5.0e9), ()),
            ("ring_upper", downwards((7, 6)), (3.0e9, 7.0e9), ())]


def check_curves(curves):
    """Bands whose frequency does not rise with the control at every point."""
    failing = []
    for band, curve in curves.items():
        try:
            fit.check_curve(CONTROL_POINTS, curve)
        except ValueError:
            failing.append(band)
    return failing


def both_ways(time, value):
    return np.sort(np.concatenate([edges.crossings(time, value, 0.0, rising) for rising in (True, False)]))


def divider_delay(where, vcm, band, vd):
    """Ring edge to fb edge at (band, vd), in two runs joined at the first divider's output.

    The ring with its loads gives the first divider's delay and its output edge. A whole-chain run with
    the counter costs several CPU minutes and stopped on a time step too small in the bias at typical, so
    the second divider, the level shifter and the counter run on their own, clocked by a source with the
    first divider's swing and edge behind its 430 Ohm load, and fed by the same bias cell."""
    cpu = {}
    period = 1 / F_TARGET

    # RING TO FIRST DIVIDER
    signals = ["v(ring_i_p)", "v(ring_i_n)", "v(d1_i_p)", "v(d1_i_n)"]
    table = where["dir"] / "divider_ring.txt"

    step = min(period / 50, CML_STEP)
    deck = ring_circuit(vcm) + "\n".join([".control", "set num_threads=1", *set_point(band, vd),
                                          f"save {' '.join(signals)}", f"tran {step:.4e} 4n 0 {step:.4e}",
                                          *wrdata(table, signals), ".endc"])
    _, cpu["ring"] = ngspice(where, "divider_ring", deck)
    data = read_table(table, signals)
    time = data["scale"]
    ring = both_ways(time, data["v(ring_i_p)"] - data["v(ring_i_n)"])
    difference = data["v(d1_i_p)"] - data["v(d1_i_n)"]
    first = both_ways(time, difference)
    late = time > 1.5e-9
    try:
        ring_part = fit.chain_delay(first[first > 1.5e-9], [ring])
    except ValueError as problem:
        raise RunFailed(f"divider_ring: {problem}") from None
    high, low = float(np.max(data["v(d1_i_p)"][late])), float(np.min(data["v(d1_i_p)"][late]))
    swing = float(np.max(difference[late]))
    upper = edges.crossings(time[late], difference[late], 0.6 * swing)
    lower = edges.crossings(time[late], difference[late], -0.6 * swing)
    ramps = [edge - lower[lower < edge][-1] for edge in upper if np.any(lower < edge)]
    if swing < 0.1 or not ramps:
        raise RunFailed(f"divider_ring: the first divider did not toggle (swing {swing:.3f} V)")
    ramp = float(np.mean(ramps)) / 0.6

    # SECOND DIVIDER TO FB
    clock = 2 * period
    body = count_circuit(low, high, ramp)
    signals = ["v(ckp)", "v(ckn)", "v(d2_i_p)", "v(d2_i_n)", "v(xshift.ampn)", "v(xshift.xn)", "v(xshift.yn)",
               "v(count_clk)", "v(fb)"]
    table = where["dir"] / "divider_count.txt"
    # one fb edge falls in any 10 ns after the level shifter has settled
    run, settled = 6e-9 + 1.1 * N_TARGET * period, 6e-9

    step = min(clock / 40, CML_STEP)
    deck = body + "\n".join([".control", "set num_threads=1", f"save {' '.join(signals)}",
                              f"tran {step:.4e} {run:.4e} 0 {step:.4e}", *wrdata(table, signals), ".endc"])
    _, cpu["count"] = ngspice(where, "divider_count", deck)
    data = read_table(table, signals)
    time = data["scale"]
    half = where["vdd_lv"] / 2
    clock_edges = both_ways(time, data["v(ckp)"] - data["v(ckn)"])
    second = edges.crossings(time, data["v(d2_i_p)"] - data["v(d2_i_n)"], 0.0)
    shifted = edges.crossings(time, data["v(count_clk)"], half)
    fb = edges.crossings(time, data["v(fb)"], half)
    # the level shifter's coupling capacitors settle within about 4 ns of the start
    fb = fb[fb > settled]
    periods = np.diff(edges.crossings(time, data["v(fb)"], half))
    if periods.size and np.any(np.abs(periods / (N_TARGET * period) - 1) > 0.01):
        raise RunFailed(f"divider_count: fb periods {periods * 1e9} ns where {N_TARGET * period * 1e9:.2f} ns was due")
    try:
        count_part = fit.chain_delay(fb, [shifted, second, clock_edges])
    except ValueError as problem:
        raise RunFailed(f"divider_count: {problem}") from None
    return float(np.median(ring_part) + np.median(count_part)), cpu


def count_circuit(low, high, ramp):
    """The second divider, the level shifter and the counter on the bias cell, clocked at the 3.2 GHz ring
    rate by sources with the first divider's levels and edge behind its 430 Ohm load."""
    clock = 2 / F_TARGET
    width = clock / 2 - ramp
    body = supplies() + bias_lines() + reference_loads("ib_cp", "ib_cm", "ib_vco")
    for name, start, levels in (("ckp", 0.0, (low, high)), ("ckn", 0.0, (high, low)),
                                ("dckp", clock / 4, (low, high)), ("dckn", clock / 4, (high, low))):
        body += (f"v{name} {name}_source 0 pulse({levels[0]:.4f} {levels[1]:.4f} {start:.4e} {ramp:.4e} {ramp:.4e} "
                 f"{width:.4e} {clock:.4e})\nr{name} {name}_source {name} 430\n")
    for bit in range(3):
        body += logic_level(f"mod{bit}", f"mod{bit}", (N_TARGET // 4 - 4) >> bit & 1)
    body += "xdiv2 vdda 0 vbn ckp ckn dckp dckn d2_i_p d2_i_n d2_q_p d2_q_n cml_divider\n"
    body += "xshift vdda vddd 0 vbn d2_i_p d2_i_n count_clk level_shifter\n"
    body += "xcount vddd 0 count_clk mod0 mod1 mod2 fb tspc_counter\ncfb_load fb 0 5f\n"
    return body


# PUMP
def pump_circuit(vcm, vd):
    body = supplies() + ".param code0=0 code1=0 code2=0 code3=0 uplevel=0 dnlevel=0\n" + bias_lines()
    body += reference_loads("ib_cm", "ib_vco")
    for name, level in (("up", "uplevel"), ("upb", "(1-uplevel)"), ("dn", "dnlevel"), ("dnb", "(1-dnlevel)"),
                        ("preset0", 0), ("preset1", 0)):
        body += logic_level(name, name, level)
    for bit in range(4):
        body += logic_level(f"icp{bit}", f"icp{bit}", f"code{bit}")
    # the lines held at the lock point by sources that read the current
    body += f"vline_p vcp 0 {vcm + vd / 2:.6f}\nvline_n vcn 0 {vcm - vd / 2:.6f}\n"
    body += "xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump\n"
    return body


def set_code(code, up, dn):
    return [f"alterparam code{bit}={code >> bit & 1}" for bit in range(4)] + \
        [f"alterparam uplevel={up}", f"alterparam dnlevel={dn}", "reset"]


def pump_deck(vcm, vd, sweep_codes=(0, 15), sweep=(0.0, 2.5, 0.05), folder=None):
    """Up and down current per half at every code (pump_up_<code>, pump_dn_<code>), then each line swept
    with the other at its lock voltage, for the codes in sweep_codes.

    Each sweep runs from the lock voltage outwards, down and then up, because a sweep that starts at 0 V
    found no operating point at the fast corner."""
    lock = {"p": vcm + vd / 2, "n": vcm - vd / 2}
    control = [".control", "set num_threads=1"]
    for code in CODES:
        control += ["destroy all", *set_code(code, 1, 0), "op",
                    "let icp = (i(vline_p) - i(vline_n))/2", f"echo pump_up_{code} = $&icp"]
        control += ["destroy all", *set_code(code, 0, 1), "op",
                    "let icp = (i(vline_n) - i(vline_p))/2", f"echo pump_dn_{code} = $&icp"]
    if folder is not None:
        for code in sweep_codes:
            for direction, up, dn in (("up", 1, 0), ("dn", 0, 1)):
                for line in ("p", "n"):
                    for way, stop, step in (("down", sweep[0], -sweep[2]), ("up", sweep[1], sweep[2])):
                        table = folder / f"pump_sweep_{code}_{direction}_{line}_{way}.txt"
                        control += ["destroy all", *set_code(code, up, dn),
                                    f"dc vline_{line} {lock[line]:.6f} {stop} {step}",
                                    f"let line = i(vline_{line})", *wrdata(table, ["line"])]
    control += [".endc"]
    return pump_circuit(vcm, vd) + "\n".join(control)


def pump_codes(where, vcm, vd):
    """Up and down currents per half at every code, and the lines' compliance range."""
    # The lowest and highest codes bound the range: headroom is least at the largest current, and the
    # leakage counts most against the smallest.
    sweep_codes = (0, 15)
    text, cpu = ngspice(where, "pump_codes", pump_deck(vcm, vd, sweep_codes, folder=where["dir"]))
    found = values(text)
    up = wanted(found, [f"pump_up_{code}" for code in CODES], "pump_codes")
    dn = wanted(found, [f"pump_dn_{code}" for code in CODES], "pump_codes")
    ranges = []
    for code in sweep_codes:
        for direction in ("up", "dn"):
            for line in ("p", "n"):
                parts = [read_table(where["dir"] / f"pump_sweep_{code}_{direction}_{line}_{way}.txt", ["line"])
                         for way in ("down", "up")]
                voltage = np.concatenate([parts[0]["scale"][::-1], parts[1]["scale"][1:]])
                current = np.concatenate([parts[0]["line"][::-1], parts[1]["line"][1:]])
                try:
                    ranges.append(fit.compliance(voltage, current, vcm))
                except ValueError as problem:
                    raise RunFailed(f"pump compliance, code {code} {direction} line {line}: {problem}") from None
    try:
        low, high = fit.narrowest(ranges)
    except ValueError as problem:
        raise RunFailed(f"pump compliance: {problem}") from None
    return up, dn, (low, high), cpu


# PFD DRIVING THE PUMP
def pfd_schedule():
    offsets = [0.0] * (WARM_CYCLES + ZERO_CYCLES) + list(SMALL_OFFSETS)
    offsets += [WIDE_OFFSET, 0.0, -WIDE_OFFSET]
    return offsets


def clock_pwl(first, offsets):
    period = 1 / F_REF
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        rise = first + index * period + offset
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd_lv}}", f"{fall:.6e} {{vdd_lv}}", f"{fall + EDGE:.6e} 0"]
    return f"pwl({' '.join(points)})"


def pfd_deck(where, vcm, vd, offsets, first, code=LOCK_CODE, step=PFD_STEP):
    # A tight truncation-error limit lets the step grow between edges: at 100 ps and trtol=1 the reset
    # pulse, the gain and the charges agree within 1% with a run at a 20 ps step, at 0.7 of its CPU.
    body = supplies() + ".option trtol=1\n" + bias_lines() + reference_loads("ib_cm", "ib_vco")
    body += f"vref_source ref_source 0 {clock_pwl(first, [0.0] * len(offsets))}\nrref ref_source ref 100\n"
    body += f"vfb_source fb_source 0 {clock_pwl(first, offsets)}\nrfb fb_source fb 100\n"
    body += "xpfd vddd 0 ref fb up upb dn dnb wide pfd\ncwide_load wide 0 5f\n"
    for bit in range(4):
        body += logic_level(f"icp{bit}", f"icp{bit}", code >> bit & 1)
    body += logic_level("preset0", "preset0", 0) + logic_level("preset1", "preset1", 0)
    # The 20 Ohm in series damps the trapezoidal ringing of an ideal source on the lines.
    body += f"vline_p line_p 0 {vcm + vd / 2:.6f}\nrline_p line_p vcp 20\n"
    body += f"vline_n line_n 0 {vcm - vd / 2:.6f}\nrline_n line_n vcn 20\n"
    body += "xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump\n"
    signals = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(wide)", "i(vline_p)", "i(vline_n)"]
    stop = first + len(offsets) / F_REF
    control = [".control", "set num_threads=1", f"save {' '.join(signals)}",
               f"tran 1p {stop:.6e} 0 {step:.3e}", *wrdata(where["dir"] / "pfd_pump.txt", signals), ".endc"]
    return body + "\n".join(control), signals


def pfd_cycles(where, signals, offsets):
    """The PFD deck's table, its reference edges, and the charge into each line in every cycle, each cycle
    from 4 ns before its reference edge. i(vline) runs from the line through its source, so it is the
    current that the pump pushes into the line."""
    data = read_table(where["dir"] / "pfd_pump.txt", signals)
    time = data["scale"]
    period = 1 / F_REF
    ref = edges.crossings(time, data["v(ref)"], where["vdd_lv"] / 2)
    if ref.size != len(offsets):
        raise RunFailed(f"pfd_pump: {ref.size} reference edges for {len(offsets)} cycles")
    bounds = np.append(ref - 0.4 * period, ref[-1] + 0.6 * period)
    bounds[-1] = min(bounds[-1], time[-1])
    try:
        into_p = fit.charges(time, data["i(vline_p)"], bounds)
        into_n = fit.charges(time, data["i(vline_n)"], bounds)
    except ValueError as problem:
        raise RunFailed(f"pfd_pump charges: {problem}") from None
    return data, ref, into_p, into_n


def pfd_charge(where, vcm, vd):
    """Reset pulse, dead zone, common-mode charge and wide window of the PFD with the pump as its load."""
    offsets = pfd_schedule()
    first = 5e-9
    deck, signals = pfd_deck(where, vcm, vd, offsets, first)
    _, cpu = ngspice(where, "pfd_pump", deck)
    data, ref, into_p, into_n = pfd_cycles(where, signals, offsets)
    time = data["scale"]
    half = where["vdd_lv"] / 2
    period = 1 / F_REF
    net = (into_p - into_n) / 2
    common = (into_p + into_n) / 2

    zero = slice(WARM_CYCLES, WARM_CYCLES + ZERO_CYCLES)
    widths = []
    for node in ("v(up)", "v(dn)"):
        starts, lengths = fit.pulses(time, data[node], half)
        for edge in ref[zero]:
            near = np.abs(starts - edge) < 0.2 * period
            if np.count_nonzero(near) != 1:
                raise RunFailed(f"pfd_pump: no single {node} pulse at the coincident edge {edge * 1e9:.1f} ns")
            widths.append(float(lengths[near][0]))
    reset = float(np.mean(widths))

    small = slice(WARM_CYCLES, WARM_CYCLES + ZERO_CYCLES + len(SMALL_OFFSETS))
    try:
        dead, slope = fit.dead_zone(np.array(offsets[small]), net[small])
    except ValueError as problem:
        raise RunFailed(f"pfd_pump dead zone: {problem}") from None

    # wide rises a fixed time after the leading output edge once a pulse lasts that long, and a pulse lasts
    # the phase error plus the reset pulse, so the phase error that raises wide is that time less the reset
    delays = []
    wide_rises = edges.crossings(time, data["v(wide)"], half)
    for index, offset in enumerate(offsets):
        if abs(offset) != WIDE_OFFSET:
            continue
        starts, _ = fit.pulses(time, data["v(up)" if offset > 0 else "v(dn)"], half)
        nominal = ref[index] + min(offset, 0.0)
        leading = starts[(starts > nominal) & (starts < nominal + 0.2 * period)]
        after = wide_rises[(wide_rises > nominal) & (wide_rises < nominal + 0.5 * period)]
        if leading.size != 1 or after.size == 0:
            raise RunFailed(f"pfd_pump: no leading pulse or no wide after the {offset * 1e9:+.0f} ns offset")
        delays.append(float(after[0] - leading[0]))
    early = wide_rises[wide_rises < ref[offsets.index(WIDE_OFFSET)] - 0.4 * period]
    if early.size:
        raise RunFailed("pfd_pump: wide rose at a small offset")
    return {"pfd_reset_s": reset, "pfd_dead_s": dead, "pfd_gain_a": slope,
            "cm_charge_c": float(np.mean(common[zero])), "net_charge_c": float(np.mean(net[zero])),
            "wide_window_s": float(np.mean(delays)), "wide_window_up_s": delays[0], "wide_window_dn_s": delays[1],
            "wide_error_s": float(np.mean(delays)) - reset}, cpu


# FILTER
def filter_values(where, vcm):
    """R and C of the loop_filter in the netlist, loaded by the ring's control stage, from AC runs in
    differential and in common mode."""
    body = ".subckt filter_case vdda vddd vcp vcn vtp vtn\n"
    body += bias_lines() + reference_loads("ib_cp", "ib_cm") + control_load()
    body += "xfilter vcp vcn vtp vtn 0 loop_filter\n.ends\n" + supplies()
    modes = ("dm", "cm")
    for mode, phase in zip(modes, (180, 0)):
        body += f"vline_p_{mode} {mode}_vcp 0 dc {vcm:.6f} ac 0.5\n"
        body += f"vline_n_{mode} {mode}_vcn 0 dc {vcm:.6f} ac 0.5 {phase}\n"
        body += f"x{mode} vdda vddd {mode}_vcp {mode}_vcn {mode}_vtp {mode}_vtn filter_case\n"
    table = where["dir"] / "filter_ac.txt"
    control = [".control", "set num_threads=1", "ac dec 10 100k 100meg"]
    columns = []
    for mode in modes:
        # the source's current runs into its positive node, so the current into the line is its negative
        for name, vector in (("line", f"v({mode}_vcp)"), ("zero", f"v(x{mode}.xfilter.zp)"), ("tune", f"v({mode}_vtp)"),
                             ("current", f"-i(vline_p_{mode})")):
            control += [f"let {mode}_{name}_re = real({vector})", f"let {mode}_{name}_im = imag({vector})"]
            columns += [f"{mode}_{name}_re", f"{mode}_{name}_im"]
    control += ["let hz = real(frequency)", *wrdata(table, ["hz", *columns]), ".endc"]
    _, cpu = ngspice(where, "filter_ac", body + "\n".join(control))
    data = read_table(table, ["hz", *columns])
    found = {}
    for mode in modes:
        part = {name: data[f"{mode}_{name}_re"] + 1j * data[f"{mode}_{name}_im"]
                for name in ("line", "zero", "tune", "current")}
        try:
            found[mode] = fit.filter_fit(data["hz"], part["line"], part["zero"], part["tune"], part["current"])
        except ValueError as problem:
            raise RunFailed(f"filter_ac, {mode}: {problem}") from None
    half, common = found["dm"], found["cm"]
    return {"filter_r1": half["r1"], "filter_c1": half["c1"], "filter_c2": half["c2"], "filter_r3": half["r3"],
            "filter_c3": half["c3"], "filter_ccm": common["c1"] + common["c2"] + common["c3"]}, cpu


# PRESETS
def presets(where, vcm):
    """Differential control at the low preset (operating point) and at the high preset after a switch
    from low, and the time the control takes to settle within 1 mV of it."""
    switch, run = 20e-9, 600e-9
    body = supplies() + bias_lines() + reference_loads("ib_cm")
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("preset1", 1)):
        body += logic_level(name, name, level)
    for bit in range(4):
        body += logic_level(f"icp{bit}", f"icp{bit}", LOCK_CODE >> bit & 1)
    body += logic_wave("preset0", "preset0", [(0, 0), (switch, 1)])
    body += "xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump\n"
    body += "xfilter vcp vcn vtp vtn 0 loop_filter\n" + control_load()
    signals = ["v(vtp)", "v(vtn)"]
    table = where["dir"] / "presets.txt"
    control = [".control", "set num_threads=1", f"tran 0.5n {run:.3e} 0 1n", *wrdata(table, signals), ".endc"]
    _, cpu = ngspice(where, "presets", body + "\n".join(control))
    data = read_table(table, signals)
    time, vd = data["scale"], data["v(vtp)"] - data["v(vtn)"]
    low = float(vd[0])
    end = time > run - 20e-9
    high = float(np.mean(vd[end]))
    if abs(float(np.interp(run - 80e-9, time, vd)) - high) > 0.5e-3:
        raise RunFailed("presets: the control still moves at the end of the run")
    try:
        settle = fit.settle_time(time, vd, switch, 1e-3, high)
    except ValueError as problem:
        raise RunFailed(f"presets: {problem}") from None
    return {"preset_lo_vd": low, "preset_hi_vd": high, "preset_settle_s": settle}, cpu


# CMFB
def cmfb_window(where, vcm):
    """Window thresholds of the cmfb cell at the lines and its correction current per line, from a sweep of
    the common mode with force held."""
    body = supplies() + bias_lines() + reference_loads("ib_cp", "ib_vco")
    body += f"vcommon common 0 {vcm:.6f}\nvline_p vcp common 0\nvline_n vcn common 0\n"
    body += logic_level("force", "force", 1)
    body += "xcmfb vdda vddd 0 vcp vcn vcm_ref vwin_lo vwin_hi ib_cm force cmfb_on cmfb\n"
    comparators = ["v(xcmfb.above_win)", "v(xcmfb.below_win)", "v(xcmfb.not_above)", "v(xcmfb.not_below)"]
    signals = [*comparators, "v(vcm_ref)", "i(vline_p)", "i(vline_n)"]
    table = where["dir"] / "cmfb_sweep.txt"
    control = [".control", "set num_threads=1", f"dc vcommon {vcm - 0.3:.4f} {vcm + 0.3:.4f} 0.002",
               *wrdata(table, signals), ".endc"]
    _, cpu = ngspice(where, "cmfb_sweep", body + "\n".join(control))
    data = read_table(table, signals)
    reference = float(np.mean(data["v(vcm_ref)"]))
    offset = data["scale"] - reference
    half = where["vdd_lv"] / 2
    try:
        on_high = fit.threshold(offset, data["v(xcmfb.above_win)"], half, rising=True)
        on_low = fit.threshold(offset, data["v(xcmfb.below_win)"], half, rising=False)
        off_high = fit.threshold(offset, data["v(xcmfb.not_above)"], half, rising=False)
        off_low = fit.threshold(offset, data["v(xcmfb.not_below)"], half, rising=True)
        on, off = (on_high - on_low) / 2, (off_high - off_low) / 2
        # i(vline_p) is the current that the cmfb pushes into vcp
        currents = [fit.correction(offset, data[name], off, on) for name in ("i(vline_p)", "i(vline_n)")]
    except ValueError as problem:
        raise RunFailed(f"cmfb_sweep: {problem}") from None
    return {"cmfb_on_v": on, "cmfb_off_v": off, "cmfb_on_high_v": on_high, "cmfb_on_low_v": on_low,
            "cmfb_off_high_v": off_high, "cmfb_off_low_v": off_low, "cmfb_i": float(np.mean(currents)),
            "vcm_ref_cmfb_v": reference}, cpu
