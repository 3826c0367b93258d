import math

import numpy as np

from measure import edges


def _arrays(*columns):
    arrays = [np.asarray(column, float) for column in columns]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size < 2:
        raise ValueError("the columns must be equal arrays of two values or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a value is not finite")
    return arrays


# RING CURVES
def check_curve(controls, frequencies):
    """Raise unless the frequency rises with the control at every point."""
    controls, frequencies = _arrays(controls, frequencies)
    if np.any(np.diff(controls) <= 0):
        raise ValueError("the controls must rise")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"frequency not monotonic in the control: {frequencies.tolist()}")


def pick_band(curves, target):
    """The band whose ends bracket target with the largest share of its span to spare at either end.

    curves maps band to its frequencies at rising controls. Returns (band, margin)."""
    best, margin = None, -1.0
    for band in sorted(curves):
        low, high = curves[band][0], curves[band][-1]
        if low <= target <= high and high > low:
            share = min(target - low, high - target) / (high - low)
            if share > margin:
                best, margin = band, share
    if best is None:
        raise ValueError(f"no band brackets {target / 1e9:.3f} GHz")
    return best, margin


def control_at(controls, frequencies, target):
    """Control at which a monotonic curve reaches target, and the slope there (Hz/V)."""
    check_curve(controls, frequencies)
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError("target outside the curve")
    place = int(np.clip(np.searchsorted(frequencies, target), 1, frequencies.size - 1))
    slope = (frequencies[place] - frequencies[place - 1]) / (controls[place] - controls[place - 1])
    return float(np.interp(target, frequencies, controls)), float(slope)


# PULSES AND CHARGE
def pulses(time, value, level):
    """Rise times and widths of the high pulses of a logic waveform; a pulse cut by either end is left out."""
    time, value = _arrays(time, value)
    rises = edges.crossings(time, value, level, True)
    falls = edges.crossings(time, value, level, False)
    starts, widths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            starts.append(rise)
            widths.append(later[0] - rise)
    return np.array(starts), np.array(widths)


