import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "loop_mismatch.py"
spec = importlib.util.spec_from_file_location("loop_mismatch", SCRIPT)
loop_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_mismatch)

LOCKED = """loop bench: transistor check: 10 reference cycles, reference 30 ps early from cycle 6
loop bench: done, locked 1, logic_locked 1
band = 6
locked = 1
logic_locked = 1
spe_ps = 21.2562
spur_dbc = -71.0079
cmfb_on_ns = 0
model_error_pct = 6.4096
start_ring_ppm = -20.2397
drift_ps_cycle = 1.04034
cpu_s = 1817.6
"""


def test_locked_sample_gives_its_figures():
    found, reason = loop_mismatch.read_sample(LOCKED)
    assert reason == ""
    assert found["spe_ps"] == pytest.approx(21.2562) and found["spur_dbc"] == pytest.approx(-71.0079)
    assert found["locked"] == 1 and found["cpu_s"] == pytest.approx(1817.6)


def test_failed_start_is_recorded_with_its_reason():
    text = "loop bench: transistor check: operating point\nloop bench failed: loop_start: ngspice exit 1\n"
    found, reason = loop_mismatch.read_sample(text)
    assert found is None and reason == "loop_start: ngspice exit 1"


@pytest.mark.parametrize("text", [None, LOCKED.replace("spe_ps = 21.2562\n", ""), LOCKED.replace("21.2562", "2x.1")])
def test_missing_or_garbled_log_gives_no_figures(text):
    found, reason = loop_mismatch.read_sample(text)
    assert found is None and reason


def test_table_lists_failures_beside_figures():
    results = {2: (None, "loop_start: ngspice exit 1"), 1: loop_mismatch.read_sample(LOCKED)}
    lines = loop_mismatch.table(results, "commit abc", ["extracted ring_vco", "schematic"]).splitlines()
    assert "on the extracted ring_vco and schematic netlists" in lines[2]
    rows = [line for line in lines if line.startswith("| 1 ") or line.startswith("| 2 ")]
    assert rows[0].startswith("| 1 | solved | 1 | 1 | 21.3 | -71.0 | 0 | 6.4 | -20 | 1.04 | 30.3 |")
    assert rows[1].startswith("| 2 | failed: loop_start: ngspice exit 1 |")


def test_sample_logs_are_found_by_number(tmp_path):
    for number in (1, 2, 10):
        folder = tmp_path / "spec" / "loop" / f"typical_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"sample {number}")
    assert sorted(loop_mismatch.sample_logs(tmp_path)) == [1, 2, 10]
