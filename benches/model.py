#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from blocks import CODES, CONTROL_POINTS, F_REF, F_TARGET, RunFailed  # noqa: E402
from measure import fit  # noqa: E402

PARAMETER_FILE = "model_params.txt"
MODEL = ROOT / "model" / "run.py"
RATES = range(5)
MODEL_FIGURES = ("cold_start_us", "relock_us", "peaking_db", *(f"trim_ratio_{rate}" for rate in RATES),
                 *(f"band_{rate}" for rate in RATES), *(f"icp_{rate}" for rate in RATES), "cal_fail",
                 "cmfb_interval_us", "cmfb_disturb_ps", "lock_vd_v", "lock_vcm_v", "model_cpu_s")
TOP_RATE = 4
# four ngspice processes a corner while the ring groups run, one a group
WORKERS = int(os.environ.get("LUNAQUAD_MODEL_WORKERS", "4"))


# BLOCK MEASUREMENTS
def measure(where):
    """Every parameter of the model at this corner, the fit checks, and the CPU seconds of each step."""
    cpu = {}
    vcm, cpu["bias_op"] = blocks.reference_level(where)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rings = {name: pool.submit(blocks.ring_group, where, vcm, points, first, name, leak)
                 for name, points, first, leak in blocks.ring_jobs(vcm)}
        alone = {"filter_ac": pool.submit(blocks.filter_values, where, vcm),
                 "cmfb_sweep": pool.submit(blocks.cmfb_window, where, vcm),
                 "bias_settle": pool.submit(blocks.bias_settle, where),
                 "presets": pool.submit(blocks.presets, where, vcm)}

        frequency, leaks = {}, []
        for name, job in rings.items():
            found, leak, cpu[name] = job.result()
            frequency |= found
            leaks += leak
        curves = {band: [frequency[(band, vd)] for vd in CONTROL_POINTS] for band in blocks.BANDS}
        failing_bands = blocks.check_curves(curves)
        try:
            band, margin = fit.pick_band(curves, F_TARGET)
            lock_vd, kvco = fit.control_at(CONTROL_POINTS, curves[band], F_TARGET)
        except ValueError as problem:
            raise RunFailed(f"ring at 3.2 GHz: {problem}; bands failing the monotonic check: {failing_bands}") from None

        dependent = {"pump_codes": pool.submit(blocks.pump_codes, where, vcm, lock_vd),
                     "pfd_pump": pool.submit(blocks.pfd_charge, where, vcm, lock_vd),
                     "divider_delay": pool.submit(blocks.divider_delay, where, vcm, band, lock_vd)}
        results = {}
        for name, job in (alone | dependent).items():
            *found, seconds = job.result()
            results[name] = found
            if isinstance(seconds, dict):
                cpu |= {f"{name}_{part}": value for part, value in seconds.items()}
            else:
                cpu[name] = seconds

    up, dn, (line_min, line_max) = results["pump_codes"]
    filter_part, = results["filter_ac"]
    cmfb, = results["cmfb_sweep"]
    bias_settle, = results["bias_settle"]
    preset, = results["presets"]
    pfd, = results["pfd_pump"]
    div_delay, = results["divider_delay"]

    parameters = {"f_ref": F_REF}
    parameters |= {f"ring_vd_{k}": vd for k, vd in enumerate(CONTROL_POINTS)}
    parameters |= {f"ring_f_{b}_{k}": curves[b][k] for b in blocks.BANDS for k in range(len(CONTROL_POINTS))}
    parameters |= {f"icp_up_{code}": up[code] for code in CODES}
    parameters |= {f"icp_dn_{code}": dn[code] for code in CODES}
    parameters |= {"pfd_reset_s": pfd["pfd_reset_s"], "pfd_dead_s": pfd["pfd_dead_s"],
                   "wide_window_s": pfd["wide_window_s"], "div_delay_s": div_delay}
    parameters |= filter_part
    parameters |= {"vcm_ref_v": vcm, "preset_lo_vd": preset["preset_lo_vd"], "preset_hi_vd": preset["preset_hi_vd"],
                   "preset_settle_s": preset["preset_settle_s"], "cm_charge_c": pfd["cm_charge_c"],
                   "cmfb_i": cmfb["cmfb_i"], "cmfb_on_v": cmfb["cmfb_on_v"], "cmfb_off_v": cmfb["cmfb_off_v"],
                   "port_leak_a": max(leaks, key=abs), "line_min_v": line_min, "line_max_v": line_max,
                   "bias_settle_s": bias_settle}

    failing_codes = [code for code in CODES if not (up[code] > 0 and dn[code] > 0)]
    startup = max(abs(change) for key, change in blocks.STARTUP.items() if key[0] in rings)
    summary = {"startup_change": startup, "band": band, "margin": margin, "lock_vd": lock_vd, "kvco": kvco, "failing_bands": failing_bands,
               "failing_codes": failing_codes, "pfd": pfd, "cmfb": cmfb}
    return parameters, summary, cpu


