"""Values of a switched-capacitor waveform taken at one point of each sensor cycle."""

import numpy as np

from . import MeasureError


def at(time, value, moment):
    """The value at one moment, by linear interpolation, inside the run."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(moment, time, np.asarray(value, dtype=float)))


def average(time, value, start, stop):
    """The time average over start to stop, of the waveform taken as linear between points."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("fewer than three time points in the window")
    # trapezoids on the points inside, plus the window's own ends
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, np.asarray(value, dtype=float))
    return float(np.trapezoid(values, points) / (stop - start))


def held(time, value, moment, window):
    """The mean over the window that ends at moment.

    A held switched-capacitor output rings from one trapezoidal solver step to the next, so a reading at
    one instant lands anywhere in that alternation, and the mean over a few steps does not.
    """
    if window <= 0:
        raise MeasureError("the window must be longer than zero")
    return average(time, value, moment - window, moment)


def first_rise(time, value, threshold, after=0.0):
    """The first time after `after` that value crosses threshold upwards."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > threshold
    candidates = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if candidates.size == 0:
        raise MeasureError(f"the waveform never rises through {threshold:g} after {after:.6g} s")
    index = candidates[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))
