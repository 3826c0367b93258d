import numpy as np
import pytest

from measure import fit

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CONTROLS = (-0.6, -0.3, 0.0, 0.3, 0.6)


# RING CURVES
def test_curve_accepts_a_rising_band():
    fit.check_curve(CONTROLS, [3.0e9, 3.1e9, 3.2e9, 3.3e9, 3.4e9])


@pytest.mark.parametrize("curve", [[3.0e9, 3.1e9, 3.1e9, 3.3e9, 3.4e9], [3.4e9, 3.3e9, 3.2e9, 3.1e9, 3.0e9],
                                   [3.0e9, 3.2e9, 3.1e9, 3.3e9, 3.4e9]])
def test_curve_rejects_a_flat_falling_or_folded_band(curve):
    with pytest.raises(ValueError):
        fit.check_curve(CONTROLS, curve)


def test_curve_rejects_a_missing_point():
    with pytest.raises(ValueError):
        fit.check_curve(CONTROLS, [3.0e9, 3.1e9, 3.2e9, 3.3e9])


def test_band_with_more_margin_wins_in_either_order():
    tight = [2.9e9, 3.0e9, 3.1e9, 3.15e9, 3.25e9]
    centred = [2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9]
    assert fit.pick_band({4: tight, 5: centred}, 3.2e9) == (5, pytest.approx(0.5))
    assert fit.pick_band({4: centred, 5: tight}, 3.2e9) == (4, pytest.approx(0.5))


def test_no_band_fails():
    with pytest.raises(ValueError):
        fit.pick_band({0: [1e9, 1.2e9], 1: [1.1e9, 1.4e9]}, 3.2e9)


def test_control_and_slope_at_target():
    vd, slope = fit.control_at(CONTROLS, [2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9], 3.1e9)
    assert vd == pytest.approx(-0.15)
    assert slope == pytest.approx(0.2e9 / 0.3)


def test_control_outside_the_curve_fails():
    with pytest.raises(ValueError):
        fit.control_at(CONTROLS, [2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.6e9], 3.7e9)


# PULSES AND CHARGE
def test_pulse_widths():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 2.25e-9) | (time > 6e-9) & (time < 6.5e-9), 1.2, 0.0)
    starts, widths = fit.pulses(time, value, 0.6)
    assert starts == pytest.approx([2e-9, 6e-9], abs=2e-12)
    assert widths == pytest.approx([0.25e-9, 0.5e-9], abs=3e-12)


def test_cut_pulse_is_left_out():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time > 8e-9, 1.2, 0.0)
    starts, widths = fit.pulses(time, value, 0.6)
    assert starts.size == 0 and widths.size == 0


def test_garbled_pulse_waveform_fails():
    with pytest.raises(ValueError):
        fit.pulses([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.2], 0.6)
    with pytest.raises(ValueError):
        fit.pulses([0.0, 1e-9, 2e-9], [0.0, 1.2], 0.6)


def test_charge_of_known_pulse_pair():
    time = np.linspace(0, 20e-9, 20001)
    current = np.where((time >= 2e-9) & (time < 2.3e-9), 40e-6, 0.0) - np.where((time >= 12e-9) & (time < 12.1e-9), 40e-6, 0.0)
    found = fit.charges(time, current, [0, 10e-9, 20e-9])
    assert found == pytest.approx([12e-15, -4e-15], rel=0.01)


def test_charge_bounds_outside_fail():
    with pytest.raises(ValueError):
        fit.charges([0, 1e-9, 2e-9], [0, 1, 0], [0, 3e-9])


DEAD_OFFSETS = np.array([0, 0, 1, -1, 3, -3, 10, -10, 30, -30, 100, -100]) * 1e-12


def pump_charge(offsets, gain, dead, base=0.0):
    return base + gain * np.sign(offsets) * np.maximum(np.abs(offsets) - dead, 0.0)


def test_no_dead_zone():
    dead, slope = fit.dead_zone(DEAD_OFFSETS, pump_charge(DEAD_OFFSETS, 40e-6, 0.0, 2e-16))
    assert dead == 0.0
    assert slope == pytest.approx(40e-6)