def measured_figures(parameters, summary):
    """The measured parameters in the units of the datasheet, as name = number figures."""
    p = parameters
    return {
        "vcm_ref_v": p["vcm_ref_v"],
        "ring_fmin_ghz": p["ring_f_0_0"] / 1e9,
        "ring_fmax_ghz": p["ring_f_7_4"] / 1e9,
        "ring_monotonic_bands": len(blocks.BANDS) - len(summary["failing_bands"]),
        "ring_startup_change_pct": summary["startup_change"] * 100,
        "band_3g2": summary["band"],
        "band_margin_pct": summary["margin"] * 100,
        "vd_3g2_v": summary["lock_vd"],
        "kvco_3g2_mhz_v": summary["kvco"] / 1e6,
        "pump_positive_codes": len(CODES) - len(summary["failing_codes"]),
        "icp_up_min_ua": min(p[f"icp_up_{code}"] for code in CODES) * 1e6,
        "icp_up_max_ua": max(p[f"icp_up_{code}"] for code in CODES) * 1e6,
        f"icp_up_{blocks.LOCK_CODE}_ua": p[f"icp_up_{blocks.LOCK_CODE}"] * 1e6,
        f"icp_dn_{blocks.LOCK_CODE}_ua": p[f"icp_dn_{blocks.LOCK_CODE}"] * 1e6,
        "line_min_v": p["line_min_v"],
        "line_max_v": p["line_max_v"],
        "pfd_reset_ps": p["pfd_reset_s"] * 1e12,
        "pfd_dead_ps": p["pfd_dead_s"] * 1e12,
        "pfd_gain_ua": summary["pfd"]["pfd_gain_a"] * 1e6,
        "wide_window_ns": p["wide_window_s"] * 1e9,
        "wide_error_ns": summary["pfd"]["wide_error_s"] * 1e9,
        "div_delay_ps": p["div_delay_s"] * 1e12,
        "filter_r1_kohm": p["filter_r1"] / 1e3,
        "filter_c1_pf": p["filter_c1"] * 1e12,
        "filter_c2_pf": p["filter_c2"] * 1e12,
        "filter_r3_kohm": p["filter_r3"] / 1e3,
        "filter_c3_ff": p["filter_c3"] * 1e15,
        "filter_ccm_pf": p["filter_ccm"] * 1e12,
        "preset_lo_vd_v": p["preset_lo_vd"],
        "preset_hi_vd_v": p["preset_hi_vd"],
        "preset_settle_ns": p["preset_settle_s"] * 1e9,
        "cm_charge_fc": p["cm_charge_c"] * 1e15,
        "net_charge_fc": summary["pfd"]["net_charge_c"] * 1e15,
        "cmfb_i_ua": p["cmfb_i"] * 1e6,
        "cmfb_on_mv": p["cmfb_on_v"] * 1e3,
        "cmfb_off_mv": p["cmfb_off_v"] * 1e3,
        "port_leak_pa": p["port_leak_a"] * 1e12,
        "bias_settle_us": p["bias_settle_s"] * 1e6,
    }


def check(summary):
    problems = []
    if summary["failing_bands"]:
        problems.append(f"ring frequency not monotonic in the control in band(s) {summary['failing_bands']}")
    if summary["failing_codes"]:
        problems.append(f"pump current not positive at code(s) {summary['failing_codes']}")
    return problems


