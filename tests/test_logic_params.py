import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_params", ROOT / "tests" / "logic" / "make_params.py")
make_params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_params)

TARGET = 3.2e9


def edges(parameter_set, band):
    curve = parameter_set.curves[band]
    return (make_params.frequency(parameter_set.points, curve, -0.6),
            make_params.frequency(parameter_set.points, curve, 0.6))


def test_typical_span_and_slope():
    s = make_params.typical()
    assert edges(s, 0)[0] == pytest.approx(1.35e9)
    assert edges(s, 7)[1] == pytest.approx(5.13e9)
    centre = s.curves[5][2]
    slope = (make_params.frequency(s.points, s.curves[5], 0.3)
             - make_params.frequency(s.points, s.curves[5], -0.3)) / 0.6
    assert slope / centre == pytest.approx(0.2, rel=0.01)


def test_reach_band4_ends_below_target():
    assert edges(make_params.reach(), 4)[1] == pytest.approx(0.99 * TARGET)


def test_no_bracket_has_no_band_for_the_top_rate():
    s = make_params.no_bracket()
    assert not any(lo < TARGET < hi for lo, hi in (edges(s, b) for b in range(8)))


def test_drift_moves_the_top_rate_from_band5_to_band6():
    s = make_params.drift()
    count = 50e6
    before = [b for b in range(8) if edges(s, b)[0] / count < 63 and edges(s, b)[1] / count > 65]
    assert before == [5]
    shifted = [[0.97 * f for f in curve] for curve in s.curves]
    s.curves = shifted
    after = [b for b in range(8) if edges(s, b)[0] / count < 63 and edges(s, b)[1] / count > 65]
    assert after == [6]


def test_file_has_every_name_once(tmp_path):
    path = tmp_path / "t.params"
    make_params.typical().write(path)
    names = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(names) == len(set(names)) == 1 + 5 + 40 + 32 + len(make_params.SCALARS) - 1
