#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, lock, spur, waveform  # noqa: E402

F_REF = 100e6
F_TARGET = 3.2e9
N = 32
MOD = N // 4 - 4
PHASE_STEP = 0.5e-9
RUN = 1.5e-6
LOCK_CYCLES = 20
STEPS_PER_CYCLE = 50

# Loop gain of the plan: 40 uA a half with 640 MHz/V at N = 32.
NOMINAL_GAIN = 40e-6 * 640e6

CONTROL_POINTS = (-0.6, -0.3, 0.0, 0.3, 0.6)
INNER_POINTS = (-0.3, 0.0, 0.3)
# 3.2 GHz lies in band 4 or 5 at every corner, so the middle bands are swept first and the
# others only when none of them brackets the target.
FIRST_BANDS = (3, 4, 5, 6)


# The ring's balanced operating point holds in a noiseless transient, so a 100 ps current kick into one
# ring node starts it, as noise would. An .ic on the ring nodes makes the operating point fail.
KICK = "ikick 0 {node} pulse(0 200u 20p 20p 20p 100p 1)\n"


class RunFailed(RuntimeError):
    pass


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
        "name": environment.get("SIGNOFF_CORNER", "hand"),
    }


def ngspice(where, name, body):
    """Run one deck in the corner's folder; return its log, or raise on any ngspice error."""
    deck = where["dir"] / f"{name}.sp"
    log = where["dir"] / f"{name}.log"
    deck.write_text(f"* lunaquad {name}\n.include {where['header']}\n.include {where['netlist']}\n{body}\n.end\n")
    started = os.times()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=where["dir"])
    finished = os.times()
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if done.returncode or bad:
        raise RunFailed(f"{name}: ngspice exit {done.returncode}: {bad[:2]} (see {log})")
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    return text, cpu


def values(text):
    found = {}
    for name, number in re.findall(r"(?m)^\s*([\w.]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", text):
        found[name.lower()] = float(number)
    return found


def supplies():
    # 1 TOhm from every node (1.5 pA on a control line) lets the operating points converge, which
    # failed in the bias core at some band and control points and for the whole loop.
    return ".option rshunt=1e12\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd_lv}\n"


def logic_level(name, node, value):
    """A static 1.2 V code bit, driven through 1 kOhm like a logic output."""
    return f"v{name} {node}_drive 0 {{{value}*vdd_lv}}\nr{name} {node}_drive {node} 1k\n"


def spine(node):
    """Clock-spine stub: three RC sections, 60 Ohm and 150 fF in all, into a 20 fF receiver."""
    return (f"rs1_{node} {node} {node}_s1 20\ncs1_{node} {node}_s1 0 50f\n"
            f"rs2_{node} {node}_s1 {node}_s2 20\ncs2_{node} {node}_s2 0 50f\n"
            f"rs3_{node} {node}_s2 {node}_s3 20\ncs3_{node} {node}_s3 0 70f\n")


# RING AT ITS CORNER
def bias_lines():
    body = "xbias vdda vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi vin_lo vin_hi bias\n"
    return body + logic_level("pd", "pd", 0)


def reference_level(where):
    """vcm_ref of bias at this corner, and a start guess for the whole loop's operating point.

    The loop's operating point fails at the slow corner unless Newton starts from the bias core and the
    PFD in a settled state (the PFD's reset loop has no clean DC solution of its own), so both are
    solved alone here and their node voltages become .nodeset lines of the loop deck."""
    body = supplies() + bias_lines()
    for port in ("ib_cp", "ib_cm", "ib_vco"):
        body += f"x{port}_load vdda {port} {port} vdda sg13_hv_pmos w=2u l=2u\n"
    body += "xtail vdda vbn tail_e 0 npn13G2 Nx=1 selft=0\nxtail_r tail_e 0 0 rppd w=1u l=4u\n"
    body += "vref_low ref_low 0 0\nrref ref_low ref 100\nvfb_low fb_low 0 0\nrfb fb_low fb 100\n"
    body += "xpfd vddd 0 ref fb up upb dn dnb wide pfd\n"
    body += "".join(f"c{node}_load {node} 0 100f\n" for node in ("up", "upb", "dn", "dnb"))
    body += ".control\nset num_threads=1\nop\nprint all\nlet vcm = v(vcm_ref)\necho vcm_ref_v = $&vcm\n.endc"
    text, cpu = ngspice(where, "bias_op", body)
    found = values(text)
    if "vcm_ref_v" not in found:
        raise RunFailed("bias_op: no vcm_ref")
    inner = ("vbn", "vcm_ref", "vpre_lo", "vpre_hi", "vwin_lo", "vwin_hi", "vin_lo", "vin_hi", "up", "upb", "dn", "dnb")
    guess = {f"xpll.{name}": value for name, value in found.items()
             if name.startswith(("xbias.", "xpfd.")) and "#" not in name or name in inner}
    return found["vcm_ref_v"], guess, cpu


