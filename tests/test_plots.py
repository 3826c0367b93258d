import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402


def ring_log(edges=16):
    lines = []
    for band in range(8):
        lines.append(f"f_lo_{band} = {1.5 + 0.3 * band:.3f}")
        lines.append(f"f_hi_{band} = {2.0 + 0.3 * band:.3f}")
    return "\n".join(lines[:edges]) + "\n"


def summary():
    return {"band_curve_ghz": [3.0, 3.1, 3.2, 3.3, 3.4], "band": 5, "corner": "typical",
            "trajectory": {"time": [0.0, 1e-6], "vd": [0.1, 0.2], "ref_edges": [0.0, 1e-8], "errors": [1e-11, 0.0]}}


def make_run(folder, edges=16):
    ring = folder / "spec" / "ring" / "typical"
    loop = folder / "spec" / "loop" / "typical"
    ring.mkdir(parents=True)
    loop.mkdir(parents=True)
    (ring / "run.log").write_text(ring_log(edges))
    (loop / "loop_summary.json").write_text(json.dumps(summary()))
    return folder


def draw(run, out):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), str(run), "test run", str(out)],
                          capture_output=True, text=True)


def test_band_edges_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ring_log())
    edges = plots.band_edges(log)
    assert edges["f_lo_0"] == 1.5
    assert edges["f_hi_7"] == pytest.approx(4.1)
    assert edges["f_lo_3"] == pytest.approx(2.4)


def test_band_edges_short_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ring_log(15))
    with pytest.raises(SystemExit):
        plots.band_edges(log)


def test_run_folder_draws_both(tmp_path):
    run = make_run(tmp_path / "signoff" / "lunaquad")
    done = draw(run, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "tuning_curves.png").stat().st_size > 1000
    assert (tmp_path / "out" / "lock_transient.png").stat().st_size > 1000


def test_fault_folder_refused(tmp_path):
    run = make_run(tmp_path / "signoff" / "lunaquad" / "faults" / "cmfb_detect_one_copy" / "run")
    done = draw(run, tmp_path / "out")
    assert done.returncode != 0
    assert "fault" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_ring_run_fails(tmp_path):
    run = make_run(tmp_path / "lunaquad")
    (run / "spec" / "ring" / "typical" / "run.log").unlink()
    done = draw(run, tmp_path / "out")
    assert done.returncode != 0
    assert "ring/typical/run.log" in done.stderr


def test_folder_without_spec_fails(tmp_path):
    (tmp_path / "build").mkdir()
    done = draw(tmp_path / "build", tmp_path / "out")
    assert done.returncode != 0
