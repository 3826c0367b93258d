import numpy as np
import pytest

from measure import agreement, check, edges, lock, spur, waveform

F_REF = 100e6
F_OUT = 3.2e9
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def clock_edges(f_out, cycles, beta=0.0, f_mod=F_REF, offset=0.0):
    """Rising edge times of a clock whose phase carries beta*sin(2*pi*f_mod*t)."""
    nominal = offset + np.arange(cycles) / f_out
    return nominal - beta / (2 * np.pi * f_out) * np.sin(2 * np.pi * f_mod * nominal)


# SPUR
@pytest.mark.parametrize("spur_dbc", [-30.0, -45.0, -60.0])
def test_spur_known_answer(spur_dbc):
    beta = 2 * 10 ** (spur_dbc / 20)
    out = clock_edges(F_OUT, 32 * 40, beta)
    assert spur.ref_spur_dbc(out, F_REF, 0.0, 30) == pytest.approx(spur_dbc, abs=0.5)


def test_spur_ignores_frequency_offset_and_other_tones():
    beta = 2 * 10 ** (-40 / 20)
    out = clock_edges(F_OUT * (1 + 50e-6), 32 * 40, beta)
    out += clock_edges(F_OUT, 32 * 40, 0.05, f_mod=2 * F_REF) - clock_edges(F_OUT, 32 * 40)
    assert spur.ref_spur_dbc(out, F_REF, 0.0, 30) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_clean_clock_is_far_down():
    assert spur.ref_spur_dbc(clock_edges(F_OUT, 32 * 40), F_REF, 0.0, 30) < -150


def test_spur_needs_edges():
    with pytest.raises(ValueError):
        spur.ref_spur_dbc(clock_edges(F_OUT, 100), F_REF, 1e-6, 20)


# EDGES
def test_crossings_rising_and_falling_apart():
    time = np.linspace(0, 2e-9, 2001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * (time - 0.25e-9))
    assert edges.crossings(time, value, 0.6, rising=True) == pytest.approx([0.25e-9, 1.25e-9], abs=1e-13)
    assert edges.crossings(time, value, 0.6, rising=False) == pytest.approx([0.75e-9, 1.75e-9], abs=1e-13)


def test_time_above_and_mean():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 2e-9) & (time < 5e-9), 1.2, 0.0)
    assert edges.time_above(time, value, 0.6, 0, 10e-9) == pytest.approx(3e-9, abs=2e-11)
    assert edges.time_above(time, value, 0.6, 4e-9, 10e-9) == pytest.approx(1e-9, abs=2e-11)
    assert edges.mean_over(time, value, 0, 10e-9) == pytest.approx(0.36, abs=0.01)


# LOCK
@pytest.mark.parametrize("lag", [30e-12, -30e-12])
def test_static_offset_in_both_orders(lag):
    ref = np.arange(20) / F_REF
    fb = ref + lag
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    assert errors == pytest.approx(np.full(20, lag), abs=1e-15)
    figures = lock.lock_figures(errors, clock_edges(F_OUT, 640), 1 / F_OUT)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(30.0, abs=1e-3)
    assert np.sign(np.mean(errors)) == np.sign(lag)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_worst_in_both_orders(order):
    errors = np.zeros(20)
    errors[::order][3] = 14e-12
    errors[::order][15] = -4e-12
    figures = lock.lock_figures(errors, clock_edges(F_OUT, 640), 1 / F_OUT)
    assert figures["locked"] == 0
    assert figures["spread_ps"] == pytest.approx(13.5, abs=1e-6)


def test_period_off_by_more_than_100_ppm_is_not_locked():
    errors = np.zeros(20)
    off = lock.lock_figures(errors, clock_edges(F_OUT * (1 + 200e-6), 640), 1 / F_OUT)
    near = lock.lock_figures(errors, clock_edges(F_OUT * (1 + 50e-6), 640), 1 / F_OUT)
    assert off["locked"] == 0 and near["locked"] == 1
    assert off["period_ppm"] == pytest.approx(-200, abs=1)