def ring_deck(points, vcm):
    """The ring with the loads it has in lunaquad, its control held by sources, at each (band, vd)."""
    body = supplies() + bias_lines()
    body += ".param band0=0 band1=0 band2=0 vd=0\n"
    body += "xib_cp_load vdda ib_cp ib_cp vdda sg13_hv_pmos w=2u l=2u\nxib_cm_load vdda ib_cm ib_cm vdda sg13_hv_pmos w=2u l=2u\n"
    body += f"vcontrol_p vtp 0 {{{vcm}+vd/2}}\nvcontrol_n vtn 0 {{{vcm}-vd/2}}\n"
    for bit in range(3):
        body += logic_level(f"band{bit}", f"band{bit}", f"band{bit}")
    body += "xvco vdda vddd 0 vtp vtn band0 band1 band2 ring_i_p ring_i_n ring_q_p ring_q_n vbn ib_vco ring_vco\n"
    body += "xbuf_i vdda 0 vbn ring_i_p ring_i_n i_p i_n clock_buffer\nxbuf_q vdda 0 vbn ring_q_p ring_q_n q_p q_n clock_buffer\n"
    body += "xdiv1 vdda 0 vbn ring_i_p ring_i_n ring_q_p ring_q_n d1_i_p d1_i_n d1_q_p d1_q_n cml_divider\n"
    body += "xdiv2 vdda 0 vbn d1_i_p d1_i_n d1_q_p d1_q_n d2_i_p d2_i_n d2_q_p d2_q_n cml_divider\n"
    body += "xshift vdda vddd 0 vbn d2_i_p d2_i_n count_clk level_shifter\n"
    for node in ("i_p", "i_n", "q_p", "q_n"):
        body += spine(node)
    body += "cshift_load count_clk 0 5f\n"
    body += KICK.format(node="ring_i_p")
    control = [".control", "set num_threads=1"]
    for index, (band, vd) in enumerate(points):
        control += [f"alterparam band0={band & 1}", f"alterparam band1={band >> 1 & 1}", f"alterparam band2={band >> 2 & 1}",
                    f"alterparam vd={vd}", "reset", "tran 4p 9n 0 4p",
                    "meas tran ta when v(ring_i_p)=v(ring_i_n) rise=1 from=3n",
                    "meas tran tb when v(ring_i_p)=v(ring_i_n) rise=7 from=3n",
                    "let f = 6/(tb-ta)",
                    f"echo ring_f_{index} = $&f"]
    control += [".endc"]
    return body + "\n".join(control)


def ring_curves(where, vcm, bands, name):
    points = [(band, vd) for band in bands for vd in (-0.6, 0.6)]
    text, cpu = ngspice(where, name, ring_deck(points, vcm))
    found = values(text)
    frequency = {}
    for index, point in enumerate(points):
        key = f"ring_f_{index}"
        if key not in found:
            raise RunFailed(f"ring_char: no frequency at band {point[0]}, vd {point[1]}")
        frequency[point] = found[key]
    return frequency, cpu


def pick_band(frequency):
    """The band whose two extremes bracket the target with the largest margin to either edge."""
    best, margin = None, -1.0
    for band in sorted({band for band, _ in frequency}):
        low, high = frequency[(band, -0.6)], frequency[(band, 0.6)]
        if low <= F_TARGET <= high:
            share = min(F_TARGET - low, high - F_TARGET) / (high - low)
            if share > margin:
                best, margin = band, share
    if best is None:
        raise RunFailed("no band brackets 3.2 GHz at this corner")
    return best, margin


