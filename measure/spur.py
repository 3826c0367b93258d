"""Reference spur from the output's edge times."""

import numpy as np


def ref_spur_dbc(out_edges, f_ref, start, cycles):
    """Sideband at f_ref of the output phase, in dBc, over a whole number of reference cycles from start.

    The edge times are fitted to a straight line, and the residual timing error x(t) is the phase
    2*pi*x/T of a carrier of period T. A phase tone of peak beta gives sidebands of beta/2."""
    out_edges = np.asarray(out_edges, float)
    stop = start + cycles / f_ref
    edges = out_edges[(out_edges >= start) & (out_edges < stop)]
    if edges.size < 8 * cycles:
        raise ValueError("too few output edges in the spur window")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    residual = edges - (offset + slope * index)
    tone = 2.0 / edges.size * np.sum(residual * np.exp(-2j * np.pi * f_ref * edges))
    beta = 2 * np.pi * abs(tone) / slope
    return float(20 * np.log10(max(beta / 2, 1e-30)))
