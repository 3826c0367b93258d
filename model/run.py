#!/usr/bin/env python3
import argparse
import json
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
sys.path.insert(0, str(MODEL))

import loop_figures as figures  # noqa: E402

BLOCKS = [
    "lunaquad_model_pkg.sv", "lunaquad_bias.sv", "lunaquad_pfd.sv", "lunaquad_charge_pump.sv",
    "lunaquad_cmfb.sv", "lunaquad_loop_filter.sv", "lunaquad_ring.sv", "lunaquad_analog.sv",
    "lunaquad_model.sv",
]
STEP = 0.5e-9          # s, as in the testbench
STEP_CYCLES = 150
SHIFTS = {"nominal": 1.0, "up": 1.03, "down": 0.97}   # ring frequency after calibration, as in the testbench


def control_sources():
    top = ROOT / "rtl" / "lunaquad_control.sv"
    if not top.is_file():
        raise SystemExit(f"error: {top} is missing; the model is built around the control RTL")
    # packages first, so that the modules that import them compile in one pass
    parts = sorted((ROOT / "rtl").glob("*.sv"), key=lambda p: (not p.stem.endswith("_pkg"), p.name))
    return parts


def build(outdir):
    sources = control_sources()
    command = [
        "verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "--timescale-override", "1s/1fs", "--top-module", "lunaquad_model_tb",
        # Unrolled parameter loops and -Os double the C++ compile time and gain nothing at run time.
        "--unroll-count", "1", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_GLOBAL=-O1 OPT_SLOW=-O0",
        "-Mdir", str(outdir / "build"),
        *[str(MODEL / name) for name in BLOCKS], *[str(p) for p in sources],
        str(MODEL / "tb" / "lunaquad_model_tb.sv"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    (outdir / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-4000:])
        raise SystemExit(f"error: model build failed, see {outdir / 'build.log'}")
    return outdir / "build" / "Vlunaquad_model_tb"


def simulate(binary, params, outdir):
    trace = outdir / "trace.txt"
    result = subprocess.run(
        [str(binary), f"+params={params}", f"+trace={trace}"], capture_output=True, text=True
    )
    (outdir / "simulation.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
        sys.stderr.write((result.stdout + result.stderr)[-4000:])
        raise SystemExit(f"error: model run failed, see {outdir / 'simulation.log'}")
    return trace


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# FIGURES FROM THE TRACE
def record_errors(record):
    return figures.phase_errors(record.ref[:, 0], record.fb)


def step_response(record):
    """Static error before the step, then the error and control of STEP_CYCLES cycles from the
    first early reference edge."""
    errors, _ = record_errors(record)
    first = np.searchsorted(record.ref[:, 0], record.start - 1e-12)
    if first < 10 or errors.size - first < STEP_CYCLES:
        raise SystemExit(f"error: step record {record.name} is too short")
    after = slice(first, first + STEP_CYCLES)
    return errors[:first].mean(), errors[after], record.ref[after, 1]


def lock_time(record, start, period):
    """Later of the model's own settling and the logic's locked bit, or None."""
    errors, periods = record_errors(record)
    settled = figures.settle_time(record.ref[:, 0], errors, periods, start, period)
    locked = record.ref[:, 3] > 0.5
    if settled is None or not locked[-1]:
        return None
    unlocked = np.flatnonzero(~locked)
    bit = record.ref[unlocked[-1] + 1, 0] - start if unlocked.size else 0.0
    return max(settled, bit)


def evaluate(params, records, registers, lock_points, outdir):
    period = 1.0 / params["f_ref"]
    out = {}

    cold = records["cold_start"]
    cold_time = lock_time(cold, cold.start, period)
    out["cold_start_us"] = 1e6 * (cold.ref[-1, 0] - cold.start if cold_time is None else cold_time)
    out["cold_start_settled"] = int(cold_time is not None)

    # the same from the first relock case, which starts at rate 0
    rate0 = records["cold_start_0"]
    rate0_time = lock_time(rate0, rate0.start, period)
    out["cold_start_rate0_us"] = 1e6 * (rate0.ref[-1, 0] - rate0.start if rate0_time is None else rate0_time)

    # rate changes, at the calibration's frequencies and with the ring shifted after it
    relocks, sweeps, lengths = {}, {}, {}
    for shift in SHIFTS:
        for first in range(5):
            for second in range(5):
                if first != second:
                    key = (shift, first, second)
                    record = records[f"relock_{shift}_{first}_{second}"]
                    relocks[key] = lock_time(record, record.start, period)
                    sweeps[key] = len(record.sweeps)
                    lengths[key] = record.ref[-1, 0] - record.start
    (outdir / "relock.json").write_text(json.dumps(
        {f"{s}_{a}_{b}": {"relock_us": None if t is None else 1e6 * t, "sweeps": sweeps[(s, a, b)]}
         for (s, a, b), t in relocks.items()}, indent=1))

    out.update(figures.relock_figures(relocks, sweeps, lengths, SHIFTS))

    # table, trim and peaking
    # STATUS shows cal_fail of the current rate only, so an invalid entry of any rate counts too
    entries = [registers[f"table_{rate}"] for rate in range(5)]
    out["cal_fail"] = int((registers["status"] >> 5) & 1 or any(entry >> 7 == 0 for entry in entries))
    peaking = []
    for rate in range(5):
        entry = entries[rate]
        band, code = (entry >> 4) & 7, entry & 15
        out[f"band_{rate}"] = band
        out[f"icp_{rate}"] = code
        out[f"table_valid_{rate}"] = entry >> 7
        out[f"trim_ratio_{rate}"] = figures.trim_ratio(params, rate, band, code, lock_points[rate][0])
        static, errors, _ = step_response(records[f"step_{rate}"])
        out[f"peaking_db_{rate}"] = figures.peaking_db(errors, STEP, static)
        peaking.append(out[f"peaking_db_{rate}"])
    out["peaking_db"] = max(peaking)
    out["lock_vd_v"], out["lock_vcm_v"] = lock_points[4]

    # step at 3.2 GHz for the loop bench
    _, errors, control = step_response(records["step_4"])
    (outdir / "step_3g2.json").write_text(json.dumps({
        "step_s": STEP,
        "reference_period_s": period,
        "band": out["band_4"],
        "icp": out["icp_4"],
        "lock_vd_v": out["lock_vd_v"],
        "lock_vcm_v": out["lock_vcm_v"],
        "phase_error_s": errors.tolist(),
        "control_vd_v": control.tolist(),
    }, indent=1))

    # CMFB in a long lock
    # With fewer than two turn-ons in the record, the interval comes from the common-mode equations.
    long_lock = records["cmfb"]
    turn_ons = long_lock.cmfb_on
    out["cmfb_turn_ons"] = len(turn_ons)
    if len(turn_ons) >= 2:
        out["cmfb_interval_us"] = 1e6 * (turn_ons[1] - turn_ons[0])
        out["cmfb_interval_simulated"] = 1
    else:
        interval = figures.cmfb_interval(params)
        if math.isinf(interval):
            # no drift at all, so the watched span is a lower bound
            interval = long_lock.ref[-1, 0] - long_lock.start
        out["cmfb_interval_us"] = 1e6 * interval
        out["cmfb_interval_simulated"] = 0

    # disturbance of the first turn-on with 50 locked cycles ahead of it
    errors, _ = record_errors(long_lock)
    onsets = [k for k in np.searchsorted(long_lock.ref[:, 0], turn_ons) if 50 <= k <= errors.size - 10]
    out["cmfb_disturb_measured"] = int(bool(onsets))
    out["cmfb_disturb_ps"] = 0.0
    if onsets:
        before = errors[onsets[0] - 50:onsets[0]]
        after = errors[onsets[0]:onsets[0] + 300]
        out["cmfb_disturb_ps"] = 1e12 * np.abs(after - before.mean()).max()
    return out


def main():
    parser = argparse.ArgumentParser(description="Build and run the lunaquad model on a parameter file.")
    parser.add_argument("params")
    parser.add_argument("outdir")
    args = parser.parse_args()

    params_path = Path(args.params).resolve()
    try:
        params = figures.read_parameters(params_path)
    except figures.ParameterError as error:
        raise SystemExit(f"error: {error}")
    outdir = Path(args.outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)

    binary = build(outdir)
    build_cpu = child_cpu()
    trace = simulate(binary, params_path, outdir)
    model_cpu = child_cpu() - build_cpu

    try:
        records, registers, lock_points = figures.read_trace(trace)
        out = evaluate(params, records, registers, lock_points, outdir)
    except (figures.TraceError, KeyError) as error:
        raise SystemExit(f"error: the model trace is incomplete: {error}")
    out["model_cpu_s"] = model_cpu
    out["build_cpu_s"] = build_cpu
    for name, value in out.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise SystemExit(f"error: {name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
