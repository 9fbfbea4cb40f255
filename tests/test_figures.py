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
