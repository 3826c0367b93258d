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


DECK = loop.SOLVER + ".nodeset v(a)=1\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc"


def fake_ngspice(fail_first):
    decks = []

    def run(where, name, body):
        decks.append(body)
        if len(decks) <= fail_first:
            raise loop.RunFailed(f"{name}: no operating point")
        return "a = 0.5\nvdda = 2.5\nq.x1 = 3\n", 1.0

    return run, decks


def test_operating_point_is_solved_once_and_given_back_as_nodesets(monkeypatch):
    run, decks = fake_ngspice(0)
    monkeypatch.setattr(loop, "ngspice", run)
    lines, cpu = loop.solve_op({}, "op", DECK)
    assert lines == ".nodeset v(a)=0.5\n" and cpu == 1.0
    assert len(decks) == 1
    assert ".control\nset num_threads=1\nop\nprint all\n.endc" in decks[0] and "tran" not in decks[0]
    assert loop.SOLVER not in decks[0] and ".nodeset v(a)=1" in decks[0]


def test_operating_point_that_fails_fails_the_bench_without_another_try(monkeypatch):
    run, decks = fake_ngspice(1)
    monkeypatch.setattr(loop, "ngspice", run)
    with pytest.raises(loop.RunFailed):
        loop.solve_op({}, "op", DECK)
    assert len(decks) == 1


def test_operating_point_with_no_node_fails(monkeypatch):
    monkeypatch.setattr(loop, "ngspice", lambda where, name, body: ("vdda = 2.5\nq.x1 = 3\n", 1.0))
    with pytest.raises(loop.RunFailed):
        loop.solve_op({}, "op", DECK)
