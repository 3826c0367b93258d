#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import model  # noqa: E402
from blocks import KICK, RunFailed, corner, logic_level, ngspice, spine, supplies, values  # noqa: E402
from measure import agreement, check, edges, lock, spur, waveform  # noqa: E402

F_REF = 100e6
F_TARGET = 3.2e9
N = 32
MOD = N // 4 - 4
RATE = (N - 16) // 4
PHASE_STEP = 0.5e-9
RUN = 1.5e-6
LOCK_CYCLES = 20
MODEL_CYCLES = 100
# the whole loop carries the CML ring and dividers, so its step is theirs (79 points a 3.2 GHz cycle)
STEPS_PER_CYCLE = math.ceil(1 / (F_TARGET * blocks.CML_STEP))
REF_RAMP = 50e-12
START_RUN = 14e-9
CONTROL_POINTS = blocks.CONTROL_POINTS

# the ring over 24 periods from 4 ns, where 10 ppm matters
EXACT_WINDOW = (4e-9, 24, 13e-9)

# KLU takes about a fifth off the settling run in this ngspice; no deck here runs .noise, which it
# breaks. The whole loop keeps the default solver: there KLU found the matrix singular within gmin
# stepping at two ends of the ranges (fs, 2.375 V, 125 C, wcs resistors and HBTs), where the default
# solver steps through.
SOLVER = ".option klu\n"


STAGE_LOCK = threading.Lock()


def stage(text):
    """One whole line on stderr, also while the settling run and the check run side by side."""
    with STAGE_LOCK:
        sys.stderr.write(f"loop bench: {text}\n")
        sys.stderr.flush()


