import numpy as np
import pytest

from meas import MeasureError
from meas.calibration import figures, main, settled_from

PERIOD, PD_FALL, FIRST_EDGE, STEP_AT, STEP_FF = 100e-6, 20e-6, 50e-6, 2.52e-3, 100.0
MICROSECONDS = np.arange(3000)
TIME = MICROSECONDS * 1e-6
INTO_CYCLE = (MICROSECONDS - 50) % 100  # us after the last clk_s rising edge


def waveforms(untrimmed_mv, residual_mv, sensitivity_mv, ready_at=1.8e-3, settles_at=1.75e-3, bias_at=0.3e-3,
              ringing_mv=0.0, ca_until=0.0):
    # per-cycle level: trim at its zero code until the first trial at the 4th edge, then searching, then settled
    cycle = (MICROSECONDS - 50) // 100 + 1
    searching = np.where(cycle < 4, untrimmed_mv, 0.5 * untrimmed_mv)
    level = np.where(TIME < settles_at, searching, residual_mv) * 1e-3
    level = level + np.where(TIME > STEP_AT, STEP_FF * sensitivity_mv * 1e-3, 0)

    # ca takes the level at s1 and is reset through s2
    in_s1 = INTO_CYCLE < 50
    ca = np.where(in_s1, level / 4 + np.where(TIME < ca_until, 20e-3, 0), 0.0)

    # the gain stage updates in s2 and holds through the next s1
    offset = np.interp(TIME - PERIOD / 2, TIME, level)

    # a 100 mV kick for the first 4 us of every phase, then ringing that has
    # its positive peak at every odd microsecond, where the readings end
    kick = np.where(INTO_CYCLE % 50 < 4, 0.1, 0.0)
    ringing = ringing_mv * 1e-3 * np.where(MICROSECONDS % 2 == 1, 1.0, -1.0)
    offset = offset + kick + ringing
    ca = ca + kick + ringing / 4

    # bias with a 4 % spike at 98 and 99 us into each cycle
    spike = np.where((INTO_CYCLE == 98) | (INTO_CYCLE == 99), 0.04, 0.0)
    bias = np.where(TIME < bias_at, 0.5e-6, 1e-6) * (1 + spike)
    ready = np.where(TIME > ready_at, 1.8, 0.0)
    return offset, ca, bias, ready


def run(offset, ca, bias, ready, time=TIME, **changes):
    settings = dict(vdd=1.8, pd_fall=PD_FALL, first_edge=FIRST_EDGE, period=PERIOD, step_at=STEP_AT, step_ff=STEP_FF)
    settings.update(changes)
    return figures(time, offset, ca, bias, ready, **settings)


def test_known_offsets():
    found = run(*waveforms(untrimmed_mv=48.0, residual_mv=2.4, sensitivity_mv=0.96))
    assert found["sensitivity_mv_per_ff"] == pytest.approx(0.96, rel=1e-3)
    assert found["ca_mv_per_ff"] == pytest.approx(0.24, rel=1e-3)
    assert found["residual_ff"] == pytest.approx(2.5, rel=1e-3)
    assert found["untrimmed_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["ready_ms"] == pytest.approx(1.78, abs=2e-3)


def test_ringing_averages_out():
    # read at one instant, the ringing would add 2.4 mV: a residual of 5 fF and an untrimmed one of 52.5 fF
    found = run(*waveforms(untrimmed_mv=48.0, residual_mv=2.4, sensitivity_mv=0.96, ringing_mv=2.4))
    assert found["residual_ff"] == pytest.approx(2.5, rel=1e-3)
    assert found["untrimmed_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["sensitivity_mv_per_ff"] == pytest.approx(0.96, rel=1e-3)
    assert found["ca_mv_per_ff"] == pytest.approx(0.24, rel=1e-3)
    assert found["gs_settled_ms"] == pytest.approx(1.849 - 0.02, abs=1e-6)


def test_wakeup_is_the_latest_node():
    # the gain stage takes the settled level in the s2 from 1.80 ms and is read at 1.849 ms
    found = run(*waveforms(48.0, 2.4, 0.96))
    assert found["gs_settled_ms"] == pytest.approx(1.849 - 0.02, abs=1e-6)
    assert found["ca_settled_ms"] == pytest.approx(1.799 - 0.02, abs=1e-6)
    assert found["wakeup_ms"] == pytest.approx(1.849 - 0.02, abs=1e-6)

    # the bias spikes by 4 % at every end of s2, but its cycle means settle in the cycle that ends at 0.45 ms
    assert found["bias_settled_ms"] == pytest.approx(0.45 - 0.02, abs=1e-6)

    # a late bias current wins over the gain stage
    found = run(*waveforms(48.0, 2.4, 0.96, bias_at=2.0e-3))
    assert found["bias_settled_ms"] == pytest.approx(2.15 - 0.02, abs=1e-6)
    assert found["wakeup_ms"] == pytest.approx(2.15 - 0.02, abs=1e-6)

    # and so does a late charge amplifier
    found = run(*waveforms(48.0, 2.4, 0.96, ca_until=2.2e-3))
    assert found["ca_settled_ms"] == pytest.approx(2.299 - 0.02, abs=1e-6)
    assert found["wakeup_ms"] == pytest.approx(2.299 - 0.02, abs=1e-6)


def test_inverting_chain_keeps_the_sign_of_the_offset():
    found = run(*waveforms(untrimmed_mv=-48.0, residual_mv=2.4, sensitivity_mv=-0.96, ringing_mv=2.4))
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


def test_window_must_fit_a_phase_and_hold_points():
    offset, ca, bias, ready = waveforms(48.0, 2.4, 0.96)
    with pytest.raises(MeasureError):
        run(offset, ca, bias, ready, window=50e-6)
    with pytest.raises(MeasureError):
        run(offset, ca, bias, ready, window=0.0)
    # one point in 25 us
    sparse = slice(None, None, 25)
    with pytest.raises(MeasureError):
        run(offset[sparse], ca[sparse], bias[sparse], ready[sparse], time=TIME[sparse])


def test_command(tmp_path, capsys):
    offset, ca, bias, ready = waveforms(48.0, 2.4, 0.96, ringing_mv=2.4)
    path = tmp_path / "cal.txt"
    np.savetxt(path, np.column_stack([TIME, offset, TIME, ca, TIME, bias, TIME, ready]))
    arguments = [str(path), "--vdd", "1.8", "--pd-fall", str(PD_FALL), "--first-edge", str(FIRST_EDGE), "--step-at", str(STEP_AT),
                 "--step-ff", str(STEP_FF)]
    main(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["residual_ff", "residual_signed_ff", "untrimmed_ff", "wakeup_ms", "ready_ms", "bias_settled_ms",
                             "ca_settled_ms", "gs_settled_ms", "sensitivity_mv_per_ff", "ca_mv_per_ff"]
    assert float(printed["residual_ff"]) == pytest.approx(2.5, rel=1e-3)
    assert float(printed["bias_settled_ms"]) == pytest.approx(0.43, abs=1e-6)
    path.write_text("garbled\n")
    with pytest.raises(MeasureError):
        main(arguments)
    path.unlink()
    with pytest.raises(MeasureError):
        main(arguments)
