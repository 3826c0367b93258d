import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)
import blocks  # noqa: E402


def step_file(folder, errors):
    path = folder / "step_3g2.json"
    path.write_text(json.dumps({"step_s": 0.5e-9, "band": 6, "icp": 7, "phase_error_s": errors}))
    return path


# MODEL'S LOCKED PHASE ERROR
def test_model_lock_error_is_the_last_cycle_as_fb_minus_ref(tmp_path):
    # the model writes ref minus fb: a 0.5 ns step that settles to +2.5 ps, so fb leads by 2.5 ps
    errors = [-500e-12 * 0.9 ** k + 2.5e-12 for k in range(150)]
    found = loop.model_locked_error(step_file(tmp_path, errors))
    assert found == pytest.approx(-errors[-1], rel=1e-9)
    assert found == pytest.approx(-2.5e-12, rel=1e-3)


def test_model_lock_error_takes_the_last_cycle_not_the_first(tmp_path):
    errors = [-500e-12] + [10e-12] * 148 + [-4e-12]
    assert loop.model_locked_error(step_file(tmp_path, errors)) == pytest.approx(4e-12, rel=1e-12)
    assert loop.model_locked_error(step_file(tmp_path, errors[::-1])) == pytest.approx(500e-12, rel=1e-12)


@pytest.mark.parametrize("errors", [[1e-12] * 99, [1e-12] * 149 + [float("nan")]])
def test_model_lock_error_refuses_a_short_or_unfinished_record(tmp_path, errors):
    with pytest.raises(loop.RunFailed):
        loop.model_locked_error(step_file(tmp_path, errors))


def test_model_lock_error_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        loop.model_locked_error(tmp_path / "no_such_step.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"phase_error_s": [1e-12, 2e-12')
    with pytest.raises(ValueError):
        loop.model_locked_error(garbled)
    unnamed = tmp_path / "unnamed.json"
    unnamed.write_text(json.dumps({"errors": [1e-12] * 150}))
    with pytest.raises(KeyError):
        loop.model_locked_error(unnamed)


# RING POINTS BY ALTERED SOURCES
def test_altered_point_sets_each_band_bit_and_both_lines():
    lines = blocks.altered_point(5, 0.3, 1.45, 1.2)
    assert lines == ["alter vband0 dc = 1.2", "alter vband1 dc = 0", "alter vband2 dc = 1.2",
                     "alter vcontrol_p dc = 1.600000", "alter vcontrol_n dc = 1.300000"]
    lines = blocks.altered_point(2, -0.6, 1.4, 1.14)
    assert lines == ["alter vband0 dc = 0", "alter vband1 dc = 1.14", "alter vband2 dc = 0",
                     "alter vcontrol_p dc = 1.100000", "alter vcontrol_n dc = 1.700000"]


def test_ring_deck_stops_at_the_second_rise_after_the_wait():
    deck = blocks.ring_deck({"vdd_lv": 1.2}, [(6, 0.0)], 1.45, (3.0e9, 7.0e9))
    control = deck.split(".control\n", 1)[1].splitlines()
    start = control.index("stop when time > $tstart")
    assert control[start + 1] == "tran $tstep $tlimit 0 $tstep"
    stops = [line for line in control[start + 2:] if line.startswith("stop when")]
    assert stops == ["stop when v(ring_i_p) < v(ring_i_n)", "stop when v(ring_i_p) > v(ring_i_n)"] * 2
    assert "meas tran tb when v(ring_i_p)=v(ring_i_n) rise=2 from=$tstart" in control
    # a transient that ran to its limit found no second rise in time, and echoes nothing
    assert "if ta > 0 & tb > ta & vecmax(time) < 0.999*$tlimit" in control
    assert not any(line.startswith(("alterparam", "reset")) for line in control)
