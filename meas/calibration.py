"""Offsets before and after the wake-up calibration, referred to sensor capacitance.

The gain stage's output against the comparator's reference (vcm) is read at the end of s2,
where the comparator decides. The sensitivity is measured in the same run from a known step of
the sensor capacitance made at the end, with excitation running.
"""

import argparse
import sys

from . import MeasureError
from .sampling import at, first_rise
from .spicedata import read_wrdata


def figures(time, offset, ready, vdd, pd_fall, first_edge, period, step_at, step_ff, first_trial=4):
    """{name: value} of residual_ff, untrimmed_ff, wakeup_ms and sensitivity_mv_per_ff.

    offset is v(gs_out) - v(vcm). first_edge is the first clk_s rising edge after pd falls. The
    untrimmed offset is read at the end of the s2 before the SAR's first trial (edge first_trial,
    counted from 1), with the trim at its zero code. Wake-up ends one sensor cycle after ready
    rises, when the first excited transfer is complete.
    """
    if step_ff == 0:
        raise MeasureError("the known step of capacitance is zero")
    if not pd_fall < first_edge <= pd_fall + period:
        raise MeasureError("first_edge must be the first clk_s rising edge after pd falls")

    def end_of_s2(moment):
        # 1 % of a period before the next rising edge
        cycles = int((moment - first_edge) // period) + 1
        return first_edge + cycles * period - 0.01 * period

    ready_at = first_rise(time, ready, vdd / 2, after=pd_fall)
    if ready_at >= step_at:
        raise MeasureError("ready rose after the capacitance step")
    before = at(time, offset, end_of_s2(step_at - 2 * period))
    after = at(time, offset, end_of_s2(step_at + 3 * period))
    sensitivity = (after - before) / step_ff
    if sensitivity == 0:
        raise MeasureError("the capacitance step moved nothing")
    residual = before / sensitivity
    untrimmed = at(time, offset, first_edge + (first_trial - 1) * period - 0.01 * period) / sensitivity
    return {"residual_ff": abs(residual), "residual_signed_ff": residual, "untrimmed_ff": untrimmed,
            "wakeup_ms": (ready_at + period - pd_fall) * 1e3, "sensitivity_mv_per_ff": sensitivity * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration figures from a wrdata file of offset and ready")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--pd-fall", type=float, required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--period", type=float, default=100e-6)
    parser.add_argument("--step-at", type=float, required=True)
    parser.add_argument("--step-ff", type=float, required=True)
    options = parser.parse_args(argv)
    data = read_wrdata(options.file, ["offset", "ready"])
    found = figures(data["x"], data["offset"], data["ready"], options.vdd, options.pd_fall, options.first_edge, options.period,
                    options.step_at, options.step_ff)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"calibration: {error}")
