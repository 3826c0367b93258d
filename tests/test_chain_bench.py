import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("chain_bench", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def part(first, last, ok=None, f_lo=None):
    """A part's printed values for bands first to last, with every band's figures for all eight as the deck
    echoes them (bands it did not run read 0)."""
    ok = ok or {}
    f_lo = f_lo or {}
    found = {"steps_per_cycle_min": 60.0 + first, "count_ok": 0.0}
    for band in range(8):
        ran = first <= band <= last
        found[f"band_ok_{band}"] = float(ok.get(band, 1)) if ran else 0.0
        found[f"ring_f_lo_{band}"] = f_lo.get(band, 1.0 + 0.4 * band) if ran else 0.0
        found[f"ring_f_hi_{band}"] = 1.3 + 0.4 * band if ran else 0.0
        found[f"fb_cycles_lo_{band}"] = 32.0 if ran else 0.0
        found[f"fb_cycles_hi_{band}"] = 32.0 if ran else 0.0
    return first, last, found


def test_join_takes_each_band_from_the_part_that_ran_it():
    figures = chain.join([part(0, 2), part(3, 7)])
    assert figures["count_ok"] == 1
    assert figures["ring_fmin_ghz"] == pytest.approx(1.0)
    assert figures["ring_fmax_ghz"] == pytest.approx(1.3 + 0.4 * 7)
    assert figures["ring_f_lo_5"] == pytest.approx(3.0)
    assert figures["steps_per_cycle_min"] == pytest.approx(60.0)


@pytest.mark.parametrize("bad", [1, 6])
def test_join_fails_the_count_on_one_band_end_in_either_part(bad):
    parts = [part(0, 2, ok={bad: 0} if bad <= 2 else None), part(3, 7, ok={bad: 0} if bad > 2 else None)]
    assert chain.join(parts)["count_ok"] == 0
    assert chain.join(parts[::-1])["count_ok"] == 0


def test_join_refuses_a_missing_figure_or_band():
    first, last, found = part(3, 7)
    del found["band_ok_4"]
    with pytest.raises(chain.RunFailed):
        chain.join([part(0, 2), (first, last, found)])
    with pytest.raises(chain.RunFailed):
        chain.join([part(0, 2), part(4, 7)])
    with pytest.raises(chain.RunFailed):
        chain.join([part(0, 3), part(3, 7)])


def test_deck_body_sets_the_bands_and_drops_the_deck_s_own_models_and_cells():
    body = chain.deck_body(chain.DECK.read_text(), 3, 7)
    assert ".param first_band=3 last_band=7" in body.splitlines()
    assert not any(line.startswith((".lib", ".include", ".param vdd=")) or line.strip() == ".end"
                   for line in body.splitlines())
    assert "xvco vdda vddd 0 vtp vtn band0 band1 band2 i_p i_n q_p q_n vbn ib_vco ring_vco" in body
    assert ".endc" in body
    with pytest.raises(chain.RunFailed):
        chain.deck_body("title\n.param vdd=2.5\n", 0, 7)
