"""Offsets before and after the wake-up calibration, and the wake-up time, referred to sensor capacitance.

The gain stage's output against the comparator's reference (vcm) is read at the end of s2, where
the comparator decides, and the charge amplifier's output at the end of s1, where its transfer is
complete. The sensitivities are measured in the same run from a known step of the sensor
capacitance made at the end, with excitation running.
"""

import argparse
import sys

import numpy as np

from . import MeasureError
from .sampling import at, first_rise
from .spicedata import read_wrdata

FULL_SCALE_FF = 400.0  # sensor range on each side


def settled_from(moments, values, final, band):
    """The first moment from which every later value lies within band of final."""
    outside = np.nonzero(np.abs(np.asarray(values, dtype=float) - final) > band)[0]
    if outside.size == 0:
        return float(moments[0])
    if outside[-1] == len(moments) - 1:
        raise MeasureError(f"still outside its band at {moments[-1]:.6g} s")
    return float(moments[outside[-1] + 1])


def figures(time, offset, ca, bias, ready, vdd, pd_fall, first_edge, period, step_at, step_ff,
            half_lsb_ff=3.5, first_trial=4):
    """{name: value} of residual_ff, untrimmed_ff, wakeup_ms and the sensitivities.

    offset is v(gs_out) - v(vcm), ca is v(ca_out) - v(vcm) and bias a copy of a bias current.
    first_edge is the first clk_s rising edge after pd falls. The untrimmed offset is read at the
    end of the s2 before the SAR's first trial (edge first_trial, counted from 1), with the trim at
    its zero code. Wake-up ends when the bias current, the C-to-V output and the gain stage's output
    have all settled within half an LSB of their values before the step, the bias current within
    the same share of the sensor's full scale.
    """
    if step_ff == 0:
        raise MeasureError("the known step of capacitance is zero")
    if not pd_fall < first_edge <= pd_fall + period:
        raise MeasureError("first_edge must be the first clk_s rising edge after pd falls")
    ready_at = first_rise(time, ready, vdd / 2, after=pd_fall)
    if ready_at >= step_at:
        raise MeasureError("ready rose after the capacitance step")

    # one sample a cycle, s1 ends half a period after the edge, s2 just before the next edge
    cycles = np.arange(0, int((step_at - first_edge) // period))
    end_of_s1 = first_edge + cycles * period + 0.49 * period
    end_of_s2 = first_edge + (cycles + 1) * period - 0.01 * period
    after = int((step_at - first_edge) // period) + 3

    gs = np.array([at(time, offset, moment) for moment in end_of_s2])
    gs_after = at(time, offset, first_edge + (after + 1) * period - 0.01 * period)
    sensitivity = (gs_after - gs[-1]) / step_ff
    if sensitivity == 0:
        raise MeasureError("the capacitance step moved nothing")
    ca_values = np.array([at(time, ca, moment) for moment in end_of_s1])
    ca_sensitivity = (at(time, ca, first_edge + after * period + 0.49 * period) - ca_values[-1]) / step_ff
    if ca_sensitivity == 0:
        raise MeasureError("the capacitance step did not reach the charge amplifier's output")

    # wake-up, on the nodes
    inside = (np.asarray(time) >= pd_fall) & (np.asarray(time) <= end_of_s2[-1])
    bias_final = at(time, bias, end_of_s2[-1])
    if bias_final == 0:
        raise MeasureError("the bias current is zero")
    settled = [
        settled_from(np.asarray(time)[inside], np.asarray(bias)[inside], bias_final, abs(bias_final) * half_lsb_ff / FULL_SCALE_FF),
        settled_from(end_of_s1, ca_values, ca_values[-1], abs(ca_sensitivity) * half_lsb_ff),
        settled_from(end_of_s2, gs, gs[-1], abs(sensitivity) * half_lsb_ff),
    ]

    residual = gs[-1] / sensitivity
    untrimmed = at(time, offset, first_edge + (first_trial - 1) * period - 0.01 * period) / sensitivity
    return {"residual_ff": abs(residual), "residual_signed_ff": residual, "untrimmed_ff": untrimmed,
            "wakeup_ms": (max(settled) - pd_fall) * 1e3, "ready_ms": (ready_at - pd_fall) * 1e3,
            "bias_settled_ms": (settled[0] - pd_fall) * 1e3, "ca_settled_ms": (settled[1] - pd_fall) * 1e3,
            "gs_settled_ms": (settled[2] - pd_fall) * 1e3,
            "sensitivity_mv_per_ff": sensitivity * 1e3, "ca_mv_per_ff": ca_sensitivity * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration figures from a wrdata file of offset, ca, bias and ready")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--pd-fall", type=float, required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--period", type=float, default=100e-6)
    parser.add_argument("--step-at", type=float, required=True)
    parser.add_argument("--step-ff", type=float, required=True)
    parser.add_argument("--half-lsb-ff", type=float, default=3.5)
    options = parser.parse_args(argv)
    data = read_wrdata(options.file, ["offset", "ca", "bias", "ready"])
    found = figures(data["x"], data["offset"], data["ca"], data["bias"], data["ready"], options.vdd, options.pd_fall,
                    options.first_edge, options.period, options.step_at, options.step_ff, options.half_lsb_ff)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"calibration: {error}")
