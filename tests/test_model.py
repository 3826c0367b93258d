import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_figures as figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "model_nominal.params"
T_REF = 10e-9
STEP = 0.5e-9


def second_order_errors(zeta, f_natural, step, cycles):
    """Reference-minus-fb error of a type-II loop with H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    after the reference moves earlier by step, sampled each reference cycle from the step on."""
    wn = 2 * math.pi * f_natural
    wd = wn * math.sqrt(1 - zeta**2)
    t = np.arange(cycles) * T_REF
    return -step * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))


def second_order_peaking_db(zeta):
    x = np.linspace(1e-4, 10, 200001)   # w / wn
    gain = (1 + 4 * zeta**2 * x**2) / ((1 - x**2) ** 2 + 4 * zeta**2 * x**2)
    return 10 * math.log10(gain.max())


# PEAKING
@pytest.mark.parametrize("zeta", [0.4, 0.8])
def test_peaking_known_answer(zeta):
    errors = second_order_errors(zeta, 1e6, STEP, 1000)
    assert figures.peaking_db(errors, STEP) == pytest.approx(second_order_peaking_db(zeta), abs=0.1)


def test_peaking_tells_damping_apart():
    light = figures.peaking_db(second_order_errors(0.4, 1e6, STEP, 1000), STEP)
    heavy = figures.peaking_db(second_order_errors(0.8, 1e6, STEP, 1000), STEP)
    assert light > 1.8 * heavy


def test_peaking_ignores_static_error():
    errors = second_order_errors(0.6, 1e6, STEP, 1000)
    clean = figures.peaking_db(errors, STEP)
    assert figures.peaking_db(errors - 20e-12, STEP, baseline=-20e-12) == pytest.approx(clean, abs=1e-6)
    assert figures.peaking_db(errors - 20e-12, STEP) == pytest.approx(clean, abs=1e-6)


def test_peaking_of_flat_response_is_zero():
    errors = np.zeros(200)
    errors[0] = -STEP
    assert figures.peaking_db(errors, STEP) == pytest.approx(0.0, abs=1e-9)


# PHASE ERROR AND SETTLING
def test_phase_error_sign_and_period():
    ref = np.arange(50) * T_REF
    late = figures.phase_errors(ref, ref + 30e-12)
    early = figures.phase_errors(ref, ref - 30e-12)
    assert late[0] == pytest.approx(np.full(50, -30e-12))
    assert early[0] == pytest.approx(np.full(50, 30e-12))
    assert late[1][1:] == pytest.approx(np.full(49, T_REF))


def test_settle_time_from_decaying_error():
    # 400 ps e^(-k/30) is under 50 ps from cycle 63, and its change per cycle (the period error)
    # between cycles k - 1 and k is under 100 ppm of 10 ns from cycle 79.
    ref = np.arange(400) * T_REF
    fb = ref - 400e-12 * np.exp(-np.arange(400) / 30.0)
    errors, periods = figures.phase_errors(ref, fb)
    assert figures.settle_time(ref, errors, periods, 0.0, T_REF) == pytest.approx(79 * T_REF)
    assert figures.settle_time(ref, errors, periods, 5 * T_REF, T_REF) == pytest.approx(74 * T_REF)


def test_settle_time_needs_the_period():
    ref = np.arange(400) * T_REF
    fb = ref + 20e-12 * (-1.0) ** np.arange(400)
    errors, periods = figures.phase_errors(ref, fb)
    assert np.all(np.abs(errors) < 50e-12)
    assert figures.settle_time(ref, errors, periods, 0.0, T_REF) is None


def test_settle_time_none_when_never_settled():
    ref = np.arange(300) * T_REF
    errors, periods = figures.phase_errors(ref, ref + 80e-12)
    assert figures.settle_time(ref, errors, periods, 0.0, T_REF) is None


# RELOCK
def test_worst_relock_both_orders():
    assert figures.worst_relock({(0, 1): 1.2e-6, (1, 0): 1.9e-6}) == ((1, 0), 1.9e-6)
    assert figures.worst_relock({(0, 1): 1.9e-6, (1, 0): 1.2e-6}) == ((0, 1), 1.9e-6)


def test_worst_relock_unsettled_is_worst():
    assert figures.worst_relock({(2, 3): 3.5e-6, (3, 2): None, (4, 0): 1e-6}) == ((3, 2), None)
    assert figures.worst_relock({(3, 2): None, (2, 3): 3.5e-6}) == ((3, 2), None)


SHIFTS = {"nominal": 1.0, "up": 1.03, "down": 0.97}


