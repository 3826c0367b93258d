import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import loop_figures as figures  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_fast_rc", "fast_hot")
EXAMPLE = ROOT / "model" / "example" / "lunaquad_model_example.sv"
GOOD_SET = CASES / "model_params_typical.txt"
GARBLED_SET = CASES / "garbled_params.txt"
ORIGIN = re.compile(r"^# Generated file, do not edit: python3 model/ship_params\.py (\S+)"
                    r"(?: --commit \S+)? \(sign-off run of commit ([0-9a-f]{7,40})\)$")


# GENERATOR
def run_folder(base, corners=CORNERS, garbled=()):
    for corner in corners:
        folder = base / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(GARBLED_SET if corner in garbled else GOOD_SET, folder / "model_params.txt")
    return base


def ship(run, out, *extra):
    return subprocess.run([sys.executable, str(ROOT / "model" / "ship_params.py"), str(run),
                           "--out", str(out), *extra], capture_output=True, text=True)


def test_generator_copies_every_corner(tmp_path):
    run = run_folder(tmp_path / "run")
    result = ship(run, tmp_path / "out", "--commit", "abc1234")
    assert result.returncode == 0, result.stderr
    for corner in CORNERS:
        first, rest = (tmp_path / "out" / f"{corner}.txt").read_text().split("\n", 1)
        match = ORIGIN.match(first)
        assert match and match.group(1) == str(run.resolve()) and match.group(2) == "abc1234"
        assert rest == GOOD_SET.read_text()


def test_generator_names_the_run_from_its_checkout(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path / "checkout")], check=True)
    run = run_folder(tmp_path / "checkout" / "build" / "signoff" / "lunaquad")
    result = ship(run, tmp_path / "out", "--commit", "abc1234")
    assert result.returncode == 0, result.stderr
    match = ORIGIN.match((tmp_path / "out" / "slow.txt").read_text().split("\n", 1)[0])
    assert match and match.group(1) == "build/signoff/lunaquad"


def test_generator_refuses_missing_corner(tmp_path):
    run = run_folder(tmp_path / "run", corners=[c for c in CORNERS if c != "fast"])
    result = ship(run, tmp_path / "out", "--commit", "abc1234")
    assert result.returncode != 0
    assert "corner fast has no fitted set" in result.stderr
    assert not (tmp_path / "out").exists()


def test_generator_refuses_garbled_file(tmp_path):
    run = run_folder(tmp_path / "run", garbled=("slow",))
    result = ship(run, tmp_path / "out", "--commit", "abc1234")
    assert result.returncode != 0
    assert "corner slow" in result.stderr and "line 3 is not a name and a number" in result.stderr
    assert not (tmp_path / "out").exists()


def test_generator_needs_a_commit(tmp_path):
    # tmp_path lies outside any checkout, so git cannot name the commit
    result = ship(run_folder(tmp_path / "run"), tmp_path / "out")
    assert result.returncode != 0 and "--commit" in result.stderr


def test_shipped_sets():
    for corner in CORNERS:
        path = ROOT / "model" / "params" / f"{corner}.txt"
        first = path.read_text().split("\n", 1)[0]
        assert ORIGIN.match(first), f"{path} does not begin with its origin line"
        assert f"at the {corner} corner" in path.read_text()
        figures.read_parameters(path)


def test_file_list_is_complete():
    listed = [line.strip() for line in (ROOT / "model" / "files.f").read_text().splitlines()
              if line.strip() and not line.startswith("//")]
    expected = {str(p.relative_to(ROOT)) for p in (ROOT / "model").glob("*.sv")}
    expected |= {str(p.relative_to(ROOT)) for p in (ROOT / "rtl").glob("*.sv")}
    assert sorted(listed) == sorted(expected)
    assert listed[0] == "model/lunaquad_model_pkg.sv"


# MODEL IN BOTH SIMULATORS
# Both are built once per module, from the checkout root as the file list expects.
@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    work = tmp_path_factory.mktemp("icarus")
    (work / "timescale.f").write_text("+timescale+1s/1fs\n")
    image = work / "example.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "lunaquad_model_example",
                             "-c", str(work / "timescale.f"), "-f", "model/files.f", str(EXAMPLE)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    return ["vvp", "-n", str(image)]


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    work = tmp_path_factory.mktemp("verilator")
    result = subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint",
                             "-Wno-style", "-Wno-ZERODLY", "--timescale-override", "1s/1fs",
                             "--unroll-count", "1", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_GLOBAL=-O1 OPT_SLOW=-O0",
                             "--top-module", "lunaquad_model_example", "-Mdir", str(work),
                             "-f", "model/files.f", str(EXAMPLE)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    return [str(work / "Vlunaquad_model_example")]


@pytest.fixture(params=["icarus", "verilator"])
def simulator(request):
    return request.getfixturevalue(request.param)


def simulate(command, *plusargs):
    result = subprocess.run([*command, *plusargs], cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def test_example_passes_on_typical(simulator):
    status, text = simulate(simulator, "+corner=typical")
    assert status == 0, text[-3000:]
    assert "lunaquad_model_example: PASS" in text
    assert "FAIL" not in text


def test_corner_without_fit_stops(simulator):
    status, text = simulate(simulator, "+corner=no_such_corner")
    assert status != 0
    assert "corner no_such_corner has no fitted parameter set" in text
    assert "Expected: typical, slow, fast, slow_fast_rc, fast_hot" in text
    assert "PASS" not in text


def test_folder_without_the_corner_names_what_it_holds(simulator, tmp_path):
    shutil.copy(ROOT / "model" / "params" / "typical.txt", tmp_path / "typical.txt")
    status, text = simulate(simulator, "+corner=fast", f"+params_dir={tmp_path}")
    assert status != 0
    assert f"corner fast has no fitted parameter set ({tmp_path}/fast.txt not found)" in text
    assert f"Fitted corners in {tmp_path}: typical." in text


def test_missing_file_stops(simulator, tmp_path):
    status, text = simulate(simulator, f"+params={tmp_path / 'absent.txt'}")
    assert status != 0
    assert f"cannot open parameter file {tmp_path / 'absent.txt'}" in text


def test_garbled_file_stops(simulator):
    status, text = simulate(simulator, f"+params={GARBLED_SET}")
    assert status != 0
    assert f"{GARBLED_SET} line 3 is not a name and a number: filter_r1 ten_kilohm" in text
