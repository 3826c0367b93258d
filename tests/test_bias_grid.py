import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bias_grid.py"
spec = importlib.util.spec_from_file_location("bias_grid", SCRIPT)
bias_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_grid)

CONVERGED = """
Circuit: * bias grid, bias at tt_2.375_27_res-wcs_cap-wcs_hbt-wcs

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
vbg = 1.046721e+00
bias-grid point done
Note: Simulation executed from .control section
"""

TRANSIENT_OP = CONVERGED.replace("No. of Data Rows", "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows")

TROUBLE = """
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
doAnalyses: OP:  Timestep too small; trouble with xbias.xqa:npn13g2_nx_vbic-instance q.xbias.xqa.qnpn13g2
op simulation(s) aborted
bias-grid point done
"""

NOT_SIMULATED = """
Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
vbg = 1.046721e+00
bias-grid point done
"""


# KNOWN LOGS
def test_converged_log_passes():
    assert bias_grid.check_log(CONVERGED, True) == (True, False, "")


def test_transient_op_counts_as_converged_and_is_flagged():
    converged, through_tran, _ = bias_grid.check_log(TRANSIENT_OP, True)
    assert converged and through_tran


def test_trouble_fails():
    converged, through_tran, reason = bias_grid.check_log(TROUBLE, True)
    assert not converged and through_tran
    assert "timestep too small" in reason.lower()


def test_not_simulated_fails_even_with_a_vbg():
    assert not bias_grid.check_log(NOT_SIMULATED, True)[0]


def test_any_error_line_fails():
    assert not bias_grid.check_log(CONVERGED.replace("No. of Data", "Error: RHS \"v(x)\" invalid\nNo. of Data"), True)[0]


# MISSING OR GARBLED
@pytest.mark.parametrize("text", [None, "", CONVERGED.replace("bias-grid point done", ""), "\x00\x17garbage"])
def test_missing_or_cut_log_fails(text):
    assert not bias_grid.check_log(text, False)[0]


@pytest.mark.parametrize("value", ["nan", "1.04e+0x", ""])
def test_garbled_vbg_fails(value):
    assert not bias_grid.check_log(CONVERGED.replace("1.046721e+00", value), True)[0]


def test_missing_vbg_fails_only_where_the_deck_holds_the_bias():
    text = CONVERGED.replace("vbg = 1.046721e+00\n", "")
    assert not bias_grid.check_log(text, True)[0]
    assert bias_grid.check_log(text, False)[0]


# RUNNING STATE
@pytest.mark.parametrize("vbg, running", [(0.5235, False), (1.0467, True), (2.0934, False), (-1.0467, False),
                                          (0.9499, False), (1.1501, False)])
def test_vbg_window(vbg, running):
    assert bias_grid.check_log(CONVERGED.replace("1.046721e+00", f"{vbg:e}"), True)[0] is running


# GRID AND DECKS
def test_grid_covers_every_range_end_once():
    names = [point.name for point in bias_grid.points()]
    assert len(names) == 240 == len(set(names))
    assert "ss_2.375_125_res-bcs_cap-wcs_hbt-wcs" in names
    assert all(point.vdd_lv == (1.14 if point.vdd < 2.5 else 1.26) for point in bias_grid.points())


def test_ring_runs_at_three_common_modes_and_both_extremes():
    rings = [deck for deck in bias_grid.decks() if deck.path == "benches/ring.sp"]
    assert len(rings) == 6
    assert {line for deck in rings for line in deck.setup if line.startswith("alter vcm")} == \
        {"alter vcm dc = 0.6", "alter vcm dc = 1.45", "alter vcm dc = 2.4"}


def test_circuit_drops_control_libraries_and_end(tmp_path):
    (tmp_path / "cells").mkdir()
    deck = tmp_path / "benches" / "x.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.lib cornerMOSlv.lib mos_tt\n.include ../cells/a.spice\nr1 a 0 1k\n"
                    ".control\nset num_threads=1\ntran 1n 1u\n.endc\n.end\n")
    body = bias_grid.circuit(deck)
    assert "title" not in body and ".lib" not in body and "tran" not in body and ".end" not in body
    assert f".include {(tmp_path / 'cells' / 'a.spice').resolve()}" in body
    assert "r1 a 0 1k" in body


def test_unclosed_control_block_is_refused(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("title\nr1 a 0 1k\n.control\nop\n")
    with pytest.raises(ValueError):
        bias_grid.circuit(deck)


def test_deck_puts_corner_supplies_last():
    deck = bias_grid.Deck("bias", "benches/bias.sp", ["alter @vsupply[pulse] = [ {vdd} {vdd} 0 1n 1n 1 2 ]"], "xbias.vbg")
    point = bias_grid.Point("ss", 2.375, 1.14, 125, "bcs", "wcs", "wcs")
    text = bias_grid.deck_text(deck, point, ".param vdd=2.5 vdd_lv=1.2", "kit_models", "method=trap")
    assert text.rindex(".param vdd=2.375 vdd_lv=1.14") > text.index(".param vdd=2.5 vdd_lv=1.2")
    assert ".lib kit_models/cornerHBT.lib hbt_wcs" in text and ".lib kit_models/cornerRES.lib res_bcs" in text
    assert ".temp 125" in text and "alter @vsupply[pulse] = [ 2.375 2.375 0 1n 1n 1 2 ]" in text
    assert "let vbg = v(xbias.vbg)" in text


def test_whole_loop_is_a_deck_with_every_cell_and_no_control():
    (whole,) = [deck for deck in bias_grid.decks() if deck.name == "loop"]
    assert whole.path is None and whole.vbg == "xpll.xbias.vbg"
    text = bias_grid.loop_circuit()
    assert all(f"{name}.spice" in text for name in bias_grid.CELLS)
    assert "lunaquad.spice" in text and "xpll vdda vddd 0 ref" in text
    assert ".control" not in text and ".nodeset" not in text


# DOCUMENT
def test_table_counts_and_names_failures():
    results = [("bias", "a", True, False, ""), ("bias", "b", False, True, "x"), ("bias", "c", True, True, "")]
    block = bias_grid.table(results, ["bias"], "commit 0000000")
    assert "| `bias` | 3 | 2 | 1 | `b` |" in block


def test_doc_block_is_replaced_between_markers(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text(f"# Title\n\nkept\n\n{bias_grid.START}\nold\n{bias_grid.END}\n\ntail\n")
    bias_grid.write_doc(doc, "new")
    text = doc.read_text()
    assert "old" not in text and "new" in text and "kept" in text and text.endswith("tail\n")


def test_doc_markers_are_added_at_the_end(tmp_path):
    doc = tmp_path / "crossings.md"
    doc.write_text("# Title\n\nkept\n")
    bias_grid.write_doc(doc, "new")
    assert doc.read_text() == f"# Title\n\nkept\n\n{bias_grid.START}\nnew\n{bias_grid.END}\n"
