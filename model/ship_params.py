#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))

import loop_figures as figures  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_fast_rc", "fast_hot")


def run_commit(run_folder):
    result = subprocess.run(["git", "-C", str(run_folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit(f"error: no commit for {run_folder} ({result.stderr.strip()}), give it with --commit")
    return result.stdout.strip()


def run_name(run_folder):
    """The run folder as its own checkout names it (build/signoff/NAME), or in full outside one."""
    result = subprocess.run(["git", "-C", str(run_folder), "rev-parse", "--show-toplevel"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        return str(run_folder)
    return str(run_folder.relative_to(Path(result.stdout.strip()).resolve()))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy the fitted model parameters of every corner from a sign-off run folder.")
    parser.add_argument("run_folder", help="sign-off run folder, holding spec/model/CORNER/model_params.txt")
    parser.add_argument("--commit", help="commit of the run (default: read from the run folder's checkout)")
    parser.add_argument("--out", default=str(MODEL / "params"), help="folder of the shipped sets")
    args = parser.parse_args(argv)

    run_folder = Path(args.run_folder).resolve()
    commit = args.commit or run_commit(run_folder)

    # CHECK EVERY CORNER BEFORE WRITING ANY
    sources = {}
    for corner in CORNERS:
        source = run_folder / "spec" / "model" / corner / "model_params.txt"
        if not source.is_file():
            raise SystemExit(f"error: corner {corner} has no fitted set, {source} is missing")
        try:
            figures.read_parameters(source)
        except figures.ParameterError as error:
            raise SystemExit(f"error: corner {corner}: {error}")
        sources[corner] = source

    # WRITE
    command = f"python3 model/ship_params.py {run_name(run_folder)}"
    if args.commit:
        command += f" --commit {args.commit}"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner, source in sources.items():
        origin = f"# Generated file, do not edit: {command} (sign-off run of commit {commit})\n"
        (out / f"{corner}.txt").write_text(origin + source.read_text())
        print(f"{corner}: {out / f'{corner}.txt'}")


if __name__ == "__main__":
    main()
