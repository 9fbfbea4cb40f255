"""Settling time: the last moment a waveform lies outside a band around its final value."""

import argparse
import sys

import numpy as np

from . import MeasureError
from .spicedata import read_wrdata


def settling_time(time, value, start, final_at, band):
    """Seconds from start until value stays within band (a share of |final|) of its value at final_at."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < final_at <= time[-1]:
        raise MeasureError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {final_at:.3g} s")
    final = float(np.interp(final_at, time, value))
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    window = (time >= start) & (time <= final_at)
    outside = np.abs(value[window] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    times = time[window]
    settled = times[np.nonzero(outside)[0][-1] + 1]
    # a waveform that only reaches its band near the end of the window has not been seen to settle
    if final_at - settled < 0.1 * (final_at - start):
        raise MeasureError(f"still moving at {settled:.3g} s, too close to the end of the window")
    return float(settled - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time of one vector of a wrdata file")
    parser.add_argument("file")
    parser.add_argument("--vectors", required=True, help="comma-separated names of the file's vectors, in order")
    parser.add_argument("--vector", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--final-at", type=float, required=True)
    parser.add_argument("--band", type=float, default=0.02)
    parser.add_argument("--name", required=True)
    parser.add_argument("--unit", choices=["s", "ms", "us"], default="ms")
    options = parser.parse_args(argv)
    names = options.vectors.split(",")
    if options.vector not in names:
        raise MeasureError(f"{options.vector} is not one of {names}")
    data = read_wrdata(options.file, names)
    seconds = settling_time(data["x"], data[options.vector], options.start, options.final_at, options.band)
    scale = {"s": 1, "ms": 1e3, "us": 1e6}[options.unit]
    print(f"{options.name} = {seconds * scale:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
