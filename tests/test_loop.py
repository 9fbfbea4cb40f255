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


def exact_margin(gain=two_pole):
    # |T| = 1 solved on a fine grid, then the phase there
    grid = np.logspace(3, 8, 400001)
    crossing = grid[np.argmin(np.abs(np.abs(gain(grid)) - 1))]
    return 180 + np.degrees(np.angle(gain(crossing))), crossing


def ideal_input(gain):
    """The currents of a current run into an amplifier input that draws none."""
    return np.zeros_like(gain), np.ones_like(gain)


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
    margin, _ = phase_margin(frequency, loop_gain(-gain, np.ones_like(gain), *ideal_input(gain)))
    assert abs(margin - exact_margin()[0]) < 0.5
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(frequency, loop_gain(gain, np.ones_like(gain), *ideal_input(gain)))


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
    with pytest.raises(MeasureError):
        loop_gain([1, 2], [1, 1], [0, 0, 0], [1, 1])
    with pytest.raises(MeasureError):
        loop_gain([1, 2], [1, 0], [0, 0], [1, 1])


# |T| falls through 1, comes back above it and falls again. Each crossing sits in a stretch
# of constant phase, so its margin is known exactly.
def three_crossings(first, last):
    log_frequency = np.arange(0, 9.001, 0.05)
    log_magnitude = np.interp(log_frequency, [0, 3, 4, 5, 7, 9], [2, -0.3, -0.3, 0.3, -2, -4])
    phase = np.select([log_frequency < 1, log_frequency < 3, log_frequency < 5], [-10, first - 180, -120], last - 180)
    return 10 ** log_frequency, 10 ** log_magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last, where", [(80, 40, 10 ** (5 + 0.3 / 1.15)), (40, 80, 10 ** (2 * 3 / 2.3))])
def test_worst_of_several_crossings(first, last, where):
    margin, crossover = phase_margin(*three_crossings(first, last))
    assert margin == pytest.approx(40, abs=1e-6)
    assert crossover == pytest.approx(where, rel=1e-3)


# The same loop as a circuit, closed once through an inverting input and once through a
# non-inverting input behind an inverting second stage, and broken where the feedback returns.
# rin and rret set the impedances on the amplifier side and the return side of the break.
DECK = """two-pole loop
vbrk brk ret dc 0 ac 1
ibrk 0 ret dc 0 ac 0
rin brk 0 {rin}
{first}
r1 n1 0 1e6
c1 n1 0 {c1}
{second}
r2 out 0 1
c2 out 0 {c2}
rret out ret {rret}
.control
ac dec 40 1 1e9
wrdata {voltages} v(ret) v(brk)
alter @vbrk[acmag]=0
alter @ibrk[acmag]=1
ac dec 40 1 1e9
wrdata {currents} i(vbrk)
.endc
.end
"""
STAGES = {
    "inverting input": ("g1 n1 0 brk 0 {gm}", "g2 0 out n1 0 1"),
    "non-inverting input": ("g1 0 n1 brk 0 {gm}", "g2 out 0 n1 0 1"),
}


def simulate(tmp_path, polarity, gm, rin, rret):
    first, second = STAGES[polarity]
    voltages, currents = tmp_path / "voltages.txt", tmp_path / "currents.txt"
    deck = tmp_path / "loop.sp"
    deck.write_text(DECK.format(first=first.format(gm=gm), second=second, rin=rin, rret=rret,
                                voltages=voltages, currents=currents,
                                c1=1 / (2 * np.pi * 1e6 * P1), c2=1 / (2 * np.pi * 1 * P2)))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    voltage_run = read_wrdata(voltages, ["return", "inject"], complex_values=True)
    current_run = read_wrdata(currents, ["through"], complex_values=True)
    # vbrk carries the current from the amplifier side to the return side
    gain = loop_gain(voltage_run["return"], voltage_run["inject"], -current_run["through"], 1 + current_run["through"])
    return voltage_run, gain


@pytest.mark.parametrize("polarity", STAGES)
def test_circuit_in_both_polarities(tmp_path, polarity):
    voltage_run, gain = simulate(tmp_path, polarity, gm=1e-3, rin=1e15, rret=1e-3)
    margin, crossover = phase_margin(voltage_run["x"], gain)
    expected, where = exact_margin()
    assert abs(margin - expected) < 0.5
    assert abs(crossover / where - 1) < 0.02


def test_low_input_impedance(tmp_path):
    # 1 kOhm into the amplifier and 1 kOhm looking back: the divider halves the loop, and the
    # first stage has twice the gain, so the loop is the two-pole one again (loaded by 2 kOhm on 1 Ohm).
    def loaded(frequency):
        s = 2j * np.pi * frequency
        first = 2e-3 / (1e-6 + s / (2 * np.pi * 1e6 * P1))
        second = 1 / (1 + 1 / 2000 + s / (2 * np.pi * P2))
        return first * second / 2

    expected, where = exact_margin(loaded)
    voltage_run, gain = simulate(tmp_path, "inverting input", gm=2e-3, rin=1e3, rret=1e3)
    margin, crossover = phase_margin(voltage_run["x"], gain)
    assert abs(margin - expected) < 0.5
    assert abs(crossover / where - 1) < 0.02

    # the voltage run alone reads about 2 T + 1, far from the true margin
    voltage_only, _ = phase_margin(voltage_run["x"], -voltage_run["return"] / voltage_run["inject"])
    assert abs(voltage_only - expected) > 10

