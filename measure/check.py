"""Figures of the short transistor check: cycle counts, phase drift and the sign of the correction."""

import numpy as np


def cycle_counts(out_edges, fb_edges):
    """Output edges within each feedback period [fb[k], fb[k+1])."""
    out_edges, fb_edges = np.asarray(out_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size < 2:
        raise ValueError("fewer than two feedback edges")
    return [int(np.sum((out_edges >= fb_edges[k]) & (out_edges < fb_edges[k + 1]))) for k in range(fb_edges.size - 1)]


def _line(values):
    values = np.asarray(values, float)
    if values.size < 3:
        raise ValueError(f"{values.size} cycles, at least 3 needed for a slope")
    if not np.all(np.isfinite(values)):
        raise ValueError("a cycle is missing")
    index = np.arange(values.size)
    slope, offset = np.polyfit(index, values, 1)
    return float(slope), float(offset)


def drift_per_cycle(errors):
    """Least-squares change of the phase error per reference cycle."""
    return _line(errors)[0]


def control_rates(samples, step_index):
    """Rate of the control per cycle before and after a reference step at sample step_index.

    Samples are taken once a cycle, just before each reference edge, so sample step_index is the last
    one that the step has not yet moved."""
    samples = np.asarray(samples, float)
    if not 2 <= step_index <= samples.size - 3:
        raise ValueError(f"step at sample {step_index} leaves too few samples on a side of {samples.size}")
    return _line(samples[: step_index + 1])[0], _line(samples[step_index:])[0]


def correction_ok(rate_before, rate_after, error_change, gain_sign=1):
    """True when the control turns in the direction that takes the phase error change back out.

    With a positive oscillator gain a fb that lags more (positive error change) must raise the control."""
    if not error_change or not np.isfinite(error_change):
        raise ValueError("the reference step left no phase error change")
    return bool((rate_after - rate_before) * error_change * gain_sign > 0)


def step_change(errors, step_index):
    """Jump of the phase error at a reference step, beyond the change of the cycle before it.

    Taking the cycle before as the local trend keeps a loop that is still drifting from hiding the step."""
    errors = np.asarray(errors, float)
    if not 2 <= step_index < errors.size:
        raise ValueError(f"step at cycle {step_index} of {errors.size}")
    around = errors[step_index - 2: step_index + 1]
    if not np.all(np.isfinite(around)):
        raise ValueError("a cycle next to the step is missing")
    return float((around[2] - around[1]) - (around[1] - around[0]))