def test_dead_zone_of_twenty_picoseconds():
    dead, slope = fit.dead_zone(DEAD_OFFSETS, pump_charge(DEAD_OFFSETS, 40e-6, 20e-12))
    assert dead == pytest.approx(30e-12)
    assert slope == pytest.approx(40e-6 * 0.8)


@pytest.mark.parametrize("lagging, leading", [(10e-12, 2e-12), (2e-12, 10e-12)])
def test_wider_side_of_the_dead_zone_wins(lagging, leading):
    charge = np.where(DEAD_OFFSETS > 0, pump_charge(DEAD_OFFSETS, 40e-6, lagging), pump_charge(DEAD_OFFSETS, 40e-6, leading))
    assert fit.dead_zone(DEAD_OFFSETS, charge)[0] == pytest.approx(10e-12)


def test_swapped_sign_fails():
    with pytest.raises(ValueError):
        fit.dead_zone(DEAD_OFFSETS, -pump_charge(DEAD_OFFSETS, 40e-6, 0.0))


def test_dead_zone_needs_a_zero_offset():
    with pytest.raises(ValueError):
        fit.dead_zone(DEAD_OFFSETS[2:], pump_charge(DEAD_OFFSETS[2:], 40e-6, 0.0))


# DIVIDER CHAIN
def test_chain_delay_traced_back():
    ring = np.arange(0, 100) * 312.5e-12
    first = ring[::1] + 20e-12
    second = first[::2] + 30e-12
    shifted = second[::2] + 150e-12
    fb = shifted[8::8] + 200e-12
    delays = fit.chain_delay(fb, [shifted, second, first, ring])
    assert delays == pytest.approx(np.full(fb.size, 400e-12))


def test_chain_delay_longer_than_the_ring_period():
    ring = np.arange(0, 100) * 312.5e-12
    first = ring + 20e-12
    second = first[::2] + 30e-12
    shifted = second[::2] + 500e-12
    fb = shifted[4:5] + 200e-12
    assert fit.chain_delay(fb, [shifted, second, first, ring]) == pytest.approx([750e-12])


def test_chain_without_edges_fails():
    with pytest.raises(ValueError):
        fit.chain_delay([1e-9], [[2e-9], [0.5e-9]])


# FILTER
R1, C1, C2, R3, C3 = 10e3, 45e-12, 0.9e-12, 20e3, 0.245e-12


def half_circuit(r1, c1, c2, r3, c3, frequency):
    s = 2j * np.pi * frequency
    line = np.full(frequency.size, 0.5 + 0j)
    zero = line / (1 + s * r1 * c1)
    tune = line / (1 + s * r3 * c3)
    current = s * c2 * line + s * c1 * zero + s * c3 * tune
    return line, zero, tune, current


FREQUENCY = np.logspace(5, 8, 31)


def test_filter_known_answer():
    found = fit.filter_fit(FREQUENCY, *half_circuit(R1, C1, C2, R3, C3, FREQUENCY))
    assert found["r1"] == pytest.approx(R1, rel=1e-6)
    assert found["c1"] == pytest.approx(C1, rel=1e-6)
    assert found["c2"] == pytest.approx(C2, rel=1e-6)
    assert found["r3"] == pytest.approx(R3, rel=1e-6)
    assert found["c3"] == pytest.approx(C3, rel=1e-6)


def test_filter_sees_a_halved_resistor():
    found = fit.filter_fit(FREQUENCY, *half_circuit(R1 / 2, C1, C2, R3, C3, FREQUENCY))
    assert found["r1"] == pytest.approx(R1 / 2, rel=1e-6)
    assert found["c1"] == pytest.approx(C1, rel=1e-6)


def test_filter_with_the_current_reversed_fails():
    line, zero, tune, current = half_circuit(R1, C1, C2, R3, C3, FREQUENCY)
    with pytest.raises(ValueError):
        fit.filter_fit(FREQUENCY, line, zero, tune, -current)


def test_filter_short_input_fails():
    with pytest.raises(ValueError):
        fit.filter_fit(FREQUENCY[:2], *(part[:2] for part in half_circuit(R1, C1, C2, R3, C3, FREQUENCY)))


