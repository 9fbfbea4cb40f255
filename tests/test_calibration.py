import numpy as np
import pytest

from meas import MeasureError
from meas.calibration import figures, main, settled_from

PERIOD, PD_FALL, FIRST_EDGE, STEP_AT, STEP_FF = 100e-6, 20e-6, 50e-6, 2.52e-3, 100.0
TIME = np.arange(0, 3.0e-3, 1e-6)


def waveforms(untrimmed_mv, residual_mv, sensitivity_mv, ready_at=1.8e-3, settles_at=1.75e-3, bias_at=0.3e-3):
    # held values that change at each clk_s rising edge
    # trim at its zero code until the first trial at the 4th edge, then searching, then settled
    cycle = np.floor((TIME - FIRST_EDGE) / PERIOD) + 1
    searching = np.where(cycle < 4, untrimmed_mv, 0.5 * untrimmed_mv)
    offset = np.where(TIME < settles_at, searching, residual_mv) * 1e-3
    offset = offset + np.where(TIME > STEP_AT, STEP_FF * sensitivity_mv * 1e-3, 0)
    ca = offset / 4
    bias = np.where(TIME < bias_at, 0.5e-6, 1e-6)
    ready = np.where(TIME > ready_at, 1.8, 0.0)
    return offset, ca, bias, ready


def run(offset, ca, bias, ready, **changes):
    settings = dict(vdd=1.8, pd_fall=PD_FALL, first_edge=FIRST_EDGE, period=PERIOD, step_at=STEP_AT, step_ff=STEP_FF)
    settings.update(changes)
    return figures(TIME, offset, ca, bias, ready, **settings)


def test_known_offsets():
    found = run(*waveforms(untrimmed_mv=48.0, residual_mv=2.4, sensitivity_mv=0.96))
    assert found["sensitivity_mv_per_ff"] == pytest.approx(0.96, rel=1e-3)
    assert found["ca_mv_per_ff"] == pytest.approx(0.24, rel=1e-3)
    assert found["residual_ff"] == pytest.approx(2.5, rel=1e-3)
    assert found["untrimmed_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["ready_ms"] == pytest.approx(1.78, abs=2e-3)


def test_wakeup_is_the_latest_node():
    # gain stage settles in the cycle that starts at 1.75 ms, read at its end of s2
    found = run(*waveforms(48.0, 2.4, 0.96))
    assert found["gs_settled_ms"] == pytest.approx(1.849 - 0.02, abs=1e-6)
    assert found["wakeup_ms"] == pytest.approx(1.849 - 0.02, abs=1e-6)
    assert found["bias_settled_ms"] == pytest.approx(0.28, abs=2e-3)
    # a late bias current wins over the gain stage
    found = run(*waveforms(48.0, 2.4, 0.96, bias_at=2.0e-3))
    assert found["wakeup_ms"] == pytest.approx(1.98, abs=2e-3)


def test_inverting_chain_keeps_the_sign_of_the_offset():
    found = run(*waveforms(untrimmed_mv=-48.0, residual_mv=2.4, sensitivity_mv=-0.96))
    assert found["untrimmed_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["residual_signed_ff"] == pytest.approx(-2.5, rel=1e-3)
    assert found["residual_ff"] == pytest.approx(2.5, rel=1e-3)


def test_settled_from_picks_the_last_excursion():
    moments = np.arange(6.0)
    assert settled_from(moments, [5, 0, 0, 3, 0, 0], 0, 1) == 4
    assert settled_from(moments, [3, 0, 0, 5, 0, 0], 0, 1) == 4
    assert settled_from(moments, [0, 0, 0, 0, 0, 0], 0, 1) == 0
    with pytest.raises(MeasureError):
        settled_from(moments, [0, 0, 0, 0, 0, 5], 0, 1)


def test_failures():
    with pytest.raises(MeasureError):
        run(*waveforms(48.0, 2.4, 0.96, ready_at=2.9e-3))
    offset, ca, bias, ready = waveforms(48.0, 2.4, 0.96)
    with pytest.raises(MeasureError):
        run(offset, ca, bias, np.zeros_like(ready))
    with pytest.raises(MeasureError):
        run(offset, ca, bias, ready, step_ff=0.0)
    with pytest.raises(MeasureError):
        run(offset, ca, bias, ready, first_edge=FIRST_EDGE + PERIOD)
    with pytest.raises(MeasureError):
        run(offset, ca, bias, ready, step_at=2.98e-3)
    with pytest.raises(MeasureError):
        run(offset, np.zeros_like(ca), bias, ready)
    with pytest.raises(MeasureError):
        run(offset, ca, np.zeros_like(bias), ready)


def test_command(tmp_path, capsys):
    offset, ca, bias, ready = waveforms(48.0, 2.4, 0.96)
    path = tmp_path / "cal.txt"
    np.savetxt(path, np.column_stack([TIME, offset, TIME, ca, TIME, bias, TIME, ready]))
    arguments = [str(path), "--vdd", "1.8", "--pd-fall", str(PD_FALL), "--first-edge", str(FIRST_EDGE), "--step-at", str(STEP_AT),
                 "--step-ff", str(STEP_FF)]
    main(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_ff"]) == pytest.approx(2.5, rel=1e-3)
    path.write_text("garbled\n")
    with pytest.raises(MeasureError):
        main(arguments)