def charges(time, current, bounds):
    """Integral of current over each interval between successive bounds."""
    time, current = _arrays(time, current)
    bounds = np.asarray(bounds, float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("the bounds must rise")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("the bounds lie outside the waveform")
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
        result.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(result)


def dead_zone(offsets, net_charges):
    """Largest phase offset at which the net charge gains less than half the large-offset slope.

    offsets are fb minus ref (s), net_charges the differential charge of each (C), with at least one
    zero offset. Returns (dead zone in s, slope in A). A slope that is not positive is a swapped sign."""
    offsets, net_charges = _arrays(offsets, net_charges)
    zero = offsets == 0
    if not np.any(zero):
        raise ValueError("no zero offset")
    base = float(np.mean(net_charges[zero]))
    top = np.max(offsets)
    bottom = np.min(offsets)
    if top <= 0 or bottom >= 0:
        raise ValueError("offsets of both signs are needed")
    slope = (np.mean(net_charges[offsets == top]) - np.mean(net_charges[offsets == bottom])) / (top - bottom)
    if slope <= 0:
        raise ValueError("the net charge falls as fb lags: swapped sign")
    gains = (net_charges[~zero] - base) / offsets[~zero]
    dead = np.abs(offsets[~zero])[gains < slope / 2]
    return (float(np.max(dead)) if dead.size else 0.0), float(slope)


# DIVIDER CHAIN
def chain_delay(output_edges, stages):
    """Latency from the first stage's edge to each output edge, traced back stage by stage.

    stages lists the edge times of each stage from the output back to the input, so each edge is taken
    back to the last edge of the stage before it. Returns the delay of every output edge that has a
    full chain behind it."""
    delays = []
    for edge in np.asarray(output_edges, float):
        time = edge
        for stage in stages:
            stage = np.asarray(stage, float)
            earlier = stage[stage < time]
            if earlier.size == 0:
                break
            time = earlier[-1]
        else:
            delays.append(edge - time)
    if not delays:
        raise ValueError("no output edge has a full chain of edges behind it")
    return np.array(delays)


# FILTER
def filter_fit(frequency, line, zero, tune, current):
    """R1, C1, C2, R3, C3 of one half from the AC line current and the voltages at the line, at the
    zero node and at the tuning node.

    The half circuit is C2 from the line to ground, R1 to the zero node with C1 to ground, and R3 to
    the tuning node with C3 to ground. The capacitors come from a least-squares fit of I/(jw), and
    each resistor from its RC time constant."""
    frequency = np.asarray(frequency, float)
    line, zero, tune, current = (np.asarray(value, complex) for value in (line, zero, tune, current))
    if not (frequency.shape == line.shape == zero.shape == tune.shape == current.shape) or frequency.size < 3:
        raise ValueError("the AC columns must be equal arrays of three points or more")
    if np.any(frequency <= 0) or not all(np.all(np.isfinite(value)) for value in (line, zero, tune, current)):
        raise ValueError("a frequency or value is not usable")
    omega = 2 * np.pi * frequency
    admittance = current / (1j * omega)
    basis = np.column_stack([line, zero, tune])
    system = np.vstack([basis.real, basis.imag])
    target = np.concatenate([admittance.real, admittance.imag])
    (c2, c1, c3), *_ = np.linalg.lstsq(system, target, rcond=None)
    tau1 = _time_constant(omega, line / zero)
    tau3 = _time_constant(omega, line / tune)
    if min(c1, c2, c3) <= 0 or min(tau1, tau3) <= 0:
        raise ValueError("a fitted element is not positive")
    return {"r1": tau1 / c1, "c1": float(c1), "c2": float(c2), "r3": tau3 / c3, "c3": float(c3)}


def _time_constant(omega, ratio):
    # ratio - 1 = j*omega*tau for a first-order RC section
    excess = (ratio - 1).imag
    return float(np.sum(excess * omega) / np.sum(omega * omega))


def capacitance(frequency, voltage, current):
    """Capacitance to ground from one low-frequency AC point, I / (jwV)."""
    value = complex(current) / (2j * math.pi * float(frequency) * complex(voltage))
    if not math.isfinite(value.real) or value.real <= 0:
        raise ValueError("the capacitance is not positive")
    return value.real


# STATIC CURVES
def settle_time(time, value, start, tolerance, final=None):
    """Time from start until value stays within tolerance of final (default the last sample)."""
    time, value = _arrays(time, value)
    final = value[-1] if final is None else final
    after = time >= start
    if not np.any(after):
        raise ValueError("start lies after the waveform")
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise ValueError("the waveform never settles")
    return float(time[outside[-1] + 1] - start)


def compliance(voltage, current, middle, share=0.1):
    """Lowest and highest line voltage of the range around middle where the current stays within share
    of its value at middle."""
    voltage, current = _arrays(voltage, current)
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("the voltages must rise")
    if not voltage[0] <= middle <= voltage[-1]:
        raise ValueError("middle lies outside the sweep")
    reference = float(np.interp(middle, voltage, current))
    if reference == 0:
        raise ValueError("no current at middle")
    inside = np.abs(current / reference - 1) <= share
    centre = int(np.argmin(np.abs(voltage - middle)))
    if not inside[centre]:
        raise ValueError("the current at middle is outside its own band")
    low = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    high = centre
    while high < voltage.size - 1 and inside[high + 1]:
        high += 1
    return float(voltage[low]), float(voltage[high])


def narrowest(ranges):
    """The range shared by every (low, high) pair: the highest low and the lowest high."""
    ranges = list(ranges)
    if not ranges:
        raise ValueError("no range")
    low = max(pair[0] for pair in ranges)
    high = min(pair[1] for pair in ranges)
    if high <= low:
        raise ValueError("the ranges share no voltage")
    return low, high


def threshold(level, signal, trip, rising=True):
    """First level at which signal crosses trip in the given direction, from a sweep of level."""
    level, signal = _arrays(level, signal)
    found = edges.crossings(level, signal, trip, rising)
    if found.size != 1:
        raise ValueError(f"{found.size} crossings where one was expected")
    return float(found[0])


def correction(offsets, line_current, off, on):
    """Mean magnitude of the common-mode correction current of one line where it corrects, between the
    off and on thresholds on both sides. The current must oppose the offset (positive raises the line)."""
    offsets, line_current = _arrays(offsets, line_current)
    span = (np.abs(offsets) >= off) & (np.abs(offsets) <= on)
    if not np.any(span & (offsets > 0)) or not np.any(span & (offsets < 0)):
        raise ValueError("the sweep does not reach the window on both sides")
    against = -np.sign(offsets[span]) * line_current[span]
    if np.any(against <= 0):
        raise ValueError("the correction does not oppose the offset")
    return float(np.mean(against))


# PARAMETER FILE
def write_parameters(path, parameters, comments=()):
    """Write "name value" lines after "#" comment lines; every value must be a finite number."""
    lines = [f"# {comment}" for comment in comments]
    for name, value in parameters.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: not a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[1]} is not a number") from None
        if not math.isfinite(value) or fields[0] in parameters:
            raise ValueError(f"{path}:{number}: {fields[0]} is not finite or repeated")
        parameters[fields[0]] = value
    return parameters


def startup_change(settled, early):
    """Relative change of a ring frequency timed one period earlier, (early - settled) / settled."""
    if not (np.isfinite(settled) and np.isfinite(early)) or settled <= 0 or early <= 0:
        raise ValueError(f"frequencies {settled} and {early} must be positive")
    return (early - settled) / settled
