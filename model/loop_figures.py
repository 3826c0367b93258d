import math
import re
from pathlib import Path

import numpy as np

RATES = (16, 20, 24, 28, 32)
NOMINAL_GAIN = 40e-6 * 640e6 / 32     # A Hz / V, icp * Kvco / N of the loop design
RELOCK_ERROR = 50e-12                 # s
RELOCK_PPM = 100.0
SETTLED_CYCLES = 100                  # in tolerance at the end of a record for it to count as settled

SCALARS = (
    "f_ref", "pfd_reset_s", "pfd_dead_s", "wide_window_s", "div_delay_s",
    "filter_r1", "filter_c1", "filter_c2", "filter_r3", "filter_c3", "filter_ccm",
    "vcm_ref_v", "preset_lo_vd", "preset_hi_vd", "preset_settle_s", "cm_charge_c",
    "cmfb_i", "cmfb_on_v", "cmfb_off_v", "port_leak_a", "line_min_v", "line_max_v",
    "bias_settle_s",
)
REQUIRED = (
    SCALARS
    + tuple(f"ring_vd_{k}" for k in range(5))
    + tuple(f"ring_f_{b}_{k}" for b in range(8) for k in range(5))
    + tuple(f"icp_{side}_{c}" for c in range(16) for side in ("up", "dn"))
)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ParameterError(ValueError):
    pass


class TraceError(ValueError):
    pass


# PARAMETER FILE
# The model's own reader applies the same rules, so a file that passes here also loads there.
def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not NUMBER.match(fields[1]):
            raise ParameterError(f"{path} line {number} is not a name and a number: {line!r}")
        if fields[0] in values:
            raise ParameterError(f"{path} line {number} repeats {fields[0]}")
        values[fields[0]] = float(fields[1])
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    return values


# TRACE OF THE TESTBENCH
class Record:
    def __init__(self, name, start):
        self.name = name
        self.start = start
        self.ref = []          # time, vd, vcm, locked, cmfb on
        self.fb = []
        self.cmfb_on = []
        self.cmfb_off = []
        self.sweeps = []


def read_trace(path):
    records, registers, lock_points = {}, {}, {}
    current = None
    finished = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "ref" and current:
            current.ref.append([float(x) for x in fields[1:6]])
        elif kind == "fb" and current:
            current.fb.append(float(fields[1]))
        elif kind in ("cmfb_on", "cmfb_off") and current:
            getattr(current, kind).append(float(fields[1]))
        elif kind == "sweep" and current:
            current.sweeps.append(float(fields[1]))
        elif kind == "mark":
            current = None if fields[1] == "end" else Record(fields[1], float(fields[2]))
            if current:
                records[current.name] = current
        elif kind == "register":
            registers[fields[1]] = int(fields[2])
        elif kind == "lock":
            lock_points[int(fields[1])] = (float(fields[2]), float(fields[3]))
        elif kind == "done":
            finished = True
        elif kind not in ("ref", "fb", "cmfb_on", "cmfb_off", "sweep"):
            raise TraceError(f"unknown trace line {line!r}")
    if not finished:
        raise TraceError(f"{path} ends before the last scenario")
    for record in records.values():
        record.ref = np.array(record.ref).reshape(-1, 5)
        record.fb = np.array(record.fb)
    return records, registers, lock_points


# PHASE ERROR
def phase_errors(ref_times, fb_times):
    """Each reference edge against its nearest fb edge: error (ref minus fb) and that fb edge's period."""
    ref_times = np.asarray(ref_times, float)
    fb_times = np.asarray(fb_times, float)
    if fb_times.size < 2:
        raise TraceError("fewer than two fb edges")
    after = np.clip(np.searchsorted(fb_times, ref_times), 1, fb_times.size - 1)
    nearest = np.where(ref_times - fb_times[after - 1] < fb_times[after] - ref_times, after - 1, after)
    periods = np.full(ref_times.size, np.nan)
    has_period = nearest > 0
    periods[has_period] = fb_times[nearest[has_period]] - fb_times[nearest[has_period] - 1]
    return ref_times - fb_times[nearest], periods


