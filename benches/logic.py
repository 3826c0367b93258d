#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL_PACKAGE = ROOT / "model" / "lunaquad_model_pkg.sv"
TESTS = ROOT / "tests" / "logic"
VLNGGEN = pathlib.Path(shutil.which("ngspice") or "ngspice").resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"
TYPICAL_ORIGIN = "# Generated file, do not edit: python3 benches/model.py --params-only"

# (case, parameter set) runs of the Verilator bench
RUNS = [
    ("cold_start", "typical"),
    ("rate_changes", "typical"),
    ("overrides", "typical"),
    ("manual", "typical"),
    ("loss", "typical"),
    ("pd_reset", "typical"),
    ("reach", "reach"),
    ("no_bracket", "no_bracket"),
    ("drift", "drift"),
    ("extremes", "extremes"),
]

# lock output of the d_cosim deck, in reference cycles after reset release: the three
# register writes and the reset synchronizer take 8 cycles, the window 32 and its
# handshake up to 10
LOCK_CYCLES_MIN = 32 + 8
LOCK_CYCLES_MAX = 32 + 8 + 10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# PARSING
def figure(text, name):
    """The number printed as 'name = number'; exactly one such line must be there."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines found, one expected")
    if not re.fullmatch(NUMBER, found[0]):
        raise BenchError(f"{name}: '{found[0]}' is not a number")
    return float(found[0])


def case_result(text, case):
    """Checks, failures and the names of the failed checks of one bench run."""
    checks = figure(text, f"case {case} checks")
    failures = figure(text, f"case {case} failures")
    failed = re.findall(r"^FAIL (\S+)", text, re.MULTILINE)
    passed = re.findall(r"^pass (\S+)", text, re.MULTILINE)
    if checks != int(checks) or failures != int(failures):
        raise BenchError(f"case {case}: counts are not whole numbers")
    if len(failed) != failures or len(failed) + len(passed) != checks:
        raise BenchError(f"case {case}: {len(passed)} passed and {len(failed)} failed lines "
                         f"against {int(checks)} checks and {int(failures)} failures")
    return int(checks), int(failures), failed


def deck_value(text, name):
    """A value that ngspice printed as 'name = number'; the last one counts."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{name} not printed by the deck")
    return float(found[-1])


# RUNNING
def run(command, cwd, log, limit_s=1800):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran out of time, log {log}")
    text = pathlib.Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:3]))} ... exited {done.returncode}, log {log}")
    return text


def reset_test(work):
    image = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", "lunaquad_reset_tb", *RTL,
         TESTS / "lunaquad_reset_tb.sv"], work, work / "reset_build.log")
    text = run(["vvp", "-n", image], work, work / "reset_run.log")
    return int(figure(text, "unknown_outputs"))


def build_bench(work):
    model = [MODEL_PACKAGE] + sorted(p for p in (ROOT / "model").glob("*.sv") if p != MODEL_PACKAGE)
    # -O0 and no loop unrolling keep the C++ build near 1.5 CPU minutes. -Os takes several times
    # that for the model's coroutines, and unrolled, the parameter checks that every lookup
    # inlines made four times the C++ (five minutes); the runs are short either way.
    run(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1s/1fs",
         "-Wno-fatal", "-Wno-ZERODLY", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         "--unroll-count", "1",
         "--top-module", "lunaquad_logic_tb",
         "--Mdir", work / "obj_dir", "-o", "logic_tb",
         *model, *RTL, TESTS / "lunaquad_logic_tb.sv"], work, work / "bench_build.log")
    return work / "obj_dir" / "logic_tb"


def build_cosim(work):
    cosim = work / "cosim"
    shutil.rmtree(cosim, ignore_errors=True)
    cosim.mkdir()
    # vlnggen names the library after the first .v source; the sources are .sv, so it writes .so
    run(["ngspice", VLNGGEN, "--", "--top-module", "lunaquad_cosim",
         ROOT / "rtl" / "cosim" / "lunaquad_cosim.sv", *RTL], cosim, cosim / "vlnggen.log")
    library = cosim / ".so"
    if not library.exists():
        raise BenchError("vlnggen wrote no library")
    library.rename(cosim / "lunaquad_cosim.so")
    return cosim


def typical_problem(path):
    """Why the typical set cannot be used, or None. The default file must be the model bench's own."""
    if not path.is_file():
        return f"typical set {path} is missing"
    if path == TYPICAL.resolve() and not path.read_text().startswith(TYPICAL_ORIGIN):
        return f"{path} does not begin with its origin line"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench of lunaquad_control")
    parser.add_argument("--typical", default=str(TYPICAL),
                        help="parameter file of the typical set (default: the model bench's typical set)")
    args = parser.parse_args(argv)

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    failures = 0
    checks = 0
    broken = []

    # parameter sets
    params = work / "params"
    run([sys.executable, TESTS / "make_params.py", params], work, work / "params.log")
    sets = {name: params / f"{name}.params" for _, name in RUNS}
    sets["typical"] = pathlib.Path(args.typical).resolve()
    problem = typical_problem(sets["typical"])
    if problem:
        broken.append(problem)
        failures += 1
        print(f"FAIL typical_set {problem}")

    # reset test
    unknown_outputs = None
    try:
        unknown_outputs = reset_test(work)
    except BenchError as error:
        broken.append(f"reset test: {error}")
        failures += 1
        print(f"FAIL reset_test did not finish: {error}")

    # bench around the model
    try:
        bench = build_bench(work)
    except BenchError as error:
        broken.append(f"bench build: {error}")
        bench = None
    for case, name in RUNS:
        if bench is None:
            failures += 1
            print(f"FAIL {case} not run, the bench did not build")
            continue
        log = work / f"{case}.log"
        try:
            text = run([bench, f"+params={sets[name]}", f"+case={case}"], work, log)
            case_checks, case_failures, failed = case_result(text, case)
        except BenchError as error:
            broken.append(f"{case}: {error}")
            failures += 1
            print(f"FAIL {case} did not finish: {error}")
            continue
        checks += case_checks
        failures += case_failures
        for name_failed in failed:
            print(f"FAIL {case} {name_failed}")
        print(f"case {case} ({name}): {case_checks} checks, {case_failures} failed")

    # d_cosim decks
    try:
        cosim = build_cosim(work)
        text = run(["ngspice", "-b", TESTS / "cosim_locks.sp"], cosim, cosim / "locks.log")
        cycles = deck_value(text, "lock_cycles")
        checks += 1
        ok = LOCK_CYCLES_MIN <= cycles <= LOCK_CYCLES_MAX
        failures += 0 if ok else 1
        print(f"{'pass' if ok else 'FAIL'} cosim_locks lock_cycles {cycles:.1f}")
        text = run(["ngspice", "-b", TESTS / "cosim_other_rate.sp"], cosim, cosim / "other_rate.log")
        highest = deck_value(text, "locked_max")
        checks += 1
        ok = highest < 0.6
        failures += 0 if ok else 1
        print(f"{'pass' if ok else 'FAIL'} cosim_other_rate locked_max {highest:.3f} V")
    except BenchError as error:
        broken.append(f"cosim: {error}")
        failures += 1
        print(f"FAIL cosim did not finish: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    if unknown_outputs is not None:
        print(f"unknown_outputs = {unknown_outputs}")
    print(f"cpu_s = {cpu:.1f}")
    for problem in broken:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
