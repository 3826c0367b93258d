import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

ROUTE = CASES / "flow_route.json"
SLOW = CASES / "flow_corner_slow.rpt"
FAST = CASES / "flow_corner_fast.rpt"
CPU = CASES / "flow_cpu.txt"


def sections(text):
    """Corner line and the report's groups, each group as its own block of text."""
    corner, _, body = text.partition("\n")
    blocks = []
    for line in body.splitlines(keepends=True):
        if line.startswith(("max_delay/setup group", "min_delay/hold group")):
            blocks.append("")
        blocks[-1] += line
    return corner, blocks


def reordered(path, tmp_path, worst, first):
    """The report with the group named by worst moved to the front or to the back."""
    corner, blocks = sections(path.read_text())
    chosen = [block for block in blocks if block.startswith(worst)]
    rest = [block for block in blocks if not block.startswith(worst)]
    assert len(chosen) == 1
    blocks = chosen + rest if first else rest + chosen
    out = tmp_path / path.name
    out.write_text(corner + "\n" + "".join(blocks))
    return out


# KNOWN ANSWERS
def test_figures_known_answer():
    figures = report.figures(ROUTE, SLOW, FAST, CPU)
    assert figures["violations"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(0.6401, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.0642, abs=1e-9)
    assert figures["cpu_s"] == pytest.approx(483.29 + 13.62 + 0.68 + 0.05 + 0.66 + 0.06, abs=1e-9)


def test_setup_from_slow_and_hold_from_fast():
    # The fast corner's setup (2.1494) and the slow corner's hold (0.1113) are both wrong answers
    assert report.corner_slacks(SLOW, "slow") == pytest.approx((0.6401, 0.1113), abs=1e-9)
    assert report.corner_slacks(FAST, "fast") == pytest.approx((2.1494, 0.0642), abs=1e-9)


def test_corner_files_swapped_fail():
    with pytest.raises(report.ReportError, match="corner slow"):
        report.figures(ROUTE, FAST, SLOW, CPU)


def test_negative_slack_keeps_its_sign():
    setup, hold = report.corner_slacks(CASES / "flow_corner_slow_violated.rpt", "slow")
    assert setup == pytest.approx(-0.1250, abs=1e-9)
    assert hold == pytest.approx(0.1113, abs=1e-9)


@pytest.mark.parametrize("first", [True, False])
def test_worst_setup_in_either_order(tmp_path, first):
    path = reordered(SLOW, tmp_path, "max_delay/setup group fb", first)
    assert report.corner_slacks(path, "slow")[0] == pytest.approx(0.6401, abs=1e-9)


@pytest.mark.parametrize("first", [True, False])
def test_worst_hold_in_either_order(tmp_path, first):
    path = reordered(FAST, tmp_path, "min_delay/hold group fb", first)
    assert report.corner_slacks(path, "fast")[1] == pytest.approx(0.0642, abs=1e-9)


def test_violations_are_the_last_iteration_count():
    # The metrics also hold every iteration's count (1001 and 10 here)
    assert report.route_violations(ROUTE) == 2


# FAILURES
@pytest.mark.parametrize("which", range(4))
def test_missing_file_fails(tmp_path, which):
    paths = [ROUTE, SLOW, FAST, CPU]
    paths[which] = tmp_path / "absent"
    with pytest.raises(report.ReportError, match="no such report"):
        report.figures(*paths)


def test_missing_drc_count_fails():
    with pytest.raises(report.ReportError, match="detailedroute__route__drc_errors"):
        report.route_violations(CASES / "flow_route_no_drc.json")


def test_missing_hold_section_fails():
    with pytest.raises(report.ReportError, match="no min_delay/hold group"):
        report.figures(ROUTE, SLOW, CASES / "flow_corner_fast_no_hold.rpt", CPU)


def test_empty_corner_report_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text("corner slow\n")
    with pytest.raises(report.ReportError, match="no max_delay/setup group"):
        report.figures(ROUTE, path, FAST, CPU)


@pytest.mark.parametrize(
    "arguments",
    [
        (CASES / "flow_route_garbled.json", SLOW, FAST, CPU),
        (ROUTE, CASES / "flow_corner_slow_garbled.rpt", FAST, CPU),
        (ROUTE, SLOW, FAST, CASES / "flow_cpu_garbled.txt"),
    ],
)
def test_garbled_number_fails(arguments):
    with pytest.raises(report.ReportError):
        report.figures(*arguments)


def test_slack_that_does_not_match_its_delays_fails(tmp_path):
    # A slack with its sign dropped no longer equals required minus actual
    path = tmp_path / "slow.rpt"
    path.write_text(SLOW.read_text().replace("9.0575    1.3539", "9.0575   -1.3539"))
    with pytest.raises(report.ReportError, match="does not follow"):
        report.corner_slacks(path, "slow")


# COMMAND LINE
def test_main_prints_the_four_figures(capsys):
    assert report.main([str(ROUTE), str(SLOW), str(FAST), str(CPU)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 2",
        "setup_slack_ns = 0.6401",
        "hold_slack_ns = 0.0642",
        "cpu_s = 498.4",
    ]


def test_main_prints_no_figure_on_failure(capsys):
    garbled = CASES / "flow_corner_slow_garbled.rpt"
    assert report.main([str(ROUTE), str(garbled), str(FAST), str(CPU)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unreadable line" in captured.err


@pytest.mark.parametrize(
    "change, message",
    [
        ({"FLOW_HOME": None}, "FLOW_HOME is not set"),
        ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
        ({"FLOW_HOME": "/nonexistent/flow"}, "no Makefile"),
    ],
)
def test_run_script_checks_its_tools(tmp_path, change, message):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    for name, value in change.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    environment["SIGNOFF_DIR"] = str(tmp_path / "run")
    result = subprocess.run(
        ["bash", str(ROOT / "flow" / "run.sh")], env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("first", [True, False])
def test_crossing_bound_group_read_in_either_order(tmp_path, first):
    # set_max_delay on the clock crossings puts its paths in a group named "path delay"
    path = reordered(CASES / "flow_corner_slow_path_delay.rpt", tmp_path, "max_delay/setup group path delay", first)
    assert report.corner_slacks(path, "slow") == pytest.approx((0.2064, 0.1228), abs=1e-9)
