import numpy as np
import pytest

from meas import MeasureError
from meas.settle import main, settling_time

TIME = np.linspace(0, 10e-3, 10001)


def exponential(tau, start=1e-3, final=2.0):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_exponential_known_answer():
    # 2 % of a first-order step is reached after tau * ln(50)
    found = settling_time(TIME, exponential(0.5e-3), 1e-3, 9e-3, 0.02)
    assert found == pytest.approx(0.5e-3 * np.log(50), abs=2e-6)
    slower = settling_time(TIME, exponential(1e-3), 1e-3, 9e-3, 0.02)
    assert slower == pytest.approx(2 * found, rel=0.01)


def test_falling_and_negative():
    found = settling_time(TIME, -exponential(0.5e-3), 1e-3, 9e-3, 0.02)
    assert found == pytest.approx(0.5e-3 * np.log(50), abs=2e-6)


def test_ringing_counts_the_last_exit():
    wave = exponential(0.1e-3) * (1 + 0.05 * np.where(TIME > 4e-3, 0, np.sin(2 * np.pi * 2e3 * TIME)))
    assert settling_time(TIME, wave, 1e-3, 9e-3, 0.02) > 2.9e-3


def test_bad_windows():
    with pytest.raises(MeasureError):
        settling_time(TIME, exponential(0.5e-3), 1e-3, 20e-3, 0.02)
    with pytest.raises(MeasureError):
        settling_time(TIME, np.zeros_like(TIME), 1e-3, 9e-3, 0.02)
    with pytest.raises(MeasureError):
        settling_time(TIME, TIME, 1e-3, 10e-3, 0.02)


def test_command(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([TIME, exponential(0.5e-3), TIME, exponential(1e-3)]))
    main([str(path), "--vectors", "a,b", "--vector", "b", "--start", "1e-3", "--final-at", "9e-3", "--name", "start_ms"])
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(1e3 * 1e-3 * np.log(50), rel=0.01)
    with pytest.raises(MeasureError):
        main([str(path), "--vectors", "a,b", "--vector", "c", "--start", "1e-3", "--final-at", "9e-3", "--name", "x"])
    with pytest.raises(MeasureError):
        main([str(tmp_path / "none.txt"), "--vectors", "a", "--vector", "a", "--start", "0", "--final-at", "1e-3", "--name", "x"])