def band_curve(where, band, vcm, frequency):
    points = [(band, vd) for vd in INNER_POINTS]
    text, cpu = ngspice(where, "band_curve", ring_deck(points, vcm))
    found = values(text)
    if any(f"ring_f_{index}" not in found for index in range(len(points))):
        raise RunFailed(f"band_curve: a point of band {band} gave no frequency")
    inner = [found[f"ring_f_{index}"] for index in range(len(points))]
    curve = [frequency[(band, -0.6)], *inner, frequency[(band, 0.6)]]
    if any(np.diff(curve) <= 0):
        raise RunFailed(f"band {band}: frequency not monotonic in the control: {curve}")
    vd = float(np.interp(F_TARGET, curve, CONTROL_POINTS))
    place = int(np.clip(np.searchsorted(curve, F_TARGET), 1, len(curve) - 1))
    kvco = (curve[place] - curve[place - 1]) / (CONTROL_POINTS[place] - CONTROL_POINTS[place - 1])
    return vd, kvco, curve, cpu


# PUMP AT ITS CORNER
def pump_deck(vcm_guess, vd):
    body = supplies()
    body += ".param code0=0 code1=0 code2=0 code3=0\n" + bias_lines()
    body += "xib_cm_load vdda ib_cm ib_cm vdda sg13_hv_pmos w=2u l=2u\nxib_vco_load vdda ib_vco ib_vco vdda sg13_hv_pmos w=2u l=2u\n"
    for name, level in (("up", 1), ("upb", 0), ("dn", 0), ("dnb", 1), ("preset0", 0), ("preset1", 0)):
        body += logic_level(name, name, level)
    for bit in range(4):
        body += logic_level(f"icp{bit}", f"icp{bit}", f"code{bit}")
    # the lines held at the lock point by sources that measure the current
    body += f"vline_p vcp 0 {vcm_guess + vd / 2}\nvline_n vcn 0 {vcm_guess - vd / 2}\n"
    body += "xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump\n"
    control = [".control", "set num_threads=1"]
    for code in range(16):
        control += [f"alterparam code{bit}={code >> bit & 1}" for bit in range(4)]
        control += ["reset", "op", "let icp = (i(vline_p) - i(vline_n))/2", f"echo pump_i_{code} = $&icp"]
    control += [".endc"]
    return body + "\n".join(control)


def pump_codes(where, vcm, vd):
    text, cpu = ngspice(where, "pump_codes", pump_deck(vcm, vd))
    found = values(text)
    currents = []
    for code in range(16):
        key = f"pump_i_{code}"
        if key not in found:
            raise RunFailed(f"pump_codes: no current for code {code}")
        currents.append(abs(found[key]))
    return currents, cpu


def pick_code(currents, kvco):
    target = NOMINAL_GAIN / kvco
    code = int(np.argmin([abs(math.log(current / target)) if current > 0 else 1e9 for current in currents]))
    return code, target


def held_lines(vcm, vd):
    """Sources hold the control lines at the start point through switches that open 1 ps into the run
    (1e15 Ohm after that), since an .ic on the lines makes the operating point fail."""
    vcp, vcn = vcm + vd / 2, vcm - vd / 2
    return (".model release sw vt=0.6 vh=0.1 ron=1 roff=1e15\nvrelease release 0 pulse(1.2 0 1p 1p)\n"
            f"vstart_p start_p 0 {vcp:.6f}\nsstart_p start_p xpll.vcp release 0 release on\n"
            f"vstart_n start_n 0 {vcn:.6f}\nsstart_n start_n xpll.vcn release 0 release on\n")


# CLOSED LOOP
def loop_deck(where, band, code, vcm, vd, guess, ref_start, run, reference=True):
    body = supplies()
    body += f".include {ROOT / 'spice' / 'lunaquad.spice'}\n"
    period = 1 / F_REF
    if reference:
        body += f"vref_source ref_source 0 pulse(0 {{vdd_lv}} {ref_start:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})\n"
    else:
        body += "vref_source ref_source 0 0\n"
    body += "rref ref_source ref 100\n"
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
    body += held_lines(vcm, vd)
    body += KICK.format(node="xpll.ring_i_p")
    body += "".join(f".nodeset v({node})={value:.6g}\n" for node, value in guess.items())
    step = 1 / F_TARGET / STEPS_PER_CYCLE
    saved = "v(ref) v(fb) v(i_p) v(i_n) v(q_p) v(q_n) v(xpll.vcp) v(xpll.vcn) v(xpll.cmfb_on) v(wide) i(vdda) i(vddd)"
    control = [".control", "set num_threads=1", f"save {saved}", f"tran {step:.4e} {run:.4e} 0 {step:.4e}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {where['dir'] / 'loop_wave.txt'} {saved}",
               "rusage totaltime", ".endc"]
    return body + "\n".join(control)


