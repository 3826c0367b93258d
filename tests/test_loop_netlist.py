import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_output_stage_is_the_flip_flop_and_inverter_that_drive_fb():
    text, count = loop.counter_output_stage(CASES / "counter_netlist.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt counter_output vddd vss clk tc fb"
    assert lines[-1] == ".ends"
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert count == 13
    assert names == sorted(["xm_fp1", "xm_fp2", "xm_fn1", "xm_fp3", "xm_fn2", "xm_fn3", "xm_fp4", "xm_fn4", "xm_fn5",
                            "xm_fn6", "xm_fp6", "xm_fk3", "xm_fk4"])
    assert not any(name.startswith("xm_s0") for name in names)
    assert "xm_fn4 qb_f clk nb_f vss sg13_lv_nmos w=0.6u" in text
    assert ";" not in text


@pytest.mark.parametrize("name", ["counter_netlist_cell_output.spice", "no_such_netlist.spice"])
def test_output_stage_refuses_what_it_cannot_trace(name):
    with pytest.raises((loop.RunFailed, OSError)):
        loop.counter_output_stage(CASES / name)


def test_whole_loop_deck_starts_from_nothing():
    where = {"vdd_lv": 1.2, "dir": Path("/nonexistent")}
    deck = loop.loop_deck(where, 5, 8, 1.45, 0.1, [1e-8, 2e-8], 3e-8)
    assert ".nodeset" not in deck and ".ic" not in deck and "uic" not in deck
    assert ".option klu" not in deck and ".option rshunt" not in deck


def test_check_holds_the_lines_until_1_ns_before_the_first_reference_ramp():
    reference = loop.reference_edges(9.6e-9, 3)
    assert loop.held_until(reference) == pytest.approx(9.6e-9 - 25e-12 - 1e-9, abs=1e-15)
    deck = loop.loop_deck({"vdd_lv": 1.2, "dir": Path("/nonexistent")}, 5, 8, 1.45, 0.1, reference, 4e-8,
                          loop.held_until(reference))
    assert "pulse(1.2 0 8.575000e-09 1p)" in deck