def shifted_relocks(down_3_1):
    times = {("nominal", 0, 1): 2.0e-6, ("nominal", 1, 0): 1.5e-6,
             ("up", 0, 1): 2.2e-6, ("up", 1, 0): 1.4e-6,
             ("down", 3, 1): down_3_1, ("down", 1, 3): 1.8e-6}
    sweeps = {key: 0 for key in times}
    lengths = {key: 10e-6 for key in times}
    return times, sweeps, lengths


def test_relock_worst_over_shifts():
    times, sweeps, lengths = shifted_relocks(1.0e-6)
    out = figures.relock_figures(times, sweeps, lengths, SHIFTS)
    assert out["relock_us"] == pytest.approx(2.2)
    assert (out["relock_worst_shift"], out["relock_worst_from"], out["relock_worst_to"]) == (1.03, 0, 1)
    assert out["relock_nominal_us"] == pytest.approx(2.0)
    assert out["relock_up_us"] == pytest.approx(2.2)
    assert out["relock_down_us"] == pytest.approx(1.8)
    assert out["relock_settled"] == 1


def test_relock_worst_picked_in_both_orders():
    times, sweeps, lengths = shifted_relocks(1.0e-6)
    forward = figures.relock_figures(times, sweeps, lengths, SHIFTS)
    backward = figures.relock_figures(dict(reversed(times.items())), sweeps, lengths,
                                      dict(reversed(SHIFTS.items())))
    assert forward == backward


def test_relock_with_a_sweep_is_the_worst():
    # a shifted change that timed out after 3 us, swept and locked at 16.1 us
    times, sweeps, lengths = shifted_relocks(16.1e-6)
    sweeps[("down", 3, 1)] = 1
    out = figures.relock_figures(times, sweeps, lengths, SHIFTS)
    assert out["relock_us"] == pytest.approx(16.1)
    assert (out["relock_worst_shift"], out["relock_worst_from"], out["relock_worst_to"]) == (0.97, 3, 1)
    assert out["relock_worst_sweeps"] == 1 and out["relock_down_sweeps"] == 1 and out["relock_up_sweeps"] == 0


def test_relock_never_settled_counts_its_record():
    times, sweeps, lengths = shifted_relocks(None)
    lengths[("down", 3, 1)] = 30e-6
    out = figures.relock_figures(times, sweeps, lengths, SHIFTS)
    assert out["relock_us"] == pytest.approx(30.0)
    assert out["relock_settled"] == 0 and out["relock_down_settled"] == 0 and out["relock_up_settled"] == 1


# PARAMETER FILE
def test_nominal_parameters_load():
    params = figures.read_parameters(NOMINAL)
    assert params["filter_c1"] == pytest.approx(45e-12)
    assert len(params) == len(figures.REQUIRED)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(figures.ParameterError):
        figures.read_parameters(tmp_path / "absent.params")


@pytest.mark.parametrize("bad", ["filter_r1 10k", "filter_r1", "filter_r1 1e3 2e3", "filter_r1 1e", "filter_r1 nan"])
def test_garbled_parameter_line(tmp_path, bad):
    text = NOMINAL.read_text().replace("filter_r1 10e3", bad)
    path = tmp_path / "garbled.params"
    path.write_text(text)
    with pytest.raises(figures.ParameterError):
        figures.read_parameters(path)


def test_missing_parameter_name(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("".join(line + "\n" for line in NOMINAL.read_text().splitlines() if not line.startswith("icp_dn_15")))
    with pytest.raises(figures.ParameterError, match="icp_dn_15"):
        figures.read_parameters(path)


def test_run_refuses_garbled_file_before_building(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(NOMINAL.read_text().replace("cmfb_i 4e-6", "cmfb_i four"))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(path), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cmfb_i" in result.stderr
    assert not (tmp_path / "out" / "build").exists()


# COMMON MODE
def test_cmfb_interval_equation():
    params = {"cm_charge_c": 0.7e-15, "f_ref": 100e6, "cmfb_on_v": 0.1, "cmfb_off_v": 0.025,
              "filter_ccm": 16e-12, "cmfb_i": 4e-6}
    drift = 0.7e-15 * 100e6
    expected = 0.075 * 16e-12 / drift + 0.075 * 16e-12 / (4e-6 - drift)
    assert figures.cmfb_interval(params) == pytest.approx(expected)
    params["cm_charge_c"] = -0.7e-15
    assert figures.cmfb_interval(params) == pytest.approx(expected)
    params["cm_charge_c"] = 0.0
    assert math.isinf(figures.cmfb_interval(params))
