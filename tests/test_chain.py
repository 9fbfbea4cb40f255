import numpy as np
import pytest

from meas import MeasureError
from meas.chain import average, cycle_mean, incremental_gain, main, ripple, wake_glitch

PERIOD, FIRST_EDGE = 100e-6, 50e-6
TIME = np.arange(0, 15e-3, 0.5e-6)


def staircase(rest, gain_na_per_ff, step_at, step_ff, droop_per_cycle=0.0):
    # the hold updates at each fall of clk_s, and iout takes it 5 us after the next rise
    refreshes = np.floor((TIME - FIRST_EDGE - 5e-6) / PERIOD)
    step_cycle = np.floor((step_at - FIRST_EDGE - PERIOD / 2) / PERIOD) + 2
    since = refreshes - step_cycle
    response = np.where(since >= 0, gain_na_per_ff * 1e-9 * step_ff * (1 - droop_per_cycle) ** since, 0)
    return rest + response


def test_known_gain_both_signs():
    for step_ff in (200.0, -300.0):
        iout = staircase(1e-6, 2.4, 3.02e-3, step_ff)
        gain, before = incremental_gain(TIME, iout, FIRST_EDGE, PERIOD, 3.02e-3, step_ff)
        assert gain == pytest.approx(2.4, rel=1e-6)
        assert before == pytest.approx(1e-6)


def test_droop_is_read_at_cycle_100():
    iout = staircase(1e-6, 2.5, 3.02e-3, 200.0, droop_per_cycle=0.00022)
    gain, _ = incremental_gain(TIME, iout, FIRST_EDGE, PERIOD, 3.02e-3, 200.0)
    assert gain == pytest.approx(2.5 * (1 - 0.00022) ** 99, rel=1e-3)


def test_average_known():
    square = np.where((TIME % 100e-6) < 50e-6, 3e-6, 1e-6)
    assert average(TIME, square, 1e-3, 2e-3) == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        average(TIME, square, 1e-3, 20e-3)


def test_command_and_bad_input(tmp_path, capsys):
    iout = staircase(1e-6, 2.4, 3.02e-3, 200.0)
    supply = np.full_like(TIME, 12e-6)
    ready = np.where(TIME > 1.8e-3, 1.8, 0)
    path = tmp_path / "chain.txt"
    np.savetxt(path, np.column_stack([TIME, iout, TIME, supply, TIME, ready]))
    main([str(path), "--vdd", "1.8", "--first-edge", str(FIRST_EDGE), "--step", "3.02e-3:200",
          "--supply-window", "2e-3:3e-3", "--ready-after", "0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_na_per_ff"]) == pytest.approx(2.4, rel=1e-3)
    assert float(printed["supply_ua"]) == pytest.approx(12, rel=1e-3)
    assert float(printed["iout_at_ready_ua"]) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasureError):
        main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--first-edge", "0"])
    with pytest.raises(MeasureError):
        main([str(path), "--vdd", "1.8", "--first-edge", str(FIRST_EDGE), "--step", "3.02e-3:0"])


def test_wake_glitch_known_and_both_signs():
    ready_at = 1.75e-3 + 1e-6  # just after a clk_s rising edge
    for bump in (40e-9, -40e-9):
        # a bump of the hold's output for three cycles, 1 ms after ready
        iout = 1e-6 + np.where((TIME > 2.8e-3) & (TIME < 3.1e-3), bump, 0)
        assert wake_glitch(TIME, iout, FIRST_EDGE, PERIOD, ready_at, 4e-3) == pytest.approx(40e-9, rel=1e-6)
    # the larger of two departures, in either order
    early = 1e-6 + np.where((TIME > 2.0e-3) & (TIME < 2.2e-3), 30e-9, 0) + np.where((TIME > 3.0e-3) & (TIME < 3.2e-3), -10e-9, 0)
    late = 1e-6 + np.where((TIME > 2.0e-3) & (TIME < 2.2e-3), 10e-9, 0) + np.where((TIME > 3.0e-3) & (TIME < 3.2e-3), -30e-9, 0)
    assert wake_glitch(TIME, early, FIRST_EDGE, PERIOD, ready_at, 4e-3) == pytest.approx(30e-9, rel=1e-6)
    assert wake_glitch(TIME, late, FIRST_EDGE, PERIOD, ready_at, 4e-3) == pytest.approx(30e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        wake_glitch(TIME, early, FIRST_EDGE, PERIOD, ready_at, ready_at + 1e-4)


def test_baseline_drift_is_taken_off(tmp_path, capsys):
    drift = -11.8e-9 * (TIME > 3.0e-3) * (TIME - 3.0e-3) / 10e-3
    for step_ff in (-200.0, 400.0):
        path, base = tmp_path / "step.txt", tmp_path / "base.txt"
        np.savetxt(path, np.column_stack([TIME, staircase(1e-6, 2.4, 3.02e-3, step_ff) + drift]))
        np.savetxt(base, np.column_stack([TIME, 1e-6 + drift]))
        main([str(path), "--vectors", "iout", "--vdd", "1.8", "--first-edge", str(FIRST_EDGE), "--step", f"3.02e-3:{step_ff}",
              "--baseline", str(base)])
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["gain_na_per_ff"]) == pytest.approx(2.4, rel=1e-3)
        assert float(printed["drift_na_per_ff"]) != pytest.approx(0, abs=1e-3)
    with pytest.raises(MeasureError):
        main([str(path), "--vectors", "iout", "--vdd", "1.8", "--first-edge", str(FIRST_EDGE), "--step", "3.02e-3:400",
              "--baseline", str(tmp_path / "missing.txt")])


def test_ripple_known_and_both_signs():
    # a 12 nA spike in one cycle and a 20 nA dip in another, in either order
    phase = (TIME - FIRST_EDGE) % PERIOD
    for first, second in ((12e-9, -20e-9), (-20e-9, 12e-9)):
        iout = 1e-6 + np.where((TIME > 14.35e-3) & (TIME < 14.351e-3), first, 0)
        iout = iout + np.where((TIME > 14.65e-3) & (TIME < 14.6515e-3), second, 0)
        assert ripple(TIME, iout, FIRST_EDGE, PERIOD, 10) == pytest.approx(20e-9, rel=1e-6)
    # a rise of 10 nA over each cycle: held at 8.9 nA above the cycle's start
    sawtooth = 1e-6 + 10e-9 * phase / PERIOD
    assert ripple(TIME, sawtooth, FIRST_EDGE, PERIOD, 10) == pytest.approx(8.9e-9, rel=1e-2)
    # a dip before the last ten cycles is not counted
    early = 1e-6 + np.where((TIME > 12.0e-3) & (TIME < 12.01e-3), -50e-9, 0)
    assert ripple(TIME, early, FIRST_EDGE, PERIOD, 10) == pytest.approx(0, abs=1e-15)
    with pytest.raises(MeasureError):
        ripple(TIME[:400], sawtooth[:400], FIRST_EDGE, PERIOD, 10)


def test_cycle_mean_known():
    # 3 uA over the first 20 us of each cycle, 1 uA after
    phase = (TIME - FIRST_EDGE) % PERIOD
    iout = np.where(phase < 20e-6, 3e-6, 1e-6)
    assert cycle_mean(TIME, iout, FIRST_EDGE, PERIOD, 3.949e-3) == pytest.approx(1.4e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        cycle_mean(TIME, iout, FIRST_EDGE, PERIOD, 14.99e-3)
