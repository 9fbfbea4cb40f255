"""Offsets before and after the wake-up calibration, and the wake-up time, referred to sensor capacitance.

The gain stage's output against the comparator's reference (vcm) is read at the end of s2, where
the comparator decides, and the charge amplifier's output at the end of s1, where its transfer is
complete. Both are held values that ring from one solver step to the next, so each is read as its
mean over a window that ends there. The bias copy moves with the switching within every cycle and is
read as its mean over whole sensor cycles. The sensitivities are measured in the same run from a
known step of the sensor capacitance made at the end, with excitation running.
"""

import argparse
import sys

import numpy as np

from . import MeasureError
from .sampling import first_rise, held
from .spicedata import read_wrdata

FULL_SCALE_FF = 400.0  # sensor range on each side

# The window starts 29 us into a 50 us phase. ca's transfer settles within about 20 us and the gain
# stage's update sooner, and 20 us spans 20 solver steps at the bench's 1 us maximum step, so the
# step-to-step ringing of a held output averages out.
HELD_WINDOW_S = 20e-6


def settled_from(moments, values, final, band):
    """The first moment from which every later value lies within band of final."""
    outside = np.nonzero(np.abs(np.asarray(values, dtype=float) - final) > band)[0]
    if outside.size == 0:
        return float(moments[0])
    if outside[-1] == len(moments) - 1:
        raise MeasureError(f"still outside its band at {moments[-1]:.6g} s")
    return float(moments[outside[-1] + 1])


def end_of_s1(first_edge, period, cycle):
    return first_edge + cycle * period + 0.49 * period


def end_of_s2(first_edge, period, cycle):
    return first_edge + (cycle + 1) * period - 0.01 * period


def figures(time, offset, ca, bias, ready, vdd, pd_fall, first_edge, period, step_at, step_ff,
            half_lsb_ff=3.5, first_trial=4, window=HELD_WINDOW_S):
    """{name: value} of residual_ff, untrimmed_ff, wakeup_ms and the sensitivities.

    offset is v(gs_out) - v(vcm), ca is v(ca_out) - v(vcm) and bias a copy of a bias current.
    first_edge is the first clk_s rising edge after pd falls, and cycles count from it. offset and
    ca are each the mean over `window` before the end of s2 and of s1. bias is the mean over each
    whole cycle, dated at the cycle's end, so it cannot settle before the end of the first cycle.
    The untrimmed offset is read at the end of the s2 before the SAR's first trial (edge
    first_trial, counted from 1), with the trim at its zero code. Wake-up ends when the bias
    current, the C-to-V output and the gain stage's output have all settled within half an LSB of
    their values before the step, the bias current within the same share of the sensor's full scale.
    """
    if step_ff == 0:
        raise MeasureError("the known step of capacitance is zero")
    if not pd_fall < first_edge <= pd_fall + period:
        raise MeasureError("first_edge must be the first clk_s rising edge after pd falls")
    if not 0 < window < 0.45 * period:
        raise MeasureError(f"a window of {window:.6g} s does not fit inside one phase")
    ready_at = first_rise(time, ready, vdd / 2, after=pd_fall)
    if ready_at >= step_at:
        raise MeasureError("ready rose after the capacitance step")

    # every whole cycle before the step, and one a few cycles after it
    cycles = np.arange(int((step_at - first_edge) // period))
    after = cycles.size + 3
    s1_ends = end_of_s1(first_edge, period, cycles)
    s2_ends = end_of_s2(first_edge, period, cycles)
    cycle_ends = first_edge + (cycles + 1) * period

    def read(value, moment):
        return held(time, value, moment, window)

    # held outputs and their sensitivities
    gs = np.array([read(offset, moment) for moment in s2_ends])
    sensitivity = (read(offset, end_of_s2(first_edge, period, after)) - gs[-1]) / step_ff
    if sensitivity == 0:
        raise MeasureError("the capacitance step moved nothing")
    ca_values = np.array([read(ca, moment) for moment in s1_ends])
    ca_sensitivity = (read(ca, end_of_s1(first_edge, period, after)) - ca_values[-1]) / step_ff
    if ca_sensitivity == 0:
        raise MeasureError("the capacitance step did not reach the charge amplifier's output")

    # wake-up, on the nodes
    bias_means = np.array([held(time, bias, moment, period) for moment in cycle_ends])
    if bias_means[-1] == 0:
        raise MeasureError("the bias current is zero")
    settled = [
        settled_from(cycle_ends, bias_means, bias_means[-1], abs(bias_means[-1]) * half_lsb_ff / FULL_SCALE_FF),
        settled_from(s1_ends, ca_values, ca_values[-1], abs(ca_sensitivity) * half_lsb_ff),
        settled_from(s2_ends, gs, gs[-1], abs(sensitivity) * half_lsb_ff),
    ]

    residual = gs[-1] / sensitivity
    untrimmed = read(offset, end_of_s2(first_edge, period, first_trial - 2)) / sensitivity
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