def test_capacitance_from_one_point():
    assert fit.capacitance(1e3, 1.0, 2j * np.pi * 1e3 * 16e-12) == pytest.approx(16e-12)
    with pytest.raises(ValueError):
        fit.capacitance(1e3, 1.0, -2j * np.pi * 1e3 * 16e-12)


# STATIC CURVES
def test_settle_time():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.6 - 1.2 * np.exp(-np.maximum(time - 0.1e-6, 0) / 20e-9)
    found = fit.settle_time(time, value, 0.1e-6, 1e-3, 0.6)
    assert found == pytest.approx(20e-9 * np.log(1.2 / 1e-3), rel=0.01)


def test_unsettled_waveform_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        fit.settle_time(time, np.sin(time * 1e8), 0.0, 1e-3, 0.0)


def pump_current(voltage, low, high):
    return 40e-6 * (1 - np.exp(-(voltage - low) / 0.05)) * (1 - np.exp(-(high - voltage) / 0.05))


def test_compliance_known_answer():
    voltage = np.arange(0.2, 2.4, 0.01)
    low, high = fit.compliance(voltage, pump_current(voltage, 0.5, 2.1), 1.45)
    assert low == pytest.approx(0.5 + 0.05 * np.log(10), abs=0.011)
    assert high == pytest.approx(2.1 - 0.05 * np.log(10), abs=0.011)


def test_compliance_of_a_sinking_line():
    voltage = np.arange(0.2, 2.4, 0.01)
    low, high = fit.compliance(voltage, -pump_current(voltage, 0.5, 2.1), 1.45)
    assert 0.6 < low < 0.7 and 1.9 < high < 2.0


def test_compliance_middle_outside_fails():
    voltage = np.arange(0.2, 2.4, 0.01)
    with pytest.raises(ValueError):
        fit.compliance(voltage, pump_current(voltage, 0.5, 2.1), 2.6)


def test_narrowest_in_either_order():
    assert fit.narrowest([(0.6, 2.2), (0.7, 2.3)]) == (0.7, 2.2)
    assert fit.narrowest([(0.7, 2.3), (0.6, 2.2)]) == (0.7, 2.2)
    with pytest.raises(ValueError):
        fit.narrowest([(0.6, 1.0), (1.2, 2.0)])


def test_threshold():
    level = np.linspace(-0.3, 0.3, 301)
    rising = 1.2 / (1 + np.exp(-(level - 0.1) / 0.002))
    assert fit.threshold(level, rising, 0.6) == pytest.approx(0.1, abs=1e-3)
    assert fit.threshold(level, 1.2 - rising, 0.6, rising=False) == pytest.approx(0.1, abs=1e-3)
    with pytest.raises(ValueError):
        fit.threshold(level, rising, 0.6, rising=False)


def test_correction_opposes_the_offset():
    offsets = np.linspace(-0.3, 0.3, 301)
    current = -0.7e-6 * np.tanh(offsets / 0.05)
    found = fit.correction(offsets, current, 0.025, 0.1)
    assert 0.3e-6 < found < 0.7e-6
    with pytest.raises(ValueError):
        fit.correction(offsets, -current, 0.025, 0.1)


# PARAMETER FILE
def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_parameters(path, {"f_ref": 100e6, "filter_r1": 9.9e3}, ["written at typical"])
    assert path.read_text().startswith("# written at typical\n")
    assert fit.read_parameters(path) == {"f_ref": 100e6, "filter_r1": 9.9e3}


def test_parameter_not_finite_fails(tmp_path):
    with pytest.raises(ValueError):
        fit.write_parameters(tmp_path / "params.txt", {"icp_up_0": float("nan")})


def test_garbled_parameter_file_fails():
    with pytest.raises(ValueError):
        fit.read_parameters(CASES / "garbled_params.txt")


# RING START-UP
def test_startup_change_is_relative_and_signed():
    assert fit.startup_change(3.2e9, 3.232e9) == pytest.approx(0.01)
    assert fit.startup_change(3.2e9, 3.168e9) == pytest.approx(-0.01)


@pytest.mark.parametrize("pair", [(3.2e9, 0.0), (0.0, 3.2e9), (3.2e9, float("nan")), (-3.2e9, 3.2e9)])
def test_startup_change_rejects_a_missing_frequency(pair):
    with pytest.raises(ValueError):
        fit.startup_change(*pair)
