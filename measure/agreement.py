"""Agreement of two phase-step responses, sampled once a reference cycle."""

import numpy as np


def step_error_pct(first, second, step, cycles=100):
    """Largest difference of two phase-error trajectories over their first cycles, in percent of the step.

    Both trajectories must use the same sign convention (positive when fb lags) and the same length,
    at least cycles long; values are not taken as magnitudes, so a flipped sign shows as a large error."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.ndim != 1 or second.ndim != 1:
        raise ValueError("trajectories must be one-dimensional")
    if first.size != second.size:
        raise ValueError(f"trajectories of unequal length: {first.size} and {second.size} cycles")
    if first.size < cycles:
        raise ValueError(f"trajectories of {first.size} cycles, {cycles} needed")
    if not step or not np.isfinite(step):
        raise ValueError("the step must be a finite, non-zero time")
    first, second = first[:cycles], second[:cycles]
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("a trajectory holds a missing or non-finite cycle")
    difference = np.abs(first - second)
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(step) * 100), worst
