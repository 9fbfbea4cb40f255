import numpy as np
import pytest

from meas import MeasureError
from meas.calibration import figures, main

PERIOD, PD_FALL, FIRST_EDGE, STEP_AT, STEP_FF = 100e-6, 20e-6, 50e-6, 2.52e-3, 100.0
TIME = np.arange(0, 3.0e-3, 1e-6)


def waveforms(untrimmed_mv, residual_mv, sensitivity_mv, ready_at=1.8e-3):
    # held values that change at each clk_s rising edge
    # trim at its zero code until the first trial at the 4th edge, then searching, then settled
    cycle = np.floor((TIME - FIRST_EDGE) / PERIOD) + 1
    offset = np.where(cycle < 4, untrimmed_mv, np.where(cycle < 16, 0.5 * untrimmed_mv, residual_mv)) * 1e-3
    offset = offset + np.where(TIME > STEP_AT, STEP_FF * sensitivity_mv * 1e-3, 0)
    ready = np.where(TIME > ready_at, 1.8, 0.0)
    return offset, ready


def test_known_offsets():
    offset, ready = waveforms(untrimmed_mv=48.0, residual_mv=2.4, sensitivity_mv=0.96)
    found = figures(TIME, offset, ready, 1.8, PD_FALL, FIRST_EDGE, PERIOD, STEP_AT, STEP_FF)
    assert found["sensitivity_mv_per_ff"] == pytest.approx(0.96, rel=1e-3)
    assert found["residual_ff"] == pytest.approx(2.5, rel=1e-3)
    assert found["untrimmed_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["wakeup_ms"] == pytest.approx(1.88, abs=2e-3)


def test_inverting_chain_keeps_the_sign_of_the_offset():
    offset, ready = waveforms(untrimmed_mv=-48.0, residual_mv=2.4, sensitivity_mv=-0.96)
    found = figures(TIME, offset, ready, 1.8, PD_FALL, FIRST_EDGE, PERIOD, STEP_AT, STEP_FF)
    assert found["untrimmed_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["residual_signed_ff"] == pytest.approx(-2.5, rel=1e-3)
    assert found["residual_ff"] == pytest.approx(2.5, rel=1e-3)


def test_failures():
    offset, ready = waveforms(48.0, 2.4, 0.96, ready_at=2.9e-3)
    with pytest.raises(MeasureError):
        figures(TIME, offset, ready, 1.8, PD_FALL, FIRST_EDGE, PERIOD, STEP_AT, STEP_FF)
    offset, ready = waveforms(48.0, 2.4, 0.96)
    with pytest.raises(MeasureError):
        figures(TIME, offset, np.zeros_like(ready), 1.8, PD_FALL, FIRST_EDGE, PERIOD, STEP_AT, STEP_FF)
    with pytest.raises(MeasureError):
        figures(TIME, offset, ready, 1.8, PD_FALL, FIRST_EDGE, PERIOD, STEP_AT, 0.0)
    with pytest.raises(MeasureError):
        figures(TIME, offset, ready, 1.8, PD_FALL, FIRST_EDGE + PERIOD, PERIOD, STEP_AT, STEP_FF)
    with pytest.raises(MeasureError):
        figures(TIME, offset, ready, 1.8, PD_FALL, FIRST_EDGE, PERIOD, 2.98e-3, STEP_FF)


def test_command(tmp_path, capsys):
    offset, ready = waveforms(48.0, 2.4, 0.96)
    path = tmp_path / "cal.txt"
    np.savetxt(path, np.column_stack([TIME, offset, TIME, ready]))
    main([str(path), "--vdd", "1.8", "--pd-fall", str(PD_FALL), "--first-edge", str(FIRST_EDGE), "--step-at", str(STEP_AT), "--step-ff", str(STEP_FF)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_ff"]) == pytest.approx(2.5, rel=1e-3)
    path.write_text("garbled\n")
    with pytest.raises(MeasureError):
        main([str(path), "--vdd", "1.8", "--pd-fall", str(PD_FALL), "--first-edge", str(FIRST_EDGE), "--step-at", str(STEP_AT), "--step-ff", str(STEP_FF)])
