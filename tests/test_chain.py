import numpy as np
import pytest

from meas import MeasureError
from meas.chain import average, incremental_gain, main

PERIOD, FIRST_EDGE = 100e-6, 50e-6
TIME = np.arange(0, 15e-3, 0.5e-6)


def staircase(rest, gain_na_per_ff, step_at, step_ff, droop_per_cycle=0.0):
    # iout changes at each fall of clk_s (the hold's update)
    falls = np.floor((TIME - FIRST_EDGE - PERIOD / 2) / PERIOD)
    step_cycle = np.floor((step_at - FIRST_EDGE - PERIOD / 2) / PERIOD) + 1
    since = falls - step_cycle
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
