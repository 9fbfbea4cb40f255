import pytest

from meas import MeasureError
from meas import step_bench


def test_error_against_transistors():
    assert step_bench.error_pct(2.47, 2.40) == pytest.approx(2.9166, rel=1e-3)
    assert step_bench.error_pct(2.33, 2.40) == pytest.approx(2.9166, rel=1e-3)
    assert step_bench.error_pct(-2.4, 2.4) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        step_bench.error_pct(2.4, 0.0)


def write_rows(path, rows):
    path.write_text("".join(f"{t:.9e} {i:.9e}\n" for t, i in rows))


def test_step_gain_less_baseline(tmp_path):
    period = step_bench.PERIOD_S
    times = [step_bench.FIRST_EDGE_S + k * period + 0.99 * period for k in range(160)]
    step, baseline = tmp_path / "step.txt", tmp_path / "baseline.txt"
    # -200 fF at 2.5 nA/fF lowers iout by 500 nA; the baseline drifts up by 10 nA over the window
    write_rows(step, [(t, 1e-6 + (t > step_bench.STEP_AT_S) * -500e-9 + 1e-7 * t) for t in times])
    write_rows(baseline, [(t, 1e-6 + 1e-7 * t) for t in times])
    gain, drift, rest = step_bench.step_gain(step, baseline, -200.0, window=None)
    assert gain == pytest.approx(2.5, rel=1e-6)
    # 1e-7 A/s from the cycle before the step to 100 cycles after it (101 cycles of 100 us) is
    # 1.01 pA, -0.00505 nA per fF of a -200 fF step
    assert drift == pytest.approx(-0.00505, rel=1e-6)
    # rest is read at the end of s2 of the last whole cycle before the step's cycle: 3.949 ms
    assert rest == pytest.approx(1e-6 + 1e-7 * 3.949e-3, rel=1e-9)
    # one point a cycle is too few for the transistors' mean over the end of s2
    with pytest.raises(MeasureError):
        step_bench.step_gain(step, baseline, -200.0)


def test_step_gain_missing_file(tmp_path):
    write_rows(tmp_path / "step.txt", [(0.0, 1e-6), (1.0, 1e-6)])
    with pytest.raises(MeasureError):
        step_bench.step_gain(tmp_path / "step.txt", tmp_path / "none.txt", -200.0)


def test_step_gain_sign_follows_the_step(tmp_path):
    period = step_bench.PERIOD_S
    times = [step_bench.FIRST_EDGE_S + k * period + 0.99 * period for k in range(160)]
    step, baseline = tmp_path / "step.txt", tmp_path / "baseline.txt"
    # +400 fF at 2.5 nA/fF raises iout by 1 uA, with a flat baseline
    write_rows(step, [(t, 1e-6 + (t > step_bench.STEP_AT_S) * 1e-6) for t in times])
    write_rows(baseline, [(t, 1e-6) for t in times])
    assert step_bench.step_gain(step, baseline, 400.0, window=None)[0] == pytest.approx(2.5, rel=1e-6)
    assert step_bench.step_gain(step, baseline, -400.0, window=None)[0] == pytest.approx(-2.5, rel=1e-6)
    # the step and the baseline swapped give the opposite sign
    assert step_bench.step_gain(baseline, step, 400.0, window=None)[0] == pytest.approx(-2.5, rel=1e-6)


def test_main_fails_without_its_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        step_bench.main(["--deck", str(tmp_path / "none.sp"), "--folder", str(tmp_path)])
    with pytest.raises(MeasureError):
        step_bench.main([])


def test_rest_cycle_mean_and_ripple(tmp_path):
    # 1 uA held, with 30 nA more over the first 10 us of every cycle
    period = step_bench.PERIOD_S
    rows = []
    for k in range(int(step_bench.STOP_S / 1e-6)):
        t = k * 1e-6
        phase = (t - step_bench.FIRST_EDGE_S) % period
        rows.append((t, 1e-6 + (2e-6 < phase < 12e-6) * 30e-9))
    path = tmp_path / "step.txt"
    write_rows(path, rows)
    assert step_bench.rest_cycle_mean(path) == pytest.approx(1e-6 + 30e-9 * 0.1, rel=1e-4)
    assert step_bench.rest_ripple(path) == pytest.approx(30e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        step_bench.rest_ripple(tmp_path / "none.txt")
