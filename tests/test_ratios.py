import pytest

from meas import MeasureError
from meas.ratios import main, spread

STAGE = """
.subckt stage in out vss
* two units of Cr in parallel count as one capacitor
xcr1 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr2 b a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci x out sky130_fd_pr__cap_mim_m3_1 w=94.85
+ l=94.85
cw1 x vss 5f
.ends stage
"""


def test_known_ratio():
    # 2 x 50 fF against 18.05 pF
    assert spread(STAGE, "stage") == pytest.approx(18.05e-12 / 100e-15, rel=1e-6)


def test_either_order():
    flipped = STAGE.replace("xci x out", "xci out x")
    assert spread(flipped, "stage") == pytest.approx(spread(STAGE, "stage"))


def test_smallest_is_the_divisor():
    larger = STAGE.replace("w=4.85 l=4.85\nxcr2", "w=9.85 l=9.85\nxcr2")
    assert spread(larger, "stage") < spread(STAGE, "stage")


@pytest.mark.parametrize("text", [
    STAGE.replace("l=94.85", "l={size}"),
    STAGE.replace("w=4.85 l=4.85\nxcr2", "w=4.85 l=4.85 m=2\nxcr2"),
    ".subckt stage a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n",
    ".subckt other a b\n.ends\n",
])
def test_garbled(text):
    with pytest.raises(MeasureError):
        spread(text, "stage")


def test_missing_netlist(tmp_path):
    with pytest.raises(MeasureError):
        main(["stage", "--netlist", str(tmp_path / "absent.spice")])
