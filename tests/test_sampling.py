import numpy as np
import pytest

from meas import MeasureError
from meas.sampling import at, held


def ringing(mean, amplitude, step=3e-6, stop=200e-6):
    # a held level that alternates about its mean from one solver step to the next
    time = np.arange(0, stop + step / 2, step)
    return time, mean + amplitude * (-1.0) ** np.arange(time.size)


def test_held_cancels_step_to_step_ringing():
    time, value = ringing(1.047e-6, 9e-9)
    assert held(time, value, 149e-6, 20e-6) == pytest.approx(1.047e-6, abs=1.5e-9)
    # a reading at one instant can land 9 nA away
    assert abs(at(time, value, 150e-6) - 1.047e-6) > 5e-9


def test_held_known_ramp_and_sign():
    time = np.linspace(0, 1e-3, 101)
    rising = 2.0 * time
    assert held(time, rising, 0.5e-3, 0.2e-3) == pytest.approx(2.0 * 0.4e-3, rel=1e-9)
    assert held(time, -rising, 0.5e-3, 0.2e-3) == pytest.approx(-2.0 * 0.4e-3, rel=1e-9)


def test_held_outside_or_empty_window_fails():
    time, value = ringing(1e-6, 1e-9)
    with pytest.raises(MeasureError):
        held(time, value, 10e-6, 20e-6)
    with pytest.raises(MeasureError):
        held(time, value, 300e-6, 20e-6)
    with pytest.raises(MeasureError):
        held(time, value, 100e-6, 0.0)
