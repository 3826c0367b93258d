#!/usr/bin/env python3
import argparse
import pathlib
import sys

CONTROL_POINTS = (-0.6, -0.3, 0.0, 0.3, 0.6)
LOWEST_HZ = 1.35e9       # band 0 at the low preset
HIGHEST_HZ = 5.13e9      # band 7 at the high preset
TUNING_PER_V = 0.2       # fractional tuning slope, 640 MHz/V at 3.2 GHz
TUNING_BOW = -0.04       # curvature, per V squared
MANTISSA = (1.0, 1.2, 1.45, 1.75)
EXPONENT = (1.0, 2.1, 4.3, 8.9)
PUMP_MISMATCH = 0.01     # up above and down below the nominal code table

SCALARS = {
    "f_ref": 100e6,
    "pfd_reset_s": 200e-12,
    "pfd_dead_s": 0.0,
    "wide_window_s": 730e-12,
    "div_delay_s": 400e-12,
    "filter_r1": 10e3,
    "filter_c1": 45e-12,
    "filter_c2": 0.9e-12,
    "filter_r3": 20e3,
    "filter_c3": 0.265e-12,
    "filter_ccm": 16e-12,
    "vcm_ref_v": 1.25,
    "preset_lo_vd": -0.6,
    "preset_hi_vd": 0.6,
    "preset_settle_s": 0.2e-6,
    "cm_charge_c": 0.7e-15,
    "cmfb_i": 0.74e-6,
    "cmfb_on_v": 0.1,
    "cmfb_off_v": 0.025,
    "port_leak_a": 0.05e-6,
    "line_min_v": 0.4,
    "line_max_v": 2.1,
    "bias_settle_s": 0.8e-6,
}


def shape(vd):
    return 1.0 + TUNING_PER_V * vd + TUNING_BOW * vd * vd


def band_centres(lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    first = lowest / shape(CONTROL_POINTS[0])
    last = highest / shape(CONTROL_POINTS[-1])
    ratio = (last / first) ** (1.0 / 7.0)
    return [first * ratio ** b for b in range(8)]


def nominal_current(code):
    return 10e-6 * MANTISSA[code % 4] * EXPONENT[code // 4]


class ParameterSet:
    def __init__(self, title):
        self.title = title
        self.points = list(CONTROL_POINTS)
        self.curves = [[centre * shape(vd) for vd in self.points] for centre in band_centres()]
        self.scalars = dict(SCALARS)

    def lines(self):
        out = [f"# {self.title}"]
        for name in ("f_ref",):
            out.append(f"{name} {self.scalars[name]:.6e}")
        for k, vd in enumerate(self.points):
            out.append(f"ring_vd_{k} {vd:.6f}")
        for b, curve in enumerate(self.curves):
            for k, f in enumerate(curve):
                out.append(f"ring_f_{b}_{k} {f:.6e}")
        for code in range(16):
            out.append(f"icp_up_{code} {nominal_current(code) * (1 + PUMP_MISMATCH):.6e}")
            out.append(f"icp_dn_{code} {nominal_current(code) * (1 - PUMP_MISMATCH):.6e}")
        for name, value in self.scalars.items():
            if name != "f_ref":
                out.append(f"{name} {value:.6e}")
        return out

    def write(self, path):
        pathlib.Path(path).write_text("\n".join(self.lines()) + "\n")


# PARAMETER SETS
def typical():
    return ParameterSet("typical: eight log-spaced bands from 1.35 to 5.13 GHz, 640 MHz/V at 3.2 GHz")


def reach():
    # band 4 tops out 1% below 3.2 GHz, so rate 4 must take band 5
    s = ParameterSet("reach: band 4 ends 1% below the 3.2 GHz target")
    top = 0.99 * 3.2e9
    s.curves[4] = [top * shape(vd) / shape(CONTROL_POINTS[-1]) for vd in CONTROL_POINTS]
    return s


def no_bracket():
    s = ParameterSet("no bracket: band 7 ends at 3.1 GHz, so no band reaches 3.2 GHz")
    s.curves = [[centre * shape(vd) for vd in CONTROL_POINTS]
                for centre in band_centres(LOWEST_HZ, 3.1e9)]
    return s


def drift():
    # The curve is flat beyond the presets, as a saturated transconductor, and the pump
    # compliance is opened so that a loop held at a rail can run through the relock time-out;
    # the model stops at the compliance edge instead of clamping.
    s = ParameterSet("drift: band 5 ends 2.5% above 3.2 GHz, band 6 starts above it, flat beyond the presets")
    s.points = [-1.2, -0.6, 0.0, 0.6, 1.2]

    def flat(low, mid, high):
        return [low, low, mid, high, high]

    centres = band_centres()
    s.curves = [flat(*(c * shape(vd) for vd in (-0.6, 0.0, 0.6))) for c in centres]
    s.curves[4] = [0.97 * f for f in s.curves[4]]
    s.curves[5] = flat(2.62e9, 2.97e9, 3.28e9)
    s.curves[6] = flat(3.22e9, 3.65e9, 4.03e9)
    s.scalars["line_min_v"] = -6.0
    s.scalars["line_max_v"] = 9.0
    return s


def extremes():
    # fb at N = 32 spans 30 to 200 MHz over the sweep
    s = ParameterSet("extremes: band 0 from 0.96 GHz, band 7 to 6.4 GHz")
    s.curves = [[centre * shape(vd) for vd in CONTROL_POINTS]
                for centre in band_centres(0.96e9, 6.4e9)]
    return s


SETS = {"typical": typical, "reach": reach, "no_bracket": no_bracket, "drift": drift,
        "extremes": extremes}


def frequency(points, curve, vd):
    """f(vd) as the model interpolates it, linear between points and beyond the ends."""
    j = 0
    while j < len(points) - 2 and vd > points[j + 1]:
        j += 1
    slope = (curve[j + 1] - curve[j]) / (points[j + 1] - points[j])
    return curve[j] + slope * (vd - points[j])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the synthetic parameter sets of the logic bench")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    for name, make in SETS.items():
        make().write(out / f"{name}.params")
    return 0


if __name__ == "__main__":
    sys.exit(main())