def first_fb_edge(where, band, code, vcm, vd, guess):
    """The first rising edge of fb from the same start, with no reference edge yet."""
    ngspice(where, "loop_start", loop_deck(where, band, code, vcm, vd, guess, 0, 25e-9, reference=False))
    data = waveform.read_wrdata(where["dir"] / "loop_wave.txt", ["v(fb)"])
    rising = edges.crossings(data["time"], data["v(fb)"], where["vdd_lv"] / 2)
    rising = rising[rising > PHASE_STEP + 0.2e-9]
    if rising.size == 0:
        raise RunFailed("loop_start: fb never rose in 25 ns")
    return float(rising[0])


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
    figures["vcm_end_v"] = float(np.mean(common[t >= start]))
    figures["vd_end_v"] = float(np.mean((data["v(xpll.vcp)"] - data["v(xpll.vcn)"])[t >= start]))
    trajectory = {"ref_edges": ref.tolist(), "errors": np.nan_to_num(errors, nan=0.0).tolist(),
                  "time": t[:: max(1, t.size // 4000)].tolist(),
                  "vd": (data["v(xpll.vcp)"] - data["v(xpll.vcn)"])[:: max(1, t.size // 4000)].tolist()}
    return figures, trajectory


# SETTLING RUN
# The whole transistor loop needs about 77 CPU minutes for 1.5 us in the stock ngspice, so it does not
# fit the bench's 60 minutes. The specification's two-run form serves instead: a settling run
# with the oscillator and dividers behavioural, fitted to this corner's ring measurement, around the
# transistor bias, PFD, pump, CMFB and filter; then ten reference cycles on transistors alone.
SETTLING_STEP = 20e-12
CHECK_CYCLES = 10
CHECK_LEAD = 30e-12
GATE_LOAD = "44f"

SETTLING = """
.func count(p) {{floor(p+0.5)-0.5+0.5*tanh((p-floor(p+0.5))*{period}/10e-12)}}
.func clock(p) {{vdd_lv*(count(p)-count(p-0.5))}}
.subckt settling vdda vddd vss ref fb wide icp0 icp1 icp2 icp3 preset0 preset1 cmfb_force pd
xbias vdda vddd vss pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi vin_lo vin_hi bias
xib_vco_load vdda ib_vco ib_vco vdda sg13_hv_pmos w=2u l=2u
xpfd vddd vss ref fb up upb dn dnb wide pfd
xpump vdda vddd vss up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp charge_pump
xcmfb vdda vddd vss vcp vcn vcm_ref vwin_lo vwin_hi vin_lo vin_hi ib_cm cmfb_force cmfb_on cmfb
xfilter vcp vcn vtp vtn vss loop_filter
cgate_p vtp vss {gate}
cgate_n vtn vss {gate}
* lead is how far the fb edges run ahead, in ns; its rate is the oscillator's relative frequency error
blead 0 lead i = ({a0})+({a1})*v(vtp,vtn)+({a2})*v(vtp,vtn)*v(vtp,vtn) - 1
clead lead 0 1n
bfb fb_model 0 v = clock((time-{first}+v(lead)*1n)/{period})
rfb fb_model fb 100
.ends
"""


def settling_deck(where, code, vcm, vd, guess, fit, first, ref_start):
    body = supplies()
    body += SETTLING.format(period=f"{1 / F_REF:.6e}", gate=GATE_LOAD, first=f"{first:.6e}",
                            a0=f"{fit[0]:.9e}", a1=f"{fit[1]:.9e}", a2=f"{fit[2]:.9e}")
    period = 1 / F_REF
    body += f"vref_source ref_source 0 pulse(0 {{vdd_lv}} {ref_start:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})\n"
    body += "rref ref_source ref 100\n"
    codes = {f"icp{bit}": code >> bit & 1 for bit in range(4)} | {"preset0": 0, "preset1": 0, "cmfb_force": 0, "pd": 0}
    for name, level in codes.items():
        body += logic_level(name, name, level)
    body += "xpll vdda vddd 0 ref fb wide icp0 icp1 icp2 icp3 preset0 preset1 cmfb_force pd settling\n"
    body += "cwide_load wide 0 5f\n"
    body += held_lines(vcm, vd)
    body += "vlead_start lead_start 0 0\nslead_start lead_start xpll.lead release 0 release on\n"
    body += "".join(f".nodeset v({node})={value:.6g}\n" for node, value in guess.items())
    saved = "v(ref) v(fb) v(wide) v(xpll.lead) v(xpll.vcp) v(xpll.vcn) v(xpll.cmfb_on) i(vdda) i(vddd)"
    control = [".control", "set num_threads=1", f"save {saved}",
               f"tran {SETTLING_STEP:.4e} {RUN:.4e} 0 {SETTLING_STEP:.4e}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"wrdata {where['dir'] / 'settling_wave.txt'} {saved}", ".endc"]
    return body + "\n".join(control)


def measure_settling(where):
    names = ["v(ref)", "v(fb)", "v(wide)", "v(xpll.lead)", "v(xpll.vcp)", "v(xpll.vcn)", "v(xpll.cmfb_on)"]
    data = waveform.read_wrdata(where["dir"] / "settling_wave.txt", names)
    t = data["time"]
    half = where["vdd_lv"] / 2
    ref = edges.crossings(t, data["v(ref)"], half)
    fb = edges.crossings(t, data["v(fb)"], half)
    if ref.size < LOCK_CYCLES + 2:
        raise RunFailed("settling run: too few reference edges")
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    window = slice(ref.size - LOCK_CYCLES - 1, ref.size - 1)
    start, stop = ref[window][0], ref[window][0] + LOCK_CYCLES / F_REF
    in_window = (fb >= start - 0.5 / F_REF) & (fb < stop + 0.5 / F_REF)
    wide = edges.time_above(t, data["v(wide)"], half, start, stop)
    figures = lock.lock_figures(errors[window], fb[in_window], 1 / F_REF, wide)
    final = float(np.nanmean(errors[window]))
    settled = lock.settle_time(ref, errors, final, lock.SPREAD_LIMIT)
    after = settled if math.isfinite(settled) else start
    figures["settle_ns"] = (settled - ref[0]) * 1e9 if math.isfinite(settled) else float("nan")
    figures["cmfb_on_ns"] = edges.time_above(t, data["v(xpll.cmfb_on)"], half, after, t[-1]) * 1e9
    # Output edges of the behavioural oscillator: fb runs v(lead) ns ahead of its nominal edges.
    nominal = np.arange(math.ceil(start * F_TARGET), math.floor(stop * F_TARGET)) / F_TARGET
    out = nominal - np.interp(nominal, t, data["v(xpll.lead)"]) * 1e-9
    figures["spur_dbc"] = spur.ref_spur_dbc(out, F_REF, start, LOCK_CYCLES)
    vcp, vcn = data["v(xpll.vcp)"], data["v(xpll.vcn)"]
    late = t >= start
    figures["vcm_end_v"] = float(np.mean((vcp + vcn)[late] / 2))
    figures["vd_end_v"] = float(np.mean((vcp - vcn)[late]))
    figures["error_mean_ps"] = final * 1e12
    step = max(1, t.size // 4000)
    trajectory = {"ref_edges": ref.tolist(), "errors": np.nan_to_num(errors, nan=0.0).tolist(),
                  "time": t[::step].tolist(), "vd": (vcp - vcn)[::step].tolist()}
    return figures, trajectory


def measure_check(where, error_locked):
    """Count and sign of the correction over the ten transistor cycles, and the power."""
    data, ref, fb, out = loop_edges(where, ["v(xpll.vcp)", "v(xpll.vcn)", "i(vdda)", "i(vddd)"])
    t = data["time"]
    if fb.size < CHECK_CYCLES + 2:
        raise RunFailed(f"transistor check: {fb.size} fb edges for {CHECK_CYCLES} cycles")
    # The period up to the second fb edge still holds the dividers' start from their operating point,
    # where the level shifter's coupling capacitors settle, so the count starts at the second edge.
    counts = [int(np.sum((out >= fb[k]) & (out < fb[k + 1]))) for k in range(1, fb.size - 1)]
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    vd = data["v(xpll.vcp)"] - data["v(xpll.vcn)"]
    change = float(vd[-1] - np.interp(ref[0], t, vd))
    offset = float(np.nanmean(errors) - error_locked)
    start, stop = ref[1], ref[1] + (ref.size - 2) / F_REF
    power = -(edges.mean_over(t, data["i(vdda)"], start, stop) * where["vdd"]
              + edges.mean_over(t, data["i(vddd)"], start, stop) * where["vdd_lv"])
    return {"count_ok": int(all(count == N for count in counts)), "counts_min": min(counts), "counts_max": max(counts),
            "correction_ok": int(change * offset > 0), "check_vd_change_mv": change * 1e3,
            "check_error_ps": float(np.nanmean(errors)) * 1e12, "check_offset_ps": offset * 1e12, "power_mw": power * 1e3}


def whole_loop(where, band, code, vcm, vd, guess, cpu):
    """The whole transistor loop for 1.5 us from the start point, as the make target loop-full runs it."""
    ref_start = first_fb_edge(where, band, code, vcm, vd, guess) - PHASE_STEP
    _, cpu["whole"] = ngspice(where, "loop", loop_deck(where, band, code, vcm, vd, guess, ref_start, RUN))
    figures, _ = measure_loop(where)
    for name in ("locked", "spe_ps", "spread_ps", "period_ppm", "wide_ns", "settle_ns", "spur_dbc", "power_mw", "cmfb_on_ns"):
        print(f"whole_{name} = {figures[name]:.6g}")
    print(f"cpu_whole_s = {cpu['whole']:.1f}")


def main():
    where = corner()
    cpu = {}

    vcm, guess, cpu["bias"] = reference_level(where)
    frequency, cpu["ring"] = ring_curves(where, vcm, FIRST_BANDS, "ring_char")
    try:
        band, margin = pick_band(frequency)
    except RunFailed:
        others = [band for band in range(8) if band not in FIRST_BANDS]
        more, cpu["ring_more"] = ring_curves(where, vcm, others, "ring_more")
        frequency |= more
        band, margin = pick_band(frequency)
    vd, kvco, curve, cpu["band"] = band_curve(where, band, vcm, frequency)
    currents, cpu["pump"] = pump_codes(where, vcm, vd)
    code, target = pick_code(currents, kvco)
    fit = np.polyfit(CONTROL_POINTS, np.array(curve) / F_TARGET, 2)[::-1]
    if "--whole" in sys.argv:
        whole_loop(where, band, code, vcm, vd, guess, cpu)
        return

    first = 4e-9  # fb starts low, so its first edge is a rising one and the PFD starts settled
    deck = settling_deck(where, code, vcm, vd, guess, fit, first, first - PHASE_STEP)
    # The transient's own operating point fails at the fast corner where a plain op converges, so the
    # op is solved first and every node of it starts the transient as a .nodeset.
    head, control = deck.split(".control", 1)
    text, cpu["settling_op"] = ngspice(where, "settling_op", head + ".control\nset num_threads=1\nop\nprint all\n.endc")
    start = "".join(f".nodeset v({node})={value:.9g}\n" for node, value in values(text).items()
                    if not node.startswith(("n.", "q.", "b.")) and node not in ("vdda", "vddd"))
    _, cpu["settling"] = ngspice(where, "settling", head + start + ".control" + control)
    figures, trajectory = measure_settling(where)

    # Ten cycles on transistors, started from the settled lines with the reference 30 ps early.
    vd_end, vcm_end = figures["vd_end_v"], figures["vcm_end_v"]
    edge = first_fb_edge(where, band, code, vcm_end, vd_end, guess)
    error_start = figures["error_mean_ps"] * 1e-12 + CHECK_LEAD
    _, cpu["check"] = ngspice(where, "loop", loop_deck(where, band, code, vcm_end, vd_end, guess, edge - error_start,
                                                      edge + (CHECK_CYCLES + 1.5) / F_REF))
    check = measure_check(where, figures["error_mean_ps"] * 1e-12)
    figures |= check
    settled_lock = figures["locked"]
    figures["locked"] = int(settled_lock and check["count_ok"] and check["correction_ok"])

    summary = {"corner": where["name"], "band": band, "band_margin": margin, "code": code, "icp_ua": currents[code] * 1e6,
               "icp_target_ua": target * 1e6, "kvco_mhz_v": kvco / 1e6, "vd_start": vd, "vcm": vcm, "fit": list(fit),
               "band_curve_ghz": [f / 1e9 for f in curve], "extremes_ghz": {f"{b},{v}": f / 1e9 for (b, v), f in frequency.items()},
               "figures": figures, "cpu_s": cpu, "trajectory": trajectory}
    (where["dir"] / "loop_summary.json").write_text(json.dumps(summary))

    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"icp_ua = {currents[code] * 1e6:.3f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vd_start_v = {vd:.4f}")
    print(f"settling_locked = {settled_lock}")
    for name in ("locked", "spe_ps", "spread_ps", "period_ppm", "wide_ns", "settle_ns", "spur_dbc", "cmfb_on_ns",
                 "vcm_end_v", "vd_end_v", "count_ok", "counts_min", "counts_max", "correction_ok", "check_vd_change_mv",
                 "check_error_ps", "check_offset_ps", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, waveform.WaveformError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