def test_wide_in_the_window_is_not_locked():
    errors = np.full(20, 20e-12)
    assert lock.lock_figures(errors, clock_edges(F_OUT, 640), 1 / F_OUT, 0.0)["locked"] == 1
    figures = lock.lock_figures(errors, clock_edges(F_OUT, 640), 1 / F_OUT, 0.3e-9)
    assert figures["locked"] == 0 and figures["wide_ns"] == pytest.approx(0.3)


def test_missing_feedback_edge_is_not_locked():
    ref = np.arange(20) / F_REF
    fb = np.delete(ref + 5e-12, 7)
    errors = lock.phase_errors(ref, fb, 1 / F_REF)
    assert np.isnan(errors[7])
    assert lock.lock_figures(errors, clock_edges(F_OUT, 640), 1 / F_OUT)["locked"] == 0


def test_settle_time():
    times = np.arange(10.0)
    errors = np.array([50, 30, 12, -11, 9, 5, -3, 2, 1, 0]) * 1e-12
    assert lock.settle_time(times, errors, 0.0, 10e-12) == 4.0
    assert np.isnan(lock.settle_time(times, np.r_[errors[:-1], 20e-12], 0.0, 10e-12))


# WAVEFORM FILES
def test_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(ref) v(xpll.fb)\n 0 0 1.2\n 1e-11 0.6 1.2\n 2e-11 1.2 0\n")
    data = waveform.read_wrdata(path, ["v(ref)", "v(xpll.fb)"])
    assert data["v(ref)"] == pytest.approx([0, 0.6, 1.2])
    assert data["time"][-1] == pytest.approx(2e-11)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_row_wrdata.txt", "no_such_file.txt"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / name, ["v(ref)", "v(xpll.fb)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(ref)\n 0 0\n 1e-11 0.6\n 2e-11 1.2\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(ref)", "v(xpll.fb)"])


# COMMON-MODE DRIFT
@pytest.mark.parametrize("rate", [2e3, -0.5e3])
def test_drift_rate_known_answer_under_ripple(rate):
    time = np.linspace(0, 300e-9, 30001)
    ripple = 5e-3 * np.sin(2 * np.pi * F_REF * time) + 2e-3 * np.sign(np.sin(2 * np.pi * F_REF * time))
    value = 1.1 + rate * time + ripple
    assert lock.drift_rate(time, value, 50e-9, 250e-9, 1 / F_REF) == pytest.approx(rate, rel=0.01)


def test_drift_rate_needs_the_window_inside_the_waveform():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        lock.drift_rate(time, time, 50e-9, 150e-9, 1 / F_REF)
    with pytest.raises(ValueError):
        lock.drift_rate(time, time[:-1], 10e-9, 50e-9, 1 / F_REF)
    with pytest.raises(ValueError):
        lock.drift_rate(time, time, 10e-9, 25e-9, 1 / F_REF)


# MODEL AGREEMENT
def step_response(cycles, step, gain=1.0, tau=20.0):
    k = np.arange(cycles)
    return step * np.exp(-k / (tau / gain)) * np.cos(k / (2 * tau))


def test_agreement_known_answer():
    first = step_response(120, 0.5e-9)
    second = first.copy()
    second[37] += 40e-12
    error, worst = agreement.step_error_pct(first[:100], second[:100], 0.5e-9)
    assert error == pytest.approx(8.0, abs=1e-9)
    assert worst == 37


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_worst_in_both_orders(order):
    first = np.zeros(100)
    second = np.zeros(100)
    second[::order][10] = 30e-12
    second[::order][70] = -60e-12
    error, _ = agreement.step_error_pct(first, second, 0.5e-9)
    assert error == pytest.approx(12.0)
    assert agreement.step_error_pct(second, first, 0.5e-9)[0] == pytest.approx(12.0)


