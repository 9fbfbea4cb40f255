import pytest

from meas import MeasureError
from meas import figures


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.need(tmp_path / "model" / "tt" / "response.txt")


def test_existing_file_is_returned(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("1 2.5\n")
    assert figures.need(path) == path


def test_one_cycle_known(tmp_path):
    # 1 uA held, with a 40 nA pulse from 3 to 5 us after each clk_s rise (edges at 50 us + k 100 us)
    rows = []
    for k in range(10000):
        t = k * 0.1e-6
        phase = (t - 50e-6) % 100e-6
        rows.append(f"{t:.9e} {1e-6 + (3e-6 <= phase <= 5e-6) * 40e-9:.9e}\n")
    path = tmp_path / "step.txt"
    path.write_text("".join(rows))
    moments, departure = figures.one_cycle(path)
    assert moments[0] < 0.2 and moments[-1] > 99.8
    assert departure.max() == pytest.approx(40, rel=1e-6)
    assert moments[departure.argmax()] == pytest.approx(3, abs=0.15)
    with pytest.raises(MeasureError):
        figures.one_cycle(tmp_path / "none.txt")