def write_parameters(where, parameters, name=PARAMETER_FILE):
    path = where["dir"] / name
    comments = [f"Model parameters of lunaquad at the {where['name']} corner "
                f"({os.environ.get('SIGNOFF_PROCESS', 'unknown')} devices, vdda {where['vdd']} V, "
                f"vddd {where['vdd_lv']} V, {where['temp']:g} C)",
                f"Generated by: signoff sim signoff/lunaquad.toml model --corner {where['name']}"]
    fit.write_parameters(path, parameters, comments)
    return path


# MODEL
def run_model(where, params_file):
    if not MODEL.is_file():
        raise RunFailed("model/run.py is not in the tree, so the model figures cannot be made")
    folder = where["dir"] / "model_run"
    folder.mkdir(exist_ok=True)
    log = where["dir"] / "model_run.log"
    with open(log, "w") as out:
        process = subprocess.Popen([sys.executable, str(MODEL), str(params_file), str(folder)], stdout=out,
                                   stderr=subprocess.STDOUT, cwd=ROOT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status):
        raise RunFailed(f"model/run.py exit {os.waitstatus_to_exitcode(status)} (see {log})")
    figures = blocks.values(text)
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise RunFailed(f"model/run.py printed no {', '.join(missing)} (see {log})")
    step_file = folder / "step_3g2.json"
    if not step_file.is_file():
        raise RunFailed(f"model/run.py wrote no {step_file.name}")
    return {name: figures[name] for name in MODEL_FIGURES}, step_file, usage.ru_utime + usage.ru_stime


def run(where):
    """Measure the blocks at this corner, fit the model and run it."""
    parameters, summary, cpu = measure(where)
    problems = check(summary)
    if problems:
        write_parameters(where, parameters, "model_params_unchecked.txt")
        raise RunFailed("; ".join(problems))
    params_file = write_parameters(where, parameters)
    figures, step_file, cpu["model"] = run_model(where, params_file)
    return {"figures": figures, "params": parameters, "params_file": params_file, "step_file": step_file,
            "band": int(figures[f"band_{TOP_RATE}"]), "code": int(figures[f"icp_{TOP_RATE}"]),
            "lock_vd": figures["lock_vd_v"], "vcm": figures["lock_vcm_v"], "cpu": cpu,
            "measured": measured_figures(parameters, summary)}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def show_cpu(cpu):
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


# TYPICAL PARAMETER SET
def regenerate(target):
    """Measure at typical through signoff and copy the parameter file to target with its origin."""
    out = ROOT / "build" / "model_params"
    command = ["signoff", "sim", "signoff/lunaquad.toml", "model", "--corner", "typical", "--out", str(out)]
    source = out / "spec" / "model" / "typical" / PARAMETER_FILE
    # a parameter file left by an earlier run must never pass for this one's
    source.unlink(missing_ok=True)
    done = subprocess.run(command, cwd=ROOT)
    if not source.is_file():
        print(f"model bench: no parameter file from {' '.join(command)} (exit {done.returncode})", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    origin = [line for line in lines if line.startswith("#")]
    header = ["# Generated file, do not edit: python3 benches/model.py --params-only "
              f"{os.path.relpath(target, ROOT) if target.is_absolute() else target}",
              "# It runs signoff sim signoff/lunaquad.toml model --corner typical and copies the parameter file."]
    target.write_text("\n".join(header + origin + body) + "\n")
    if done.returncode:
        print(f"model bench: parameters written, but the bench exited {done.returncode}", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params-only", type=Path, metavar="OUT")
    arguments = parser.parse_args()
    if arguments.params_only:
        return regenerate(arguments.params_only)

    where = blocks.corner()
    parameters, summary, cpu = measure(where)
    show(measured_figures(parameters, summary))
    problems = check(summary)
    if problems:
        write_parameters(where, parameters, "model_params_unchecked.txt")
        show_cpu(cpu)
        raise RunFailed("; ".join(problems))
    params_file = write_parameters(where, parameters)
    try:
        figures, _, cpu["model"] = run_model(where, params_file)
    finally:
        show_cpu(cpu)
    show(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
