import numpy as np
import pytest

from meas import MeasureError
from meas.stability_bench import main

# A two-pole OTA from controlled sources: 60 dB, poles at 1 kHz and 1 MHz.
CELLS = """
.subckt ota out inp inn ib pd pdb vdd vss
g1 0 n1 inp inn 1e-3
r1 n1 0 1e6
c1 n1 0 {c1}
g2 0 out n1 0 1
r2 out 0 1
c2 out 0 {c2}
.ends ota

.subckt follower out ref vss
xamp out ref fb ib pd pdb vdd vss ota
rfb out fb 1m
.ends follower

.subckt inverted n3 ref vss
xamp out fb ref ib pd pdb vdd vss ota
e3 n3 0 0 out 1
rfb n3 fb 1m
.ends inverted

.subckt ported out fb ref vss
xamp out ref fb ib pd pdb vdd vss ota
rfb out fb 1m
.ends ported

.subckt shared out ref vss
xamp out mid fb ib pd pdb vdd vss ota
rfb out fb 1m
rtop out mid 1k
rbottom mid ref 1k
.ends shared

.subckt halved out ref vss
xamp out ref fb ib pd pdb vdd vss ota
cfb out fb 1p
cin fb vss 1p
.ends halved
""".format(c1=1 / (2 * np.pi * 1e6 * 1e3), c2=1 / (2 * np.pi * 1e6))

CASES = """
[[loop]]
name = "follower"
cell = "follower"
ota = "xamp"
input = "inn"
circuit = \"\"\"
vref ref 0 0.9
xdut out ref 0 follower
\"\"\"

[[loop]]
name = "inverted"
cell = "inverted"
ota = "xamp"
input = "inp"
circuit = \"\"\"
vref ref 0 0.9
xdut out ref 0 inverted
\"\"\"

[[loop]]
name = "halved"
cell = "halved"
ota = "xamp"
input = "inn"
dc_from = "out"
circuit = \"\"\"
vref ref 0 0.9
xdut out ref 0 halved
\"\"\"
"""


def exact(factor):
    grid = np.logspace(3, 8, 200001)
    gain = factor * 1000 / ((1 + 1j * grid / 1e3) * (1 + 1j * grid / 1e6))
    at = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[at]))


def run(tmp_path, cases, capsys):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "cases.toml").write_text(cases)
    main([str(tmp_path / "cases.toml"), "--header", str(tmp_path / "header.spice"),
          "--netlist", str(tmp_path / "cells.spice"), "--folder", str(tmp_path), "--sweep", "40 1 1e9"])
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("phase_margin_deg")]


def test_known_loops_in_both_polarities(tmp_path, capsys):
    follower, inverted, halved = run(tmp_path, CASES, capsys)
    assert follower == pytest.approx(exact(1.0), abs=0.5)
    assert inverted == pytest.approx(exact(1.0), abs=0.5)
    # half the feedback, so clearly more margin
    assert halved == pytest.approx(exact(0.5), abs=0.5)
    assert halved > follower + 10


def test_feedback_returning_to_a_port(tmp_path, capsys):
    ported = """
[[loop]]
name = "ported"
cell = "ported"
ota = "xamp"
input = "inn"
circuit = \"\"\"
vref ref 0 0.9
xdut out back ref 0 ported
\"\"\"
"""
    (margin,) = run(tmp_path, ported, capsys)
    assert margin == pytest.approx(exact(1.0), abs=0.5)


def test_output_fed_back_to_both_inputs(tmp_path, capsys):
    # Half the output returns to the non-inverting input, so the net loop gain is halved.
    shared = """
[[loop]]
name = "shared"
cell = "shared"
ota = "xamp"
input = "inn"
circuit = \"\"\"
vref ref 0 0.9
xdut out ref 0 shared
\"\"\"
"""
    (margin,) = run(tmp_path, shared, capsys)
    assert margin == pytest.approx(exact(0.5), abs=0.5)


def test_break_at_the_wrong_input(tmp_path, capsys):
    wrong = CASES.replace('input = "inp"', 'input = "inn"')
    with pytest.raises(MeasureError):
        run(tmp_path, wrong, capsys)


def test_missing_pieces(tmp_path, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, CASES.replace('ota = "xamp"', 'ota = "xnone"', 1), capsys)
    with pytest.raises(MeasureError):
        run(tmp_path, "", capsys)
    with pytest.raises(MeasureError):
        main([str(tmp_path / "cases.toml"), "--header", str(tmp_path / "absent"), "--netlist", str(tmp_path / "absent")])
