import importlib.util
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("xspice", Path(__file__).parent.parent / "rtl" / "xspice.py")
xspice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(xspice)

# q toggles on rising clk and resets to 0; p takes q on falling clk and resets to 1.
TOGGLE = {"modules": {"toggle": {
    "ports": {"clk": {"direction": "input", "bits": [2]}, "rst": {"direction": "input", "bits": [3]},
              "out": {"direction": "output", "bits": [4, 5]}},
    "cells": {
        "inv": {"type": "$_NOT_", "connections": {"A": [4], "Y": [6]}},
        "q": {"type": "$_DFF_PP0_", "connections": {"C": [2], "D": [6], "R": [3], "Q": [4]}},
        "p": {"type": "$_DFF_NP1_", "connections": {"C": [2], "D": [4], "R": [3], "Q": [5]}},
    }}}}

DECK = """toggle
.include {netlist}
vclk clk 0 pulse(0 1 0.5u 1n 1n 0.5u 1u)
vrst rst 0 pwl(0 1 1.2u 1 1.201u 0)
ain [clk rst] [dclk drst] bridge_in
x1 dclk drst dout1 dout0 toggle_gates
aout [dout1 dout0] [p q] bridge_out
.model bridge_in adc_bridge in_low=0.5 in_high=0.5
.model bridge_out dac_bridge out_low=0 out_high=1
.control
tran 10n 4.5u
wrdata out.txt v(q) v(p)
.endc
.end
"""


def generate(tmp_path, design, top="toggle"):
    source = tmp_path / "design.json"
    source.write_text(json.dumps(design))
    output = tmp_path / "gates.spice"
    xspice.main([str(source), str(output), "--top", top, "--name", f"{top}_gates"])
    return output


def test_pins_msb_first_and_flops_wired(tmp_path):
    text = generate(tmp_path, TOGGLE).read_text()
    assert ".subckt toggle_gates clk rst out1 out0" in text
    assert "abuf_out1 n5 out1 buf" in text and "abuf_out0 n4 out0 buf" in text
    # reset to 0 on the reset pin, reset to 1 on the set pin, falling edge through an inverter
    assert "a1 n6 n2 null n3 n4 null dff" in text
    assert "a2_clock n2 n2_clock inv" in text and "a2 n4 n2_clock n3 null n5 null dff" in text


def test_toggle_in_ngspice(tmp_path):
    netlist = generate(tmp_path, TOGGLE)
    (tmp_path / "toggle.sp").write_text(DECK.format(netlist=netlist))
    subprocess.run(["ngspice", "-b", "toggle.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "out.txt")
    time, q, p = data[:, 0], data[:, 1], data[:, 3]
    expected = {1.0e-6: (0, 1), 1.8e-6: (1, 1), 2.8e-6: (0, 1), 3.3e-6: (0, 0), 3.8e-6: (1, 0), 4.3e-6: (1, 1)}
    for moment, (q_level, p_level) in expected.items():
        assert round(float(np.interp(moment, time, q))) == q_level, moment
        assert round(float(np.interp(moment, time, p))) == p_level, moment


def test_unknown_cell_fails():
    design = json.loads(json.dumps(TOGGLE))
    design["modules"]["toggle"]["cells"]["inv"]["type"] = "$_MUX_"
    with pytest.raises(xspice.NetlistError, match="MUX"):
        xspice.convert(design, "toggle")


def test_constant_fails():
    design = json.loads(json.dumps(TOGGLE))
    design["modules"]["toggle"]["cells"]["q"]["connections"]["D"] = ["1"]
    with pytest.raises(xspice.NetlistError, match="constant"):
        xspice.convert(design, "toggle")


def test_missing_module_fails():
    with pytest.raises(xspice.NetlistError, match="no module"):
        xspice.convert(TOGGLE, "control")


def test_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "design.json").write_text('{"modules": {"toggle": ')
    with pytest.raises(SystemExit):
        xspice.main([str(tmp_path / "design.json"), str(tmp_path / "gates.spice"), "--top", "toggle"])
    with pytest.raises(SystemExit):
        xspice.main([str(tmp_path / "absent.json"), str(tmp_path / "gates.spice")])
