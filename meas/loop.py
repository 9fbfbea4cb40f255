"""Phase margin of a feedback loop broken by a series voltage source.

The source sits between the feedback network's return node and the amplifier input that the
feedback reaches. With v(inject) at the amplifier side and v(return) at the network side, the
loop gain is T = -v(return) / v(inject), whichever amplifier input is used.
"""

import argparse
import sys

import numpy as np

from . import MeasureError
from .spicedata import read_wrdata


def loop_gain(returned, injected):
    injected = np.asarray(injected, dtype=complex)
    if np.any(injected == 0):
        raise MeasureError("the injected signal is zero at some frequency")
    return -np.asarray(returned, dtype=complex) / injected


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossover in Hz) at the first fall of |T| through 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs at least three rising frequencies, one loop gain each")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: the break is not in a loop with gain")
    phase = np.unwrap(np.angle(gain))
    start = np.degrees(phase[0])
    if abs(start) > 90:
        raise MeasureError(f"the loop gain starts at {start:.0f} degrees: the feedback is positive at low frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("|T| never falls to 1 within the sweep")
    upper = below[0]
    lower = upper - 1
    share = np.log(magnitude[lower]) / np.log(magnitude[lower] / magnitude[upper])
    log_frequency = np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return 180.0 + np.degrees(crossing_phase), float(np.exp(log_frequency))


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin from a wrdata file of v(return) and v(inject)")
    parser.add_argument("file")
    parser.add_argument("--name", default="phase_margin_deg")
    options = parser.parse_args(argv)
    data = read_wrdata(options.file, ["return", "inject"], complex_values=True)
    margin, crossover = phase_margin(data["x"], loop_gain(data["return"], data["inject"]))
    print(f"{options.name} = {margin:.2f}")
    print(f"crossover_hz = {crossover:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")
