import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RUN = """pass cold_start_rate0_locked
FAIL cold_start_rate0_table4_trim_ratio 1.520 of nominal
pass cold_start_rate0_mod
case cold_start checks = 3
case cold_start failures = 1
"""


def test_figure_known_answer():
    assert logic.figure("samples = 12\nunknown_outputs = 0\n", "unknown_outputs") == 0
    assert logic.figure("x\n  cpu_s = 1.5e2\n", "cpu_s") == 150.0


def test_figure_missing_or_garbled_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("samples = 12\n", "unknown_outputs")
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = x3\n", "unknown_outputs")
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs")


def test_case_result_known_answer():
    checks, failures, failed = logic.case_result(RUN, "cold_start")
    assert (checks, failures) == (3, 1)
    assert failed == ["cold_start_rate0_table4_trim_ratio"]


def test_case_result_that_disagrees_with_its_lines_fails():
    with pytest.raises(logic.BenchError):
        logic.case_result(RUN.replace("failures = 1", "failures = 0"), "cold_start")
    with pytest.raises(logic.BenchError):
        logic.case_result(RUN.replace("pass cold_start_rate0_mod\n", ""), "cold_start")


def test_case_result_of_a_crashed_run_fails():
    crashed = RUN.split("case cold_start checks")[0] + "%Fatal: closed loop outside the pump compliance\n"
    with pytest.raises(logic.BenchError):
        logic.case_result(crashed, "cold_start")
    with pytest.raises(logic.BenchError):
        logic.case_result(RUN, "drift")


def test_deck_value():
    text = "lock_cycles = 4.680410e+01\nNote: done\n"
    assert logic.deck_value(text, "lock_cycles") == pytest.approx(46.8041)
    with pytest.raises(logic.BenchError):
        logic.deck_value("lock_cycles = nan\n", "lock_cycles")
    with pytest.raises(logic.BenchError):
        logic.deck_value("", "locked_max")


def test_default_typical_is_the_model_bench_set():
    assert logic.TYPICAL.name == "model_params_typical.txt"
    assert logic.typical_problem(logic.TYPICAL.resolve()) is None


def test_typical_set_missing_or_without_origin_fails(tmp_path, monkeypatch):
    assert "missing" in logic.typical_problem(tmp_path / "absent.txt")
    copy = tmp_path / "model_params_typical.txt"
    copy.write_text("".join(line + "\n" for line in logic.TYPICAL.read_text().splitlines()[2:]))
    monkeypatch.setattr(logic, "TYPICAL", copy)
    assert "origin" in logic.typical_problem(copy.resolve())