def required(found, names, where):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RunFailed(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


# RING AT ITS CORNER
def ring_deck(points, vcm, window, port=False):
    """The ring with its buffers, spine stubs, dividers and level shifter, its control held by sources, at each
    (band, vd). The counter behind the level shifter is 5 fF here.

    Every point starts with no plot and no measured value left from the point before, so a point whose
    transient fails leaves its values missing instead of reading the values of the point before."""
    start, periods, stop = window
    body = blocks.ring_circuit(vcm, excitation=" ac 1" if port else "")
    control = [".control", "set num_threads=1"]
    for index, (band, vd) in enumerate(points):
        control += ["destroy all", *blocks.set_point(band, vd), f"tran {blocks.CML_STEP:g} {stop:.4e} 0 {blocks.CML_STEP:g}",
                    f"meas tran ta_{index} when v(ring_i_p)=v(ring_i_n) rise=1 from={start:.4e}",
                    f"meas tran tb_{index} when v(ring_i_p)=v(ring_i_n) rise={periods + 1} from={start:.4e}",
                    f"echo ring_ta_{index} = $&ta_{index}", f"echo ring_tb_{index} = $&tb_{index}"]
        if port:
            # over whole periods, so that the ring's coupling into the gates averages out
            control += [f"meas tran ip_{index} avg i(vcontrol_p) from=$&ta_{index} to=$&tb_{index}",
                        f"meas tran in_{index} avg i(vcontrol_n) from=$&ta_{index} to=$&tb_{index}",
                        f"echo port_ip_{index} = $&ip_{index}", f"echo port_in_{index} = $&in_{index}",
                        "ac lin 1 10meg 10meg",
                        f"let cself_{index} = -imag(i(vcontrol_p))/(2*pi*1e7)",
                        f"let cmutual_{index} = imag(i(vcontrol_n))/(2*pi*1e7)",
                        f"echo port_cself_{index} = $&cself_{index}", f"echo port_cmutual_{index} = $&cmutual_{index}"]
    control += [".endc"]
    return body + "\n".join(control)


def ring_frequencies(text, points, periods, name):
    found = values(text)
    frequency = {}
    for index, point in enumerate(points):
        try:
            ta, tb = required(found, [f"ring_ta_{index}", f"ring_tb_{index}"], name)
        except RunFailed:
            raise RunFailed(f"{name}: no frequency at band {point[0]}, vd {point[1]:+.4f} V") from None
        if tb <= ta:
            raise RunFailed(f"{name}: crossings out of order at band {point[0]}, vd {point[1]:+.4f} V")
        frequency[point] = periods / (tb - ta)
    return frequency, found


def ring_point(where, band, vcm, vd, name, port=False):
    """The ring at one control, over 24 periods; with port, the control port's current and capacitance too."""
    points = [(band, vd)]
    text, cpu = ngspice(where, name, ring_deck(points, vcm, EXACT_WINDOW, port))
    frequency, found = ring_frequencies(text, points, EXACT_WINDOW[1], name)
    measured = {"f": frequency[(band, vd)]}
    if port:
        ip, i_n, cself, cmutual = required(found, ["port_ip_0", "port_in_0", "port_cself_0", "port_cmutual_0"], name)
        if cself <= 0:
            raise RunFailed(f"{name}: control port capacitance {cself:.3g} F is not positive")
        # i(v) is the current into the source's positive node, so the port draws its negative
        measured |= {"ip": -ip, "in": -i_n, "cself": cself, "cmutual": cmutual}
    return measured, cpu


def held_lines(vcm, vd, release=1e-12, prefix="xpll."):
    """Sources hold the control lines at the start point through switches that open at release
    (1e15 Ohm after that), since an .ic on the lines makes the operating point fail."""
    vcp, vcn = vcm + vd / 2, vcm - vd / 2
    return (f".model release sw vt=0.6 vh=0.1 ron=1 roff=1e15\nvrelease release 0 pulse(1.2 0 {release:.6e} 1p)\n"
            f"vstart_p start_p 0 {vcp:.6f}\nsstart_p start_p {prefix}vcp release 0 release on\n"
            f"vstart_n start_n 0 {vcn:.6f}\nsstart_n start_n {prefix}vcn release 0 release on\n")


def reference_source(where, edges_at):
    """The 100 MHz reference through 100 Ohm, with 50 ps ramps; edges_at lists its rising edges (none: held low).

    The ramp starts REF_RAMP/2 before each listed time, so that the reference crosses half supply there."""
    if not edges_at:
        return "vref_source ref_source 0 0\nrref ref_source ref 100\n"
    high = where["vdd_lv"]
    points = ["0 0"]
    for edge in edges_at:
        rise = edge - REF_RAMP / 2
        fall = rise + 0.5 / F_REF
        points += [f"{rise:.6e} 0", f"{rise + REF_RAMP:.6e} {high}", f"{fall:.6e} {high}", f"{fall + REF_RAMP:.6e} 0"]
    return f"vref_source ref_source 0 pwl({' '.join(points)})\nrref ref_source ref 100\n"


# CLOSED LOOP ON TRANSISTORS
def loop_deck(where, band, code, vcm, vd, edges_at, run, release=1e-12, steps=STEPS_PER_CYCLE):
    """The whole transistor loop, started from nothing."""
    body = supplies()
    body += f".include {ROOT / 'spice' / 'lunaquad.spice'}\n"
    body += reference_source(where, edges_at)
    codes = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    codes |= {f"icp{bit}": code >> bit & 1 for bit in range(4)}
    codes |= {f"mod{bit}": MOD >> bit & 1 for bit in range(3)}
    codes |= {"preset0": 0, "preset1": 0, "cmfb_force": 0, "pd": 0}
    for name, level in codes.items():
        body += logic_level(name, name, level)
    body += ("xpll vdda vddd 0 ref i_p i_n q_p q_n band0 band1 band2 icp0 icp1 icp2 icp3 mod0 mod1 mod2 "
             "preset0 preset1 cmfb_force pd fb wide lunaquad\n")
    for node in ("i_p", "i_n", "q_p", "q_n"):
        body += spine(node)
    body += "cfb_load fb 0 5f\ncwide_load wide 0 5f\n"
    body += held_lines(vcm, vd, release)
    body += KICK.format(node="xpll.ring_i_p")
    step = 1 / F_TARGET / steps
    saved = "v(ref) v(fb) v(i_p) v(i_n) v(q_p) v(q_n) v(xpll.vcp) v(xpll.vcn) v(xpll.cmfb_on) v(wide) i(vdda) i(vddd)"
    control = [".control", "set num_threads=1", f"save {saved}", f"tran {step:.4e} {run:.4e} 0 {step:.4e}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {where['dir'] / 'loop_wave.txt'} {saved}",
               "rusage totaltime", ".endc"]
    return body + "\n".join(control)


def transistor_start(where, band, code, vcm, vd, steps=STEPS_PER_CYCLE):
    """The whole loop's first fb edge with no reference edge, and its ring frequency at the start control.

    The lines stay held for the whole start run, so that its output edges give the whole loop's own ring
    frequency at the check's start control."""
    _, cpu = ngspice(where, "loop_start", loop_deck(where, band, code, vcm, vd, [], START_RUN, 2 * START_RUN, steps))
    data = waveform.read_wrdata(where["dir"] / "loop_wave.txt", ["v(fb)", "v(i_p)", "v(i_n)"])
    rising = edges.crossings(data["time"], data["v(fb)"], where["vdd_lv"] / 2)
    rising = rising[rising > PHASE_STEP + 0.2e-9]
    if rising.size == 0:
        raise RunFailed(f"loop_start: fb never rose in {START_RUN * 1e9:.0f} ns")
    out = edges.crossings(data["time"], data["v(i_p)"] - data["v(i_n)"], 0.0)
    out = out[out > 3e-9]
    if out.size < 10:
        raise RunFailed("loop_start: fewer than ten output cycles after 3 ns")
    frequency = 1 / lock.mean_period(out)
    return float(rising[0]), cpu, frequency


def loop_edges(where, names):
    """The whole loop's waveform with the rising edges of ref and fb and the output's zero crossings."""
    data = waveform.read_wrdata(where["dir"] / "loop_wave.txt", ["v(ref)", "v(fb)", "v(i_p)", "v(i_n)", *names])
    t = data["time"]
    half = where["vdd_lv"] / 2
    ref = edges.crossings(t, data["v(ref)"], half)
    fb = edges.crossings(t, data["v(fb)"], half)
    out = edges.crossings(t, data["v(i_p)"] - data["v(i_n)"], 0.0)
    return data, ref, fb, out


def measure_loop(where):
    data, ref, fb, out = loop_edges(where, ["v(wide)", "v(xpll.cmfb_on)", "v(xpll.vcp)", "v(xpll.vcn)", "i(vdda)", "i(vddd)"])
    t = data["time"]
    half = where["vdd_lv"] / 2
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    if ref.size < LOCK_CYCLES + 1:
        raise RunFailed("too few reference edges")
    window = slice(ref.size - LOCK_CYCLES, ref.size)
    start, stop = ref[window][0], ref[window][0] + LOCK_CYCLES / F_REF
    if stop > t[-1]:
        window = slice(ref.size - LOCK_CYCLES - 1, ref.size - 1)
        start, stop = ref[window][0], ref[window][0] + LOCK_CYCLES / F_REF
    in_window = (out >= start) & (out < stop)
    wide = edges.time_above(t, data["v(wide)"], half, start, stop)
    figures = lock.lock_figures(errors[window], out[in_window], 1 / F_TARGET, wide)
    final = np.nanmean(errors[window])
    settled = lock.settle_time(ref, errors, final, lock.SPREAD_LIMIT)
    after = settled if math.isfinite(settled) else start
    figures["settle_ns"] = (settled - ref[0]) * 1e9 if math.isfinite(settled) else float("nan")
    figures["cmfb_on_ns"] = edges.time_above(t, data["v(xpll.cmfb_on)"], half, after, t[-1]) * 1e9
    figures["spur_dbc"] = spur.ref_spur_dbc(out, F_REF, start, LOCK_CYCLES)
    power = -(edges.mean_over(t, data["i(vdda)"], start, stop) * where["vdd"]
              + edges.mean_over(t, data["i(vddd)"], start, stop) * where["vdd_lv"])
    figures["power_mw"] = power * 1e3
    common = (data["v(xpll.vcp)"] + data["v(xpll.vcn)"]) / 2
    figures["cm_drift_mv_us"] = lock.drift_rate(t, common, start, stop, 1 / F_REF) * 1e-3
    return figures


# SETTLING RUN
# The whole transistor loop needs about 77 CPU minutes for 1.5 us in the stock ngspice, so it does not
# fit the bench's 60 minutes. The specification's two-run form serves instead: a settling run
# with the oscillator and dividers behavioural, fitted to this corner's ring measurement, around the
# transistor bias, PFD, pump, CMFB and filter; then ten reference cycles on transistors alone.
SETTLING_STEP = 40e-12
FIRST_EDGE = 4e-9
# The behavioural counter clock and terminal count have tanh edges of this scale (about 90 ps from 10
# to 90%), as long as a settling step. With 15 ps edges the 40 ps step fell anywhere across an edge, so
# fb moved by up to 16 ps from one cycle to the next and the spread over the last 20 cycles failed the
# lock test at slow and slow_fast_rc (10.8 and 11.9 ps, CI run of f98724b).
CLOCK_EDGE = 40e-12

SETTLING = """
.func level(p,edge) {{floor(p+0.5)-0.5+0.5*tanh((p-floor(p+0.5))*{period}/edge)}}
{output_stage}
.subckt settling vdda vddd vss ref fb wide icp0 icp1 icp2 icp3 preset0 preset1 cmfb_force pd
xbias vdda vddd vss pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
xib_vco_load vdda ib_vco ib_vco vdda sg13_hv_pmos w=2u l=2u
xpfd vddd vss ref fb up upb dn dnb wide pfd
xpump vdda vddd vss up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump
xcmfb vdda vddd vss vcp vcn vcm_ref vwin_lo vwin_hi ib_cm cmfb_force cmfb_on cmfb
xfilter vcp vcn vtp vtn vss loop_filter

* CONTROL PORT OF THE RING
* capacitance and current measured on the transistor ring at the start control
cport_p vtp vss {cself:.6e}
cport_n vtn vss {cself:.6e}
{mutual}iport_p vtp vss dc {ip:.6e}
iport_n vtn vss dc {in_:.6e}

* BEHAVIOURAL OSCILLATOR AND DIVIDERS
* lead is how far the divided edges run ahead, in ns; its rate is the oscillator's relative frequency error
blead 0 lead i = ({a0:.12e})+({a1:.12e})*v(vtp,vtn)+({a2:.12e})*v(vtp,vtn)*v(vtp,vtn) - 1
clead lead 0 1n
* The counter's clock pulses at its terminal count (fb rises), one count later (fb falls) and once
* more with the terminal count low, which also clears an fb that the operating point left high. The
* output stage needs no other clock edge to hold its state.
bclock clock_model vss v = vdd_lv*(level({phase},{edge:.3e}) - level({phase}-0.0625,{edge:.3e}) + level({phase}-0.125,{edge:.3e}) - level({phase}-0.1875,{edge:.3e}) + level({phase}-0.7,{edge:.3e}) - level({phase}-0.7625,{edge:.3e}))
rclock clock_model count_clk 100
bterminal terminal_model vss v = vdd_lv*(level({phase}+0.1,{edge:.3e}) - level({phase}-0.05,{edge:.3e}))
rterminal terminal_model terminal 1k
xoutput vddd vss count_clk terminal fb counter_output
.ends
"""


def counter_output_stage(netlist):
    """The MOS devices of tspc_counter that drive fb, back to the counter's clock and one internal node.

    They are taken from the netlist that is simulated, as a subcircuit counter_output (vddd vss clock
    terminal fb), so that the settling run's fb has the counter's own edge and drive."""
    lines = []
    inside = False
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "tspc_counter"
            if inside:
                ports = line.split()[2:]
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines:
        raise RunFailed(f"{netlist}: no tspc_counter")
    if len(ports) != 7:
        raise RunFailed(f"tspc_counter has ports {ports}, not vddd vss clk mod0 mod1 mod2 fb")
    supply, ground, clock, output = ports[0], ports[1], ports[2], ports[6]
    devices = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith(("x", "m")) and "mos" in words[5].lower():
            devices[words[0]] = (line, words[1:5])
    chosen, frontier, seen = [], [output], {output}
    while frontier:
        node = frontier.pop()
        for name, (_, (drain, gate, source, _bulk)) in devices.items():
            if name in chosen or node not in (drain, source):
                continue
            chosen.append(name)
            for other in (drain, gate, source):
                if other not in (supply, ground) and other not in seen:
                    seen.add(other)
                    frontier.append(other)
    driven = {terminal for name in chosen for terminal in (devices[name][1][0], devices[name][1][2])}
    inputs = sorted(node for node in seen if node not in driven)
    others = [node for node in inputs if node != clock]
    if clock not in inputs or len(others) != 1 or len(chosen) < 2:
        raise RunFailed(f"tspc_counter: the stage that drives {output} has inputs {inputs}, not the clock and one node")
    body = "".join(devices[name][0] + "\n" for name in sorted(chosen))
    return f".subckt counter_output {supply} {ground} {clock} {others[0]} {output}\n{body}.ends\n", len(chosen)


LOGIC_INPUTS = ("rate2", "rate1", "rate0", "icp3", "icp2", "icp1", "icp0", "band2", "band1", "band0", "rst_n", "wide", "fb", "ref")
LOGIC_OUTPUTS = ("locked", "pd", "cmfb_force", "preset1", "preset0", "mod2", "mod1", "mod0",
                 "icp3", "icp2", "icp1", "icp0", "band2", "band1", "band0")


def logic_lines(where, library, band, code, rate):
    """lunaquad_control in manual mode through d_cosim, between adc and dac bridges at 1.2 V.

    The vectors are listed from their top bit down, as the Verilator shim maps them. Its outputs drive
    the pump's icp and preset pins and the mod lines through 1 kOhm; pd and cmfb_force stay held by the
    deck, so the bias and the CMFB see the same static levels as in the transistor check."""
    high = where["vdd_lv"]
    body = (f".model control d_cosim simulation=\"{library}\" delay=100p\n"
            f".model logic_in adc_bridge in_low={0.4 * high:.4f} in_high={0.6 * high:.4f} rise_delay=10p fall_delay=10p\n"
            f".model logic_out dac_bridge out_low=0 out_high={high:.4f} out_undef={0.5 * high:.4f} "
            "input_load=1e-15 t_rise=50p t_fall=50p\n")
    settings = {f"rate{bit}": rate >> bit & 1 for bit in range(3)}
    settings |= {f"icp{bit}": code >> bit & 1 for bit in range(4)} | {f"band{bit}": band >> bit & 1 for bit in range(3)}
    for name, level in settings.items():
        body += logic_level(f"set_{name}", f"set_{name}", level)
    body += "vrst_n rst_n_drive 0 pwl(0 0 1n 0 1.05n {vdd_lv})\nrrst_n rst_n_drive set_rst_n 1k\n"
    analog = [name if name in ("wide", "fb", "ref") else f"set_{name}" for name in LOGIC_INPUTS]
    body += f"alogic_in [{' '.join(analog)}] [{' '.join(name + '_in' for name in LOGIC_INPUTS)}] logic_in\n"
    body += (f"acontrol [{' '.join(name + '_in' for name in LOGIC_INPUTS)}] "
             f"[{' '.join(name + '_out' for name in LOGIC_OUTPUTS)}] control\n")
    body += (f"alogic_out [{' '.join(name + '_out' for name in LOGIC_OUTPUTS)}] "
             f"[{' '.join('logic_' + name for name in LOGIC_OUTPUTS)}] logic_out\n")
    for name in ("icp3", "icp2", "icp1", "icp0", "preset1", "preset0"):
        body += f"rlogic_{name} logic_{name} {name} 1k\n"
    for name in ("mod2", "mod1", "mod0", "locked"):
        body += f"rlogic_{name} logic_{name} {name}_pin 1k\nc{name}_pin {name}_pin 0 5f\n"
    return body


def settling_deck(where, code, vcm, vd, fit, port, output_stage, edges_at, release, logic=None):
    period = 1 / F_REF
    phase = f"(time-{FIRST_EDGE:.6e}+v(lead)*1n)/{period:.6e}"
    mutual = f"cport_pn vtp vtn {port['cmutual']:.6e}\n" if port["cmutual"] > 0 else ""
    body = supplies() + SOLVER
    body += SETTLING.format(period=f"{period:.6e}", output_stage=output_stage, phase=phase, edge=CLOCK_EDGE,
                            a0=fit[0], a1=fit[1], a2=fit[2], cself=port["cself"], mutual=mutual,
                            ip=port["ip"], in_=port["in"])
    body += reference_source(where, edges_at)
    held = {"cmfb_force": 0, "pd": 0}
    if logic:
        body += logic_lines(where, logic["library"], logic["band"], code, logic["rate"])
    else:
        held |= {f"icp{bit}": code >> bit & 1 for bit in range(4)} | {"preset0": 0, "preset1": 0}
    for name, level in held.items():
        body += logic_level(name, name, level)
    body += "xpll vdda vddd 0 ref fb wide icp0 icp1 icp2 icp3 preset0 preset1 cmfb_force pd settling\n"
    body += "cfb_load fb 0 5f\ncwide_load wide 0 5f\n"
    body += held_lines(vcm, vd, release)
    body += "vlead_start lead_start 0 0\nslead_start lead_start xpll.lead release 0 release on\n"
    run = edges_at[-1] + 0.5 * period if edges_at else FIRST_EDGE + 3e-9
    saved = "v(ref) v(fb) v(wide) v(xpll.lead) v(xpll.vcp) v(xpll.vcn) v(xpll.cmfb_on) i(vdda) i(vddd)"
    if logic:
        saved += " " + " ".join(f"v(logic_{name})" for name in LOGIC_OUTPUTS)
    control = [".control", "set num_threads=1", f"save {saved}",
               f"tran {SETTLING_STEP:.4e} {run:.4e} 0 {SETTLING_STEP:.4e}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"wrdata {where['dir'] / 'settling_wave.txt'} {saved}", ".endc"]
    return body + "\n".join(control)


def reference_edges(first, cycles, shift_from=None, shift=0.0):
    return [first + k / F_REF - (shift if shift_from is not None and k >= shift_from else 0.0) for k in range(cycles)]


def measure_settling(where, logic=None):
    names = ["v(ref)", "v(fb)", "v(wide)", "v(xpll.lead)", "v(xpll.vcp)", "v(xpll.vcn)", "v(xpll.cmfb_on)"]
    if logic:
        names += [f"v(logic_{name})" for name in LOGIC_OUTPUTS]
    data = waveform.read_wrdata(where["dir"] / "settling_wave.txt", names)
    t = data["time"]
    half = where["vdd_lv"] / 2
    ref = edges.crossings(t, data["v(ref)"], half)
    fb = edges.crossings(t, data["v(fb)"], half)
    if ref.size < PRE_CYCLES + MODEL_CYCLES + LOCK_CYCLES:
        raise RunFailed(f"settling run: {ref.size} reference edges")
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    step_edge = ref[PRE_CYCLES]
    window = slice(ref.size - LOCK_CYCLES - 1, ref.size - 1)
    start, stop = ref[window][0], ref[window][0] + LOCK_CYCLES / F_REF
    in_window = (fb >= start - 0.5 / F_REF) & (fb < stop + 0.5 / F_REF)
    wide = edges.time_above(t, data["v(wide)"], half, start, stop)
    figures = lock.lock_figures(errors[window], fb[in_window], 1 / F_REF, wide)
    final = float(np.nanmean(errors[window]))
    settled = lock.settle_time(ref[PRE_CYCLES:], errors[PRE_CYCLES:], final, lock.SPREAD_LIMIT)
    after = settled if math.isfinite(settled) else start
    figures["settle_ns"] = (settled - step_edge) * 1e9 if math.isfinite(settled) else float("nan")
    figures["cmfb_on_ns"] = edges.time_above(t, data["v(xpll.cmfb_on)"], half, after, t[-1]) * 1e9
    # Output edges of the behavioural oscillator: they run v(lead) ns ahead of their nominal times.
    nominal = np.arange(math.ceil(start * F_TARGET), math.floor(stop * F_TARGET)) / F_TARGET
    out = nominal - np.interp(nominal, t, data["v(xpll.lead)"]) * 1e-9
    figures["spur_dbc"] = spur.ref_spur_dbc(out, F_REF, start, LOCK_CYCLES)
    vcp, vcn = data["v(xpll.vcp)"], data["v(xpll.vcn)"]
    late = t >= start
    figures["vcm_end_v"] = float(np.mean((vcp + vcn)[late] / 2))
    figures["vd_end_v"] = float(np.mean((vcp - vcn)[late]))
    figures["cm_drift_mv_us"] = lock.drift_rate(t, (vcp + vcn) / 2, start, stop, 1 / F_REF) * 1e-3
    figures["error_mean_ps"] = final * 1e12
    figures["step_ps"] = float(errors[PRE_CYCLES] - np.nanmean(errors[1:PRE_CYCLES])) * 1e12
    if logic:
        figures |= logic_figures(data, ref, where["vdd_lv"], logic)
    step = max(1, t.size // 4000)
    trajectory = {"ref_edges": ref.tolist(), "errors": [None if math.isnan(e) else float(e) for e in errors],
                  "step_index": PRE_CYCLES, "time": t[::step].tolist(), "vd": (vcp - vcn)[::step].tolist()}
    return figures, trajectory, errors[PRE_CYCLES:]


def logic_figures(data, ref, high, logic):
    """The logic's outputs read back at the 1.2 V levels: its codes before the step, and locked at the end."""
    t = data["time"]

    def word(names, at):
        return sum(int(np.interp(at, t, data[f"v(logic_{name})"]) > high / 2) << bit
                   for bit, name in enumerate(reversed(names)))

    before = ref[PRE_CYCLES] - 1e-9
    codes = {"icp": word(("icp3", "icp2", "icp1", "icp0"), before), "preset": word(("preset1", "preset0"), before),
             "mod": word(("mod2", "mod1", "mod0"), before), "band": word(("band2", "band1", "band0"), before)}
    wanted = {"icp": logic["code"], "preset": 0, "mod": logic["rate"], "band": logic["band"]}
    wrong = {name: (codes[name], wanted[name]) for name in wanted if codes[name] != wanted[name]}
    if wrong:
        raise RunFailed(f"settling run: the logic was not in manual mode at the step: {wrong} (read, wanted)")
    return {"logic_locked": int(data["v(logic_locked)"][-1] > high / 2), "logic_mod": codes["mod"]}


def build_logic(where):
    """lunaquad_control with its manual-mode wrapper, compiled by Verilator for d_cosim in this run's folder."""
    folder = where["dir"] / "cosim"
    folder.mkdir(exist_ok=True)
    script = Path(shutil.which("ngspice")).resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    sources = [ROOT / "rtl" / "cosim" / "lunaquad_cosim.sv", *sorted((ROOT / "rtl").glob("lunaquad_*.sv"))]
    if not script.is_file() or not sources[0].is_file():
        raise RunFailed(f"logic build: {script if not script.is_file() else sources[0]} is missing")
    started = os.times()
    with open(folder / "vlnggen.log", "w") as out:
        done = subprocess.run(["ngspice", str(script), "--", "--top-module", "lunaquad_cosim", *map(str, sources)],
                              stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    finished = os.times()
    # vlnggen names the library after the first .v source, so .sv sources give a bare ".so"
    library = folder / "lunaquad_cosim.so"
    if done.returncode or not (folder / ".so").is_file():
        raise RunFailed(f"logic build: vlnggen exit {done.returncode}, no library (see {folder / 'vlnggen.log'})")
    (folder / ".so").replace(library)
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    return library, cpu


# The lines are held at the start control while the logic leaves reset and takes its settings, with
# the reference aligned to fb, and are let go 3 ns after the last of these cycles; the reference then
# steps 0.5 ns early, as in the model's step from lock.
PRE_CYCLES = 12
STEP_CYCLES = 150


def settling_run(where, code, vcm, vd, fit, port, cpu, logic=None):
    output_stage, count = counter_output_stage(where["netlist"])
    stage(f"settling run: operating point and first fb edge ({count} devices of the counter's output stage)")
    deck = settling_deck(where, code, vcm, vd, fit, port, output_stage, [], 1e-12, logic)
    _, cpu["settling_start"] = ngspice(where, "settling_start", deck)
    data = waveform.read_wrdata(where["dir"] / "settling_wave.txt", ["v(fb)"])
    rising = edges.crossings(data["time"], data["v(fb)"], where["vdd_lv"] / 2)
    rising = rising[rising > FIRST_EDGE - 1e-9]
    if rising.size == 0:
        raise RunFailed("settling_start: fb never rose")
    first = float(rising[0])

    stage(f"settling run: {PRE_CYCLES} cycles held, then {STEP_CYCLES} cycles from a {PHASE_STEP * 1e9:.1f} ns step"
          + (" with the logic through d_cosim" if logic else ""))
    reference = reference_edges(first, PRE_CYCLES + STEP_CYCLES, PRE_CYCLES, PHASE_STEP)
    release = first + (PRE_CYCLES - 1) / F_REF + 3e-9
    deck = settling_deck(where, code, vcm, vd, fit, port, output_stage, reference, release, logic)
    _, cpu["settling"] = ngspice(where, "settling", deck)
    return measure_settling(where, logic)


# TRANSISTOR CHECK
# Ten reference cycles on transistors alone, started in lock: the model's lock common mode, the control
# where the transistor ring runs at 3.2 GHz by the ring's own measurement at the model's lock control, and
# the reference at the model's locked alignment. It takes nothing from the settling run, so the two run
# side by side. The reference moves 30 ps early at STEP_AT, and the control must turn the right way.
CHECK_CYCLES = 11
STEP_AT = 6
CHECK_STEP = 30e-12
# A whole-loop ring further than this from 3.2 GHz at the start control (1 ps a reference cycle) is started again
START_PPM = 100


def measure_check(where, first_edge, error_locked, kvco):
    data, ref, fb, out = loop_edges(where, ["v(xpll.vcp)", "v(xpll.vcn)", "i(vdda)", "i(vddd)"])
    t = data["time"]
    fb = fb[fb > first_edge - 0.5 / F_REF]
    if ref.size < CHECK_CYCLES or fb.size < CHECK_CYCLES:
        raise RunFailed(f"transistor check: {ref.size} reference and {fb.size} fb edges for {CHECK_CYCLES} cycles")
    ref, fb = ref[:CHECK_CYCLES], fb[:CHECK_CYCLES]
    # The period up to the second fb edge still holds the dividers' start from their operating point,
    # where the level shifter's coupling capacitors settle, so counts and drift start at the second edge.
    counts = check.cycle_counts(out, fb)[1:]
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    in_lock = errors[1:STEP_AT]
    drift = check.drift_per_cycle(in_lock)
    vd = data["v(xpll.vcp)"] - data["v(xpll.vcn)"]
    samples = np.interp(ref - 1e-9, t, vd)
    before, after = check.control_rates(samples[1:], STEP_AT - 1)
    error_change = check.step_change(errors, STEP_AT)
    start, stop = ref[1], ref[-1]
    power = -(edges.mean_over(t, data["i(vdda)"], start, stop) * where["vdd"]
              + edges.mean_over(t, data["i(vddd)"], start, stop) * where["vdd_lv"])
    return {"count_ok": int(all(count == N for count in counts)), "counts_min": min(counts), "counts_max": max(counts),
            "correction_ok": int(check.correction_ok(before, after, error_change, np.sign(kvco))),
            "check_rate_change_mv": (after - before) * 1e3, "check_error_change_ps": error_change * 1e12,
            "check_spe_ps": abs(float(np.mean(in_lock))) * 1e12, "check_error_ps": float(np.mean(in_lock)) * 1e12,
            "check_offset_ps": (float(np.mean(in_lock)) - error_locked) * 1e12,
            "drift_ps_cycle": drift * 1e12, "power_mw": power * 1e3}, errors


def held_until(reference):
    """When the check and the whole-loop run open the lines: 1 ns before the first reference ramp.

    Up to then such a run has the start run's circuit and sources, so the ring and both dividers leave
    their operating point as they did there: at slow_fast_rc the first fb edge came at 9.5657 ns in
    both. With the lines opened at 1 ps, the dividers left their operating point the other way there
    and fb came two ring periods (622 ps) late (CI run of f98724b)."""
    return reference[0] - REF_RAMP / 2 - 1e-9


def check_at(where, band, code, vcm, vd, slope, error_locked, cpu, figures, steps):
    """The start run and the ten check cycles at one step; returns the first fb edge, the start control and
    the whole loop's ring frequency there."""
    stage(f"transistor check: operating point and first fb edge, {steps} points a cycle")
    edge, cpu["check_start"], frequency = transistor_start(where, band, code, vcm, vd, steps)
    figures["first_start_ring_ppm"] = (frequency / F_TARGET - 1) * 1e6
    if abs(figures["first_start_ring_ppm"]) > START_PPM:
        # The whole loop's ring missed its own deck by 1093 to 1271 ppm at typical, so the start control
        # is moved once more by the whole loop's own frequency, measured at the same step as the check.
        vd += (F_TARGET - frequency) / slope
        stage(f"transistor check: whole-loop ring {figures['first_start_ring_ppm']:+.0f} ppm off, started again at vd {vd:+.5f} V")
        edge, cpu["check_restart"], frequency = transistor_start(where, band, code, vcm, vd, steps)
    first = edge - error_locked
    stage(f"transistor check: {CHECK_CYCLES - 1} reference cycles, reference {CHECK_STEP * 1e12:.0f} ps early from cycle {STEP_AT}")
    reference = reference_edges(first, CHECK_CYCLES, STEP_AT, CHECK_STEP)
    # the run ends 2 ns after the last reference edge, past the fb edge that closes the last cycle
    deck = loop_deck(where, band, code, vcm, vd, reference, reference[-1] + 0.2 / F_REF, held_until(reference), steps)
    _, cpu["check"] = ngspice(where, "loop", deck)
    return edge, vd, frequency


def transistor_check(where, band, code, vcm, vd_start, f_start, fit, kvco, error_locked, cpu):
    """The check from the model's lock point: vd_start moved by one Newton step of the fit, from the ring's own
    frequency f_start there to 3.2 GHz."""
    slope = F_TARGET * (fit[1] + 2 * fit[2] * vd_start)
    vd = vd_start + (F_TARGET - f_start) / slope
    figures = {"check_vd_v": vd}

    steps = STEPS_PER_CYCLE
    edge, vd_check, frequency = check_at(where, band, code, vcm, vd, slope, error_locked, cpu, figures, steps)
    figures["check_steps_per_cycle"] = steps
    figures["check_vd_v"] = vd_check
    figures["start_ring_ppm"] = (frequency / F_TARGET - 1) * 1e6
    figures["start_drift_ps_cycle"] = (F_TARGET / frequency - 1) / F_REF * 1e12
    found, errors = measure_check(where, edge, error_locked, kvco)
    return figures | found, errors


def whole_loop(where, band, code, vcm, vd, cpu):
    """The whole transistor loop for 1.5 us from the start point, as the make target loop-whole runs it."""
    edge, cpu["whole_start"], _ = transistor_start(where, band, code, vcm, vd)
    cycles = int((RUN - REF_RAMP) * F_REF) + 1
    reference = reference_edges(edge - PHASE_STEP, cycles)
    _, cpu["whole"] = ngspice(where, "loop", loop_deck(where, band, code, vcm, vd, reference, edge + RUN,
                                                      held_until(reference)))
    figures = measure_loop(where)
    for name in ("locked", "spe_ps", "spread_ps", "period_ppm", "wide_ns", "settle_ns", "spur_dbc", "power_mw",
                 "cmfb_on_ns", "cm_drift_mv_us"):
        print(f"whole_{name} = {figures[name]:.6g}")
    print(f"cpu_whole_s = {sum(cpu.values()):.1f}")


def calibration(where, cpu):
    """The model bench at this corner (block measurements, fit, model runs), and what its calibration chose
    at 3.2 GHz: band, pump code, and the lock control of the model."""
    stage("model bench: block measurements, parameter fit and model runs at this corner")
    result = model.run(where)
    cpu |= {f"model_{name}": seconds for name, seconds in result["cpu"].items()}
    band, code = result["band"], result["code"]
    parameters = result["params"]
    curve = required(parameters, [f"ring_f_{band}_{k}" for k in range(len(CONTROL_POINTS))], "model parameters")
    if any(np.diff(curve) <= 0):
        raise RunFailed(f"band {band}: frequency not monotonic in the control: {curve}")
    fit = np.polyfit(CONTROL_POINTS, np.array(curve) / F_TARGET, 2)[::-1]
    return result, band, code, result["vcm"], result["lock_vd"], fit


def model_locked_error(step_file):
    """The model's phase error (fb minus ref) in the last cycle of its 0.5 ns step at 3.2 GHz, taken as its locked
    alignment; the step file holds at least the MODEL_CYCLES that the agreement compares."""
    errors = np.asarray(json.loads(Path(step_file).read_text())["phase_error_s"], float)
    if errors.size < MODEL_CYCLES or not np.isfinite(errors[-1]):
        raise RunFailed(f"{step_file}: {errors.size} cycles of phase error, or a last one that is not finite")
    return -float(errors[-1])


def model_agreement(step_file, step_errors, band, code):
    """Largest difference of the model's and the settling run's responses to the 0.5 ns step, in % of it."""
    data = json.loads(Path(step_file).read_text())
    if abs(data["step_s"] - PHASE_STEP) > 1e-15 or (data["band"], data["icp"]) != (band, code):
        raise RunFailed(f"{step_file}: a step of {data['step_s']} s at band {data['band']}, icp {data['icp']}, "
                        f"not {PHASE_STEP} s at band {band}, icp {code}")
    # The model gives ref minus fb; this bench takes fb minus ref, positive when fb lags.
    modelled = -np.asarray(data["phase_error_s"], float)[:MODEL_CYCLES]
    settled = np.asarray(step_errors, float)[:MODEL_CYCLES]
    return agreement.step_error_pct(modelled, settled, PHASE_STEP, MODEL_CYCLES)


def line_buffered_children():
    """Make every ngspice that this bench starts write its stdout line by line, as stdbuf -oL does.

    Written to a log, ngspice's stdout is block-buffered while its notes on stderr are not, and a note
    landed inside a printed pump current (pump_dn_13 = 0Note: ...) in the model bench's sweep at typical."""
    stdbuf = shutil.which("stdbuf")
    library = Path(stdbuf).resolve().parent.parent / "libexec" / "coreutils" / "libstdbuf.so" if stdbuf else None
    if library is None or not library.is_file():
        raise RunFailed("stdbuf's libstdbuf.so is not installed, so ngspice's logs could interleave mid-line")
    preload = os.environ.get("LD_PRELOAD", "")
    os.environ["LD_PRELOAD"] = f"{library} {preload}".strip()
    os.environ["_STDBUF_O"] = "L"


def main():
    where = corner()
    line_buffered_children()
    cpu = {}
    result, band, code, vcm, vd, fit = calibration(where, cpu)
    model.show(result["figures"])
    model.show(result["measured"])
    kvco = F_TARGET * (fit[1] + 2 * fit[2] * vd)
    if "--whole" in sys.argv:
        whole_loop(where, band, code, vcm, vd, cpu)
        return 0

    # The quadratic fit misses the transistor ring by about 0.1% near 3.2 GHz, which is 10 ps a
    # reference cycle, so the fit is moved to pass through the ring measured at the start control.
    stage("ring and its control port at the start control")
    start, cpu["ring_start"] = ring_point(where, band, vcm, vd, "ring_start", port=True)
    fitted = float(np.polyval(fit[::-1], vd))
    fit[0] += start["f"] / F_TARGET - fitted

    stage("logic: Verilator build of lunaquad_control for d_cosim")
    library, cpu["logic_build"] = build_logic(where)
    logic = {"library": str(library), "band": band, "code": code, "rate": RATE}
    error_model = model_locked_error(result["step_file"])
    # The settling run and the transistor check share no result, so they run side by side, one process each
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, where, code, vcm, vd, fit, start, cpu, logic)
        check = pool.submit(transistor_check, where, band, code, vcm, vd, start["f"], fit, kvco, error_model, cpu)
        figures, trajectory, step_errors = settling.result()
        checked, check_errors = check.result()
    settled_lock = figures["locked"]
    figures["model_error_pct"], figures["model_error_cycle"] = model_agreement(result["step_file"], step_errors,
                                                                               band, code)
    figures["model_lock_error_ps"] = error_model * 1e12
    figures |= checked
    figures["locked"] = int(settled_lock and checked["count_ok"] and checked["correction_ok"])

    figures["fit_start_ppm"] = (fitted * F_TARGET / start["f"] - 1) * 1e6
    figures["port_current_p_pa"] = start["ip"] * 1e12
    figures["port_current_n_pa"] = start["in"] * 1e12
    figures["port_cap_ff"] = start["cself"] * 1e15
    figures["port_mutual_ff"] = start["cmutual"] * 1e15
    figures["cpu_s"] = sum(cpu.values())

    summary = {"corner": where["name"], "band": band, "code": code, "kvco_mhz_v": kvco / 1e6, "vd_start": vd, "vcm": vcm,
               "fit": list(fit), "band_curve_ghz": [float(np.polyval(fit[::-1], v)) * F_TARGET / 1e9 for v in CONTROL_POINTS],
               "figures": figures, "cpu_s": cpu, "trajectory": trajectory, "model_step_file": str(result["step_file"]),
               "check_errors_ps": [float(e) * 1e12 for e in check_errors]}
    (where["dir"] / "loop_summary.json").write_text(json.dumps(summary))

    print("model_error_pct compares the model's 0.5 ns step at 3.2 GHz with the settling run's, 100 reference cycles")
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vd_start_v = {vd:.4f}")
    print(f"vcm_start_v = {vcm:.4f}")
    print(f"settling_locked = {settled_lock}")
    names = ("locked", "logic_locked", "spe_ps", "check_spe_ps", "drift_ps_cycle", "spread_ps", "period_ppm", "wide_ns",
             "settle_ns", "step_ps", "spur_dbc", "cmfb_on_ns", "cm_drift_mv_us", "power_mw", "model_error_pct",
             "model_error_cycle", "vcm_end_v", "vd_end_v", "check_vd_v", "fit_start_ppm", "model_lock_error_ps",
             "port_current_p_pa", "port_current_n_pa", "port_cap_ff", "port_mutual_ff",
             "count_ok", "counts_min", "counts_max", "correction_ok", "check_rate_change_mv", "check_error_change_ps",
             "check_error_ps", "check_offset_ps", "first_start_ring_ppm", "start_ring_ppm", "start_drift_ps_cycle",
             "check_steps_per_cycle", "logic_mod")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    stage(f"done, locked {figures['locked']}, logic_locked {figures['logic_locked']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, waveform.WaveformError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
