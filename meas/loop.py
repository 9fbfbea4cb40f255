"""Phase margin of a feedback loop, by voltage and current injection at one break (Tian's method).

The break is a series voltage source between the amplifier input (the injected side) and the
node to which the feedback returns, with a current source into the break beside it. One AC run
drives the voltage source alone and gives Tv = -v(return) / v(inject). The other drives the
current source alone and gives the currents into the amplifier side and into the return side,
Ti = i(return) / i(amplifier). The loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the
impedances on either side of the break. Tv alone is right only where the impedance into the
amplifier is far above the one looking back.
"""

import numpy as np

from . import MeasureError


def loop_gain(returned, injected, into_amplifier, into_return):
    """T from the voltages of the voltage run and the currents of the current run."""
    columns = [np.asarray(column, dtype=complex) for column in (returned, injected, into_amplifier, into_return)]
    if len({column.shape for column in columns}) != 1:
        raise MeasureError("the two runs give vectors of different lengths")
    returned, injected, into_amplifier, into_return = columns
    if np.any(injected == 0):
        raise MeasureError("the injected voltage is zero at some frequency")
    if np.any(into_amplifier + into_return == 0):
        raise MeasureError("the injected current is zero at some frequency")
    voltage_ratio = -returned / injected

    # Ti is written out, because the current into a gate is close to zero at low frequency.
    denominator = voltage_ratio * into_amplifier + into_return + 2 * into_amplifier
    if np.any(denominator == 0):
        raise MeasureError("the voltage and current ratios give no loop gain at some frequency")
    return (voltage_ratio * into_return - into_amplifier) / denominator


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossover in Hz) at the worst crossing of |T| through 1."""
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
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("|T| never falls to 1 within the sweep")

    # Every crossing counts, because |T| can return to 1 after the first one.
    found = []
    for lower in crossings:
        upper = lower + 1
        share = np.log(magnitude[lower]) / np.log(magnitude[lower] / magnitude[upper])
        log_frequency = np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower]))
        crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
        found.append((180.0 + np.degrees(crossing_phase), float(np.exp(log_frequency))))
    return min(found)