def settle_time(ref_times, errors, periods, start, period):
    """Time from start to the first reference edge after which every cycle stays within 50 ps and
    100 ppm, or None when the last SETTLED_CYCLES of the record are not all within."""
    good = (np.abs(errors) <= RELOCK_ERROR) & (np.abs(periods - period) <= RELOCK_PPM * 1e-6 * period)
    if good.size < SETTLED_CYCLES or not good[-SETTLED_CYCLES:].all():
        return None
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if bad.size else 0
    return ref_times[first] - start


def worst_relock(times):
    """Worst of the rate changes, keyed by (from, to) or (shift, from, to). A change that never
    settled is the worst."""
    if not times:
        raise ValueError("no rate changes")
    return max(times.items(), key=lambda item: math.inf if item[1] is None else item[1])


def relock_figures(times, sweeps, lengths, shifts):
    """Worst relock of each shift and over every shift, keyed by (shift, from, to). A change that
    never settled counts as its whole record."""
    out = {}

    def worst_of(keys):
        key, worst = worst_relock({k: times[k] for k in keys})
        return key, 1e6 * (lengths[key] if worst is None else worst), int(worst is not None)

    for shift in shifts:
        _, out[f"relock_{shift}_us"], out[f"relock_{shift}_settled"] = worst_of(k for k in times if k[0] == shift)
        out[f"relock_{shift}_sweeps"] = sum(n for k, n in sweeps.items() if k[0] == shift)
    key, out["relock_us"], out["relock_settled"] = worst_of(times)
    out["relock_worst_shift"] = shifts[key[0]]
    out["relock_worst_from"], out["relock_worst_to"] = key[1], key[2]
    out["relock_worst_sweeps"] = sweeps[key]
    return out


# PEAKING
def closed_loop_gain(errors, step, baseline=None, points=8192):
    """|H| over frequency from a reference phase step of the given lead: the output phase is the
    input minus the error, and its first difference over the step is the impulse response. The
    baseline is the static error before the step, or else the last error of the record."""
    errors = np.asarray(errors, float)
    if baseline is None:
        baseline = errors[-1]
    output = -step - (errors - baseline)
    impulse = np.diff(np.concatenate(([0.0], output))) / -step
    return np.abs(np.fft.rfft(impulse, max(points, 4 * impulse.size)))


def peaking_db(errors, step, baseline=None):
    return 20 * math.log10(closed_loop_gain(errors, step, baseline).max())


# TRIM
def ring_frequency(params, band, vd):
    points = [params[f"ring_vd_{k}"] for k in range(5)]
    curve = [params[f"ring_f_{band}_{k}"] for k in range(5)]
    j = min(max(np.searchsorted(points, vd) - 1, 0), 3)
    slope = (curve[j + 1] - curve[j]) / (points[j + 1] - points[j])
    return curve[j] + slope * (vd - points[j]), slope


def trim_ratio(params, rate, band, code, vd):
    _, kvco = ring_frequency(params, band, vd)
    current = 0.5 * (params[f"icp_up_{code}"] + params[f"icp_dn_{code}"])
    return current * kvco / RATES[rate] / NOMINAL_GAIN


# COMMON MODE
def cmfb_interval(params):
    """Time between turn-ons in a long lock from the common-mode charge, from turn-on to turn-on."""
    drift = abs(params["cm_charge_c"]) * params["f_ref"]
    span = (params["cmfb_on_v"] - params["cmfb_off_v"]) * params["filter_ccm"]
    if drift == 0:
        return math.inf
    if drift >= params["cmfb_i"]:
        return 0.0
    return span / drift + span / (params["cmfb_i"] - drift)
