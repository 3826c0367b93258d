import numpy as np
import pytest

from measure import edges, lock, spur, waveform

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
