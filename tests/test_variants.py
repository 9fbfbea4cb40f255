import numpy as np
import pytest

from meas import MeasureError
from meas.variants import main

DECK = """divider with a parameter
.include parts/load.inc
vin in 0 {vin}
r1 in out {rtop}
.control
op
wrdata out.txt v(out)
.endc
.end
"""


def setup(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "load.inc").write_text("r2 out 0 1k\n")
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / "header.spice").write_text(".param vin=1\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return ["--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
            "--folder", str(tmp_path / "runs"), "--root", str(tmp_path)]


def read(path):
    return np.loadtxt(path).reshape(-1)[1]


def test_each_variant_gets_its_own_parameters(tmp_path):
    common = setup(tmp_path)
    main([str(tmp_path / "deck.sp"), "rtop=1k", "rtop=3k,vin=2", *common])
    assert read(tmp_path / "runs" / "v1" / "out.txt") == pytest.approx(0.5)
    assert read(tmp_path / "runs" / "v2" / "out.txt") == pytest.approx(0.5)
    main([str(tmp_path / "deck.sp"), "rtop=3k", "rtop=1k", *common])
    assert read(tmp_path / "runs" / "v1" / "out.txt") == pytest.approx(0.25)
    assert read(tmp_path / "runs" / "v2" / "out.txt") == pytest.approx(0.5)


def test_failures(tmp_path):
    common = setup(tmp_path)
    with pytest.raises(MeasureError):
        main([str(tmp_path / "deck.sp"), "rtop", *common])
    (tmp_path / "deck.sp").write_text(DECK.replace("r1 in out {rtop}", "r1 in out {rtop} {nothing}"))
    with pytest.raises(MeasureError):
        main([str(tmp_path / "deck.sp"), "rtop=1k", *common])
    (tmp_path / "deck.sp").write_text(DECK.replace("parts/load.inc", "parts/absent.inc"))
    with pytest.raises(MeasureError):
        main([str(tmp_path / "deck.sp"), "rtop=1k", *common])
    with pytest.raises(MeasureError):
        main([str(tmp_path / "deck.sp"), "rtop=1k", "--header", str(tmp_path / "absent")])
