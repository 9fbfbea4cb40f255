import subprocess

import numpy as np
import pytest

from meas import MeasureError
from meas.loop import loop_gain, phase_margin
from meas.spicedata import read_wrdata

A0, P1, P2 = 1000.0, 1e3, 1e6  # two-pole loop, poles in Hz


def two_pole(frequency):
    s = 1j * frequency
    return A0 / ((1 + s / P1) * (1 + s / P2))


def exact_margin():
    # |T| = 1 solved on a fine grid, then the phase there
    grid = np.logspace(4, 8, 400001)
    crossing = grid[np.argmin(np.abs(np.abs(two_pole(grid)) - 1))]
    return 180 + np.degrees(np.angle(two_pole(crossing))), crossing


def test_two_pole_known_answer():
    frequency = np.logspace(0, 9, 181)
    margin, crossover = phase_margin(frequency, two_pole(frequency))
    expected, where = exact_margin()
    assert abs(margin - expected) < 0.5
    assert abs(crossover / where - 1) < 0.02
    # about 52 degrees: a loop with twice the gain must read clearly lower
    twice, _ = phase_margin(frequency, 2 * two_pole(frequency))
    assert twice < margin - 10


def test_sign_of_the_break():
    frequency = np.logspace(0, 9, 181)
    gain = two_pole(frequency)
    margin, _ = phase_margin(frequency, loop_gain(-gain, np.ones_like(gain)))
    assert abs(margin - exact_margin()[0]) < 0.5
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(frequency, loop_gain(gain, np.ones_like(gain)))


def test_break_outside_any_loop():
    frequency = np.logspace(0, 9, 50)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(50, 0.01 + 0j))
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(50, 100 + 0j))


def test_unequal_lengths_and_order():
    with pytest.raises(MeasureError):
        phase_margin([1, 2, 3], [10, 1, 0.1, 0.01])
    with pytest.raises(MeasureError):
        phase_margin([3, 2, 1], [10, 1, 0.1])


# The same loop as a circuit, closed once through an inverting input and once through a
# non-inverting input behind an inverting second stage, and broken where the feedback returns.
DECK = """two-pole loop
vbrk brk ret dc 0 ac 1
{first}
r1 n1 0 1e6
c1 n1 0 {c1}
{second}
r2 out 0 1
c2 out 0 {c2}
rret out ret 1m
.control
ac dec 40 1 1e9
wrdata {data} v(ret) v(brk)
.endc
.end
"""
STAGES = {
    "inverting input": ("g1 n1 0 brk 0 1e-3", "g2 0 out n1 0 1"),
    "non-inverting input": ("g1 0 n1 brk 0 1e-3", "g2 out 0 n1 0 1"),
}


@pytest.mark.parametrize("polarity", STAGES)
def test_circuit_in_both_polarities(tmp_path, polarity):
    first, second = STAGES[polarity]
    data = tmp_path / "loop.txt"
    deck = tmp_path / "loop.sp"
    deck.write_text(DECK.format(first=first, second=second, data=data,
                                c1=1 / (2 * np.pi * 1e6 * P1), c2=1 / (2 * np.pi * 1 * P2)))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    columns = read_wrdata(data, ["return", "inject"], complex_values=True)
    margin, crossover = phase_margin(columns["x"], loop_gain(columns["return"], columns["inject"]))
    expected, where = exact_margin()
    assert abs(margin - expected) < 0.5
    assert abs(crossover / where - 1) < 0.02
