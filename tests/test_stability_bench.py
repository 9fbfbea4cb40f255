from pathlib import Path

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


def run(tmp_path, cases, capsys, cells=CELLS):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(cells)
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


def test_mismatched_returned_net(tmp_path, capsys):
    named = CASES.replace('input = "inn"\n', 'input = "inn"\nreturned = "ref"\n', 1)
    with pytest.raises(MeasureError, match="returned"):
        run(tmp_path, named, capsys)


# SCHEMATIC WITH A LOW INPUT IMPEDANCE
# 1 kOhm across the OTA's inputs and 1 kOhm of feedback: the break sees equal impedances on
# either side, the loop gain is halved, and a voltage injection alone would read about twice it.
LOW_INPUT = CELLS.replace("g1 0 n1 inp inn 1e-3\n", "g1 0 n1 inp inn 1e-3\nrin inp inn 1k\n").replace(
    ".subckt follower out ref vss\nxamp out ref fb ib pd pdb vdd vss ota\nrfb out fb 1m\n",
    ".subckt follower out ref vss\nxamp out ref fb ib pd pdb vdd vss ota\nrfb out fb 1k\n")


def test_low_input_impedance(tmp_path, capsys):
    assert "rin inp inn 1k" in LOW_INPUT and "rfb out fb 1k" in LOW_INPUT
    follower = CASES.split("[[loop]]")[1]
    (margin,) = run(tmp_path, "[[loop]]" + follower, capsys, cells=LOW_INPUT)
    assert margin == pytest.approx(exact(0.5), abs=0.5)


# FLAT EXTRACTED BLOCK
# A two-stage amplifier on linear stand-ins for the kit's nfet, its inverting input in two
# fingers, with 1 pF of feedback onto 1 pF: half the loop gain.
FLAT = (Path(__file__).parent / "cases" / "flat_amp.spice").read_text()
FLAT_CASE = """
[[loop]]
name = "flat"
cell = "flat_amp"
ota = "xamp"
input = "inn"
returned = "fb"
other = "ref"
dc_from = "out"
circuit = \"\"\"
vref ref 0 0.9
xdut out ref 0 flat_amp
\"\"\"
"""


def test_flat_block_broken_at_its_gates(tmp_path, capsys):
    (margin,) = run(tmp_path, FLAT_CASE, capsys, cells=FLAT)
    assert margin == pytest.approx(exact(0.5), abs=0.5)
    broken = (tmp_path / "flat.cells.spice").read_text()
    assert broken.count(" brk_in xamp_tail ") == 2


def test_flat_block_that_cannot_be_broken(tmp_path, capsys):
    with pytest.raises(MeasureError, match="other"):
        run(tmp_path, FLAT_CASE.replace('other = "ref"\n', ""), capsys, cells=FLAT)
    with pytest.raises(MeasureError, match="no nfet|shares"):
        run(tmp_path, FLAT_CASE.replace('other = "ref"', 'other = "out"'), capsys, cells=FLAT)
    with pytest.raises(MeasureError, match="no MOSFET gate"):
        run(tmp_path, FLAT_CASE.replace('returned = "fb"', 'returned = "fbx"'), capsys, cells=FLAT)

    # one finger on another source is no longer one device
    split = FLAT.replace("X2 xamp_d2 fb xamp_tail", "X2 xamp_d2 fb xamp_tail2")
    with pytest.raises(MeasureError, match="ambiguous"):
        run(tmp_path, FLAT_CASE, capsys, cells=split)