def test_agreement_catches_a_factor_of_two_in_gain():
    fast, slow = step_response(100, 0.5e-9, 2.0), step_response(100, 0.5e-9, 1.0)
    assert agreement.step_error_pct(fast, slow, 0.5e-9)[0] > 20
    assert agreement.step_error_pct(slow, slow * 1.05, 0.5e-9)[0] < 6


def test_agreement_catches_a_flipped_sign():
    response = step_response(100, 0.5e-9)
    assert agreement.step_error_pct(response, -response, 0.5e-9)[0] == pytest.approx(200.0)


@pytest.mark.parametrize("first, second", [(np.zeros(100), np.zeros(101)), (np.zeros(101), np.zeros(100)),
                                           (np.zeros(80), np.zeros(80)), (np.zeros(0), np.zeros(0))])
def test_agreement_needs_equal_and_long_enough_trajectories(first, second):
    with pytest.raises(ValueError):
        agreement.step_error_pct(first, second, 0.5e-9)


def test_agreement_fails_on_a_missing_cycle_or_step():
    response = step_response(100, 0.5e-9)
    holed = response.copy()
    holed[50] = np.nan
    with pytest.raises(ValueError):
        agreement.step_error_pct(response, holed, 0.5e-9)
    with pytest.raises(ValueError):
        agreement.step_error_pct(response, response, 0.0)


# TRANSISTOR CHECK
def test_cycle_counts_known_answer():
    fb = np.arange(5) / F_REF
    out = clock_edges(F_OUT, 32 * 4 + 1)
    assert check.cycle_counts(out, fb) == [32, 32, 32, 32]
    assert check.cycle_counts(np.delete(out, 40), fb) == [32, 31, 32, 32]
    with pytest.raises(ValueError):
        check.cycle_counts(out, fb[:1])


@pytest.mark.parametrize("drift", [12e-12, -3e-12])
def test_drift_per_cycle_known_answer(drift):
    errors = 20e-12 + drift * np.arange(5)
    assert check.drift_per_cycle(errors) == pytest.approx(drift, rel=1e-9)


def test_drift_needs_whole_cycles():
    with pytest.raises(ValueError):
        check.drift_per_cycle([1e-12, 2e-12])
    with pytest.raises(ValueError):
        check.drift_per_cycle([1e-12, np.nan, 2e-12, 3e-12])


@pytest.mark.parametrize("sign", [1, -1])
def test_control_rates_and_correction_sign(sign):
    samples = np.r_[0.1 + 1e-4 * np.arange(6), 0.1 + 5e-4 + sign * 1e-3 * np.arange(1, 5) + 1e-4 * np.arange(1, 5)]
    before, after = check.control_rates(samples, 5)
    assert before == pytest.approx(1e-4)
    assert after == pytest.approx(1e-4 + sign * 1e-3)
    assert check.correction_ok(before, after, 30e-12) == (sign > 0)
    assert check.correction_ok(before, after, -30e-12) == (sign < 0)
    assert check.correction_ok(before, after, 30e-12, gain_sign=-1) == (sign < 0)


def test_correction_needs_a_step_and_samples():
    with pytest.raises(ValueError):
        check.correction_ok(0.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        check.control_rates(np.zeros(6), 4)


@pytest.mark.parametrize("step", [30e-12, -30e-12])
def test_step_change_stands_out_of_a_drift(step):
    errors = -20e-12 - 6e-12 * np.arange(11)
    errors[6:] += step
    assert check.step_change(errors, 6) == pytest.approx(step, abs=1e-15)


def test_step_change_needs_its_cycles():
    with pytest.raises(ValueError):
        check.step_change(np.zeros(5), 1)
    holed = np.zeros(11)
    holed[5] = np.nan
    with pytest.raises(ValueError):
        check.step_change(holed, 6)
