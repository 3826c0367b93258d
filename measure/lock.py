"""Lock and static phase error from the edges at the PFD inputs and at the output."""

import numpy as np

SPREAD_LIMIT = 10e-12
PERIOD_LIMIT_PPM = 100.0


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, the nearest feedback edge minus it (positive when fb lags).

    A reference edge with no feedback edge within half a period gets nan."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        return np.full(ref_edges.size, np.nan)
    place = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before, after = fb_edges[place - 1], fb_edges[np.minimum(place, fb_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    return np.where(np.abs(error) < period / 2, error, np.nan)


def mean_period(edges):
    """Mean period of a clock from its edges, by least squares on the edge times."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise ValueError("too few edges for a period")
    index = np.arange(edges.size)
    return float(np.polyfit(index, edges, 1)[0])


def lock_figures(errors, out_edges, target_period, wide_seconds=0.0):
    """locked, spe_ps and the figures behind them, over the errors and output edges of the lock window.

    wide_seconds is how long the PFD's wide flag was high in the window: a loop that raises it
    there would never report lock to the logic, so it is not locked."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or np.any(np.isnan(errors)):
        return {"locked": 0, "spe_ps": float("nan"), "spread_ps": float("nan"), "period_ppm": float("nan"),
                "wide_ns": wide_seconds * 1e9}
    mean = float(np.mean(errors))
    spread = float(np.max(np.abs(errors - mean)))
    ppm = (mean_period(out_edges) / target_period - 1.0) * 1e6
    locked = int(spread < SPREAD_LIMIT and abs(ppm) < PERIOD_LIMIT_PPM and wide_seconds == 0)
    return {"locked": locked, "spe_ps": abs(mean) * 1e12, "spread_ps": spread * 1e12, "period_ppm": ppm,
            "wide_ns": wide_seconds * 1e9}


def settle_time(times, errors, final, tolerance):
    """First time after which every error stays within tolerance of final; nan if it never does."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    outside = np.nonzero(~(np.abs(errors - final) <= tolerance))[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        return float("nan")
    return float(times[outside[-1] + 1])



def drift_rate(time, value, start, stop, period):
    """Least-squares slope of value over [start, stop], in units per second, from its mean in each period.

    Means over whole periods of the reference take out its ripple, which a fit to the raw samples
    would turn into a slope."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two samples or more")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise ValueError("the window is empty or outside the waveform")
    cycles = int(round((stop - start) / period))
    if cycles < 3 or abs(cycles * period - (stop - start)) > 1e-3 * period:
        raise ValueError("the window must hold a whole number of periods, three or more")
    grid = np.linspace(start, start + cycles * period, cycles * 200 + 1)
    sampled = np.interp(grid, time, value)
    means = np.array([np.trapezoid(sampled[k * 200:(k + 1) * 200 + 1], grid[k * 200:(k + 1) * 200 + 1]) / period
                      for k in range(cycles)])
    slope, _ = np.polyfit(start + (np.arange(cycles) + 0.5) * period, means, 1)
    return float(slope)
