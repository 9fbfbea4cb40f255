"""Output current figures of the whole macro: incremental gain, rest current, supply current, wake-up glitch
and ripple.

The output mirror takes the hold late in s1 and keeps it through s2, so iout is read at the end of s2 of a
cycle, as the mean over the 20 us before 1 us ahead of the next clk_s rising edge. Cycles count from the
clk_s rising edge at first_edge.
"""

import argparse
import sys

import numpy as np

from . import MeasureError
from .sampling import at, average, first_rise, held
from .spicedata import read_wrdata


HELD_WINDOW_S = 20e-6
HOLD_END = 0.99  # share of the cycle after its clk_s rising edge


def end_of_hold(first_edge, period, moment):
    """The end of s2 in the last cycle that starts at or before moment."""
    cycles = np.floor((moment - first_edge) / period + 1e-9)
    return first_edge + cycles * period + HOLD_END * period


def incremental_gain(time, iout, first_edge, period, step_at, step_ff, cycles=100, window=HELD_WINDOW_S):
    """nA per fF from the cycle before the step to `cycles` sensor cycles after it.

    With no window, iout is read at the end of s2 itself, as for the model, which writes one point a cycle.
    """
    if step_ff == 0:
        raise MeasureError("the step of capacitance is zero")

    def read(moment):
        return at(time, iout, moment) if window is None else held(time, iout, moment, window)

    before = read(end_of_hold(first_edge, period, step_at - period))
    after = read(end_of_hold(first_edge, period, step_at + cycles * period))
    return (after - before) * 1e9 / step_ff, before


def wake_glitch(time, iout, first_edge, period, ready_at, until):
    """Largest departure of iout, read once a cycle, from its value when ready rises, up to until."""
    reference_at = end_of_hold(first_edge, period, ready_at)
    if reference_at < ready_at:
        raise MeasureError("ready rose after the end of s2")
    moments = np.arange(reference_at, until - period, period)
    if moments.size < 2:
        raise MeasureError("no whole cycle between ready and the end of the window")
    reference = held(time, iout, reference_at, HELD_WINDOW_S)
    return max(abs(held(time, iout, moment, HELD_WINDOW_S) - reference) for moment in moments)


def cycle_mean(time, iout, first_edge, period, moment):
    """The mean of iout over the whole sensor cycle that holds moment."""
    start = first_edge + np.floor((moment - first_edge) / period + 1e-9) * period
    return average(time, iout, start, start + period)


def ripple(time, iout, first_edge, period, cycles):
    """Largest departure of iout from its held value over the last `cycles` whole sensor cycles of the run.

    Each cycle runs from a clk_s rising edge to the next, and its held value is the reading at its end
    of s2. Every time point inside the cycle counts.
    """
    time = np.asarray(time, dtype=float)
    iout = np.asarray(iout, dtype=float)
    last = np.floor((time[-1] - first_edge) / period + 1e-9) - 1
    starts = first_edge + np.arange(last - cycles + 1, last + 1) * period
    if cycles < 1 or starts[0] < max(first_edge, time[0]):
        raise MeasureError(f"the run holds fewer than {cycles} whole sensor cycles")
    worst = 0.0
    for start in starts:
        value = held(time, iout, start + HOLD_END * period, HELD_WINDOW_S)
        inside = (time >= start) & (time <= start + period)
        points = np.concatenate([[at(time, iout, start)], iout[inside], [at(time, iout, start + period)]])
        worst = max(worst, float(np.max(np.abs(points - value))))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="chain figures from a wrdata file of iout, supply current and ready")
    parser.add_argument("file")
    parser.add_argument("--vectors", default="iout,supply,ready")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-edge", type=float, required=True, help="a clk_s rising edge, s")
    parser.add_argument("--period", type=float, default=100e-6)
    parser.add_argument("--step", action="append", default=[], metavar="AT:FF", help="time of a step and its size in fF")
    parser.add_argument("--supply-window", help="START:STOP in s, for supply_ua")
    parser.add_argument("--ready-after", type=float, help="print iout when ready rises after this time")
    parser.add_argument("--glitch-until", type=float, help="with --ready-after, print wake_glitch_na from ready up to this time")
    parser.add_argument("--baseline", help="wrdata file of a run without the step, whose change over the same window is taken off")
    options = parser.parse_args(argv)
    names = options.vectors.split(",")
    data = read_wrdata(options.file, names)
    time = data["x"]
    baseline = read_wrdata(options.baseline, ["iout"]) if options.baseline else None
    for step in options.step:
        step_at, step_ff = map(float, step.split(":"))
        gain, before = incremental_gain(time, data["iout"], options.first_edge, options.period, step_at, step_ff)
        if baseline is not None:
            drift, _ = incremental_gain(baseline["x"], baseline["iout"], options.first_edge, options.period, step_at, step_ff)
            print(f"drift_na_per_ff = {drift:.4g}")
            gain -= drift
        print(f"gain_na_per_ff = {gain:.4g}")
        print(f"rest_ua = {before * 1e6:.4g}")
    if options.supply_window:
        start, stop = map(float, options.supply_window.split(":"))
        print(f"supply_ua = {average(time, data['supply'], start, stop) * 1e6:.4g}")
    if options.ready_after is not None:
        moment = first_rise(time, data["ready"], options.vdd / 2, after=options.ready_after)
        print(f"ready_ms = {moment * 1e3:.4g}")
        print(f"iout_at_ready_ua = {at(time, data['iout'], moment) * 1e6:.4g}")
        if options.glitch_until is not None:
            glitch = wake_glitch(time, data["iout"], options.first_edge, options.period, moment, options.glitch_until)
            print(f"wake_glitch_na = {glitch * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        sys.exit(f"chain: {error}")
