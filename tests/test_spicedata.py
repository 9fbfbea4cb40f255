import numpy as np
import pytest

from meas import MeasureError
from meas.spicedata import read_wrdata


def test_real_and_complex(tmp_path):
    real = tmp_path / "tran.txt"
    real.write_text(" 0 1 0 5\n 1e-6 2 1e-6 6\n 2e-6 3 2e-6 7\n")
    found = read_wrdata(real, ["a", "b"])
    assert np.allclose(found["x"], [0, 1e-6, 2e-6])
    assert np.allclose(found["b"], [5, 6, 7])
    ac = tmp_path / "ac.txt"
    ac.write_text(" 1 0.5 -0.5\n 10 0.25 -0.75\n")
    found = read_wrdata(ac, ["v"], complex_values=True)
    assert found["v"][1] == pytest.approx(0.25 - 0.75j)


@pytest.mark.parametrize("text", ["", " 0 1\n", " 0 1 0\n 1 2 1\n", " 0 x\n 1 2\n", " 0 nan\n 1 2\n", " 0 1 0 2\n 1 1 2 2\n"])
def test_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a"] if text.count(" ") < 4 or "x" in text or "nan" in text else ["a", "b"])


def test_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
