import numpy as np
import pytest

from meas import MeasureError
from meas.model_params import (PERIOD, STROBES, capacitor_params, damping, main, ota_sizes, parse_charge_amp,
                               parse_comparator, parse_dc, parse_gain_stage, parse_output_stage, probed_output_stage)

# Units of 200 fF (a), 50 fF (b) and 800 fF (c), so that every capacitor has its own value.
A = "sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85"
B = "sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
C = "sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85"

NETLIST = f"""
.subckt ota out inp inn ib pd pdb vdd vss win=4 lin=1 ktail=4 ksrc=4 wmir=1 lmir=4
xm1 f1 inp tail vss sky130_fd_pr__nfet_01v8 w={{win}} l={{lin}}
.ends ota

.subckt gain_stage in out vcm ib s1 s1b s2 s2b pd pdb vdd vss
xamp out vcm sum ib pd pdb vdd vss ota
xcf out sum {B}
xcs0 top bot {A}
xcs1 top bot {A}
xcs2 bot top {A}
xcs3 top bot {A}
xcd0 damp vss {B}
xcd1 damp vss {B}
xnia top s1 in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gain_stage

.subckt lowpass in out vcm ib l1 l1b l2 l2b rst rstb pd pdb vdd vss
xota out vcm x ib pd pdb vdd vss ota ktail=2 ksrc=2
xcin cin_a cin_b {A}
xcd cd_a cd_b {B}
xci x out {C}
.ends lowpass

.subckt highpass in out vcm ib hc hcb hd hdb rst rstb pd pdb vdd vss
xota out vcm x ib pd pdb vdd vss ota ktail=2 ksrc=2
xc1a in x {A}
xc1b in x {A}
xci1 x out {C}
xci2 x out {A}
xcr cr_a cr_b {B}
.ends highpass

.subckt output_stage in iout vref vcm ib s1 s1b s2 s2b pd pdb vdd vss
xota p x vcm ib pd pdb vdd vss ota ktail=2 ksrc=2 win=1 lin=16
xr n vss vss sky130_fd_pr__res_high_po w=0.35 l=1191  $ 1.19 MOhm
xcf x n {A}
xcs1 y cs_b {A}
xcs2 y cs_b {A}
xcs3 y cs_b {A}
xcv cv_a cv_b {B}
xcd1 cd_a cd_b {B}
xcd2 cd_a cd_b {B}
xcd3 cd_a cd_b {B}
xcd4 cd_a vss {B}
xcx x vcm {C}
.ends output_stage
"""


def write_columns(path, scale, columns):
    rows = [" ".join(f"{x:.12e} {value:.12e}" for value in values) for x, *values in zip(scale, *columns)]
    path.write_text("\n".join(rows) + "\n")


# NETLIST

def test_capacitors_by_their_nets():
    found = capacitor_params(NETLIST)
    expected = {
        "gs_cs_ff": 800, "gs_cf_ff": 50, "gs_cd_ff": 100,
        "lp_cin_ff": 200, "lp_ci_ff": 800, "lp_cd_ff": 50,
        "hp_c1_ff": 400, "hp_ci_ff": 1000, "hp_cr_ff": 50,
        "os_cs_ff": 600, "os_cf_ff": 200, "os_cv_ff": 50, "os_cd_ff": 200, "os_cd_swing_ff": 150, "os_cx_ff": 800,
    }
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text", [
    NETLIST.replace("xcx x vcm", "xcx x vdd"),
    NETLIST.replace(".subckt lowpass", ".subckt lowpass_old"),
    NETLIST.replace("xcd4 cd_a vss", "xcd4 cd_b vss"),
])
def test_missing_capacitor(text):
    with pytest.raises(MeasureError):
        capacitor_params(text)


def test_ota_sizes_with_defaults():
    assert ota_sizes(NETLIST, "gain_stage") == {"ktail": "4", "ksrc": "4", "win": "4", "lin": "1"}
    assert ota_sizes(NETLIST, "lowpass") == {"ktail": "2", "ksrc": "2", "win": "4", "lin": "1"}
    assert ota_sizes(NETLIST, "output_stage") == {"ktail": "2", "ksrc": "2", "win": "1", "lin": "16"}


@pytest.mark.parametrize("text", [
    NETLIST.replace("ota ktail=2 ksrc=2\nxcin", "ota ktail=2 ksrc=2 wmir=2\nxcin"),
    NETLIST.replace("xcin cin_a", "xota2 out vcm x ib pd pdb vdd vss ota\nxcin cin_a"),
    NETLIST.replace("xota out vcm x ib pd pdb vdd vss ota ktail=2 ksrc=2\nxcin", "xcin"),
])
def test_ota_sizes_garbled(text):
    with pytest.raises(MeasureError):
        ota_sizes(text, "lowpass")


def test_probe_in_series_with_the_resistor():
    lines = probed_output_stage(NETLIST)
    assert lines[0].split()[:2] == [".subckt", "output_stage_probe"]
    assert lines[-1].lower().startswith(".ends")
    assert "xr n_r vss vss sky130_fd_pr__res_high_po w=0.35 l=1191" in lines
    assert "vr n n_r 0" in lines
    flipped = probed_output_stage(NETLIST.replace("xr n vss vss", "xr vss n vss"))
    assert "xr vss n_r vss sky130_fd_pr__res_high_po w=0.35 l=1191" in flipped


def test_probe_at_the_top_of_a_chain():
    # three segments, the middle one written backwards, as an extraction may name them
    chain = ("xr1 n net_7 vss sky130_fd_pr__res_high_po_0p35 l=400\n"
             "xr2 net_9 net_7 vss sky130_fd_pr__res_high_po_0p35 l=400\n"
             "xr3 net_9 vss vss sky130_fd_pr__res_high_po_0p35 l=391\n"
             "xrd vss vss vss sky130_fd_pr__res_high_po_0p35 l=400")
    lines = probed_output_stage(NETLIST.replace("xr n vss vss sky130_fd_pr__res_high_po w=0.35 l=1191  $ 1.19 MOhm", chain))
    assert "xr1 n_r net_7 vss sky130_fd_pr__res_high_po_0p35 l=400" in lines
    assert "xr3 net_9 vss vss sky130_fd_pr__res_high_po_0p35 l=391" in lines
    assert "vr n n_r 0" in lines


@pytest.mark.parametrize("text", [
    NETLIST.replace("xr n vss vss", "xr n m vss"),
    NETLIST.replace("xr n vss vss", "xr n m vss sky130_fd_pr__res_high_po w=0.35 l=10\nxr2 m m2 vss"),
    NETLIST.replace("xr n vss vss", "xr n m vss sky130_fd_pr__res_high_po w=0.35 l=10\nxr2 m vss vss"
                    " sky130_fd_pr__res_high_po w=0.35 l=10\nxr3 m vss vss"),
    NETLIST.replace("xcx x vcm", "xr2 n vss vss sky130_fd_pr__res_high_po w=0.35 l=10\nxcx x vcm"),
    NETLIST.replace(".subckt output_stage", ".subckt output_old"),
])
def test_probe_garbled(text):
    with pytest.raises(MeasureError):
        probed_output_stage(text)


# DC FOLLOWERS

def follower_table(tmp_path, swap=None):
    step = np.array([-5e-3, 0, 5e-3])
    vcm = np.full(3, 0.9)
    stages = {"gs": (2000, 1e-3), "lp": (5000, -0.5e-3), "hp": (8000, 0.0)}
    columns = [vcm]
    for name, (gain, offset) in stages.items():
        vin = vcm + step
        vout = vin + offset - step / (1 + gain)
        columns += [vout, vin] if name == swap else [vin, vout]
    n = vcm - 0.6 + step + 0.2e-3 - step / (1 + 20000)
    columns += [n + 0.6 - step, n, n / 300e3]
    path = tmp_path / "dc.txt"
    write_columns(path, step, columns)
    return path


def test_follower_gain_and_offset(tmp_path):
    found = parse_dc(follower_table(tmp_path), 0.6)
    assert found["vcm_v"] == pytest.approx(0.9)
    assert found["gs_a0"] == pytest.approx(2000, rel=1e-6)
    assert found["gs_offset_v"] == pytest.approx(1e-3, abs=1e-9)
    assert found["lp_a0"] == pytest.approx(5000, rel=1e-6)
    assert found["lp_offset_v"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert found["hp_a0"] == pytest.approx(8000, rel=1e-6)
    assert found["os_a0"] == pytest.approx(20000, rel=1e-5)
    assert found["os_offset_v"] == pytest.approx(0.2e-3, abs=1e-9)


def test_follower_swapped_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        parse_dc(follower_table(tmp_path, swap="lp"), 0.6)
    path = follower_table(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(MeasureError):
        parse_dc(path, 0.6)
    path = follower_table(tmp_path)
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(MeasureError):
        parse_dc(path, 0.6)
    with pytest.raises(MeasureError):
        parse_dc(tmp_path / "absent.txt", 0.6)


# CHARGE AMPLIFIER

def charge_amp_run(tmp_path, levels, stop=900e-6, ringing=0.1e-3):
    """ca_out - vcm at the end of s1 of each cycle, reset to 0 in s2, with trapezoidal ringing."""
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    cycle = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    in_s1 = (time % PERIOD) > 52e-6
    vcm = 0.9 + 1e-5 * np.sin(time / 37e-6)
    ca_out = vcm + np.where(in_s1, np.array(levels)[cycle], 0) + ringing * (-1) ** np.arange(len(time))
    path = tmp_path / "charge_amp.txt"
    write_columns(path, time, [ca_out, vcm])
    return path


GAIN = -0.24e-3
V32 = -0.9e-3
CA_LEVELS = [-1.2e-3, -1e-3, -1e-3 - 100 * GAIN, -1e-3 + 100 * GAIN, V32, V32,
             V32 - 32 * 7 * GAIN, V32 + 31 * 7 * GAIN, V32 - 3.5 * GAIN]


def test_charge_amp_known(tmp_path):
    found = parse_charge_amp(charge_amp_run(tmp_path, CA_LEVELS))
    assert found["cv_gain_v_per_ff"] == pytest.approx(GAIN, rel=1e-3)
    assert found["ca_offset_v"] == pytest.approx(-1e-3, abs=10e-6)
    assert found["cal_offset_v"] == pytest.approx(V32, abs=10e-6)
    assert found["trim_unit_ff"] == pytest.approx(7, abs=0.02)
    assert found["trim_half_ff"] == pytest.approx(-3.5, abs=0.05)


def test_charge_amp_positive_gain(tmp_path):
    levels = [-level for level in CA_LEVELS]
    found = parse_charge_amp(charge_amp_run(tmp_path, levels))
    assert found["cv_gain_v_per_ff"] == pytest.approx(-GAIN, rel=1e-3)
    assert found["trim_unit_ff"] == pytest.approx(7, abs=0.02)
    assert found["trim_half_ff"] == pytest.approx(-3.5, abs=0.05)


def test_charge_amp_garbled(tmp_path):
    with pytest.raises(MeasureError):
        parse_charge_amp(charge_amp_run(tmp_path, CA_LEVELS, stop=850e-6))
    with pytest.raises(MeasureError):
        parse_charge_amp(charge_amp_run(tmp_path, [V32] * 9))
    with pytest.raises(MeasureError):
        parse_charge_amp(tmp_path / "absent.txt")


# GAIN STAGE

def gain_stage_run(tmp_path, gain=3.9, stop=1505e-6):
    time = np.arange(0, stop + 0.5e-6, 0.5e-6)
    cycle = (time // PERIOD).astype(int)
    level = np.select([cycle >= 11, cycle >= 7], [-50e-3, 50e-3], 0.0)
    held = np.select([cycle >= 12, cycle >= 8], [-50e-3, 50e-3], 0.0)
    out = 0.9 + gain * held + 20e-3 * ((time % PERIOD) < 1e-6)
    path = tmp_path / "gain_stage.txt"
    write_columns(path, time, [0.9 + level, out])
    return path


def test_gain_stage_read_at_the_end_of_s1(tmp_path):
    # the glitch at the start of each cycle is left out of the reading
    assert parse_gain_stage(gain_stage_run(tmp_path))["gs_gain"] == pytest.approx(3.9, rel=1e-9)


def test_gain_stage_garbled(tmp_path):
    with pytest.raises(MeasureError):
        parse_gain_stage(gain_stage_run(tmp_path, gain=0))
    with pytest.raises(MeasureError):
        parse_gain_stage(gain_stage_run(tmp_path, stop=1450e-6))


# OUTPUT STAGE

def output_stage_run(tmp_path, gain=0.99, stop=1555e-6):
    time = np.arange(0, stop + 0.5e-6, 0.5e-6)
    cycle = (time // PERIOD).astype(int)
    level = np.select([cycle >= 11, cycle >= 7], [-50e-3, 50e-3], 0.0)
    held = np.select([cycle >= 12, cycle >= 8], [-50e-3, 50e-3], 0.0)
    vin = 0.9 + level
    n = 0.31 + gain * held + 2e-3 * ((time % PERIOD) < 1e-6)
    resistor = n / 1.2e6
    # the mirror takes n from 55 us into a cycle until s1 ends, and holds it 5 nA higher after
    refreshed = ((time - 55e-6) // PERIOD).astype(int)
    mirrored = 0.31 + gain * np.select([refreshed >= 12, refreshed >= 8], [-50e-3, 50e-3], 0.0)
    window = ((time % PERIOD) >= 55e-6) & ((time % PERIOD) < 99.9e-6)
    iout = 4 * mirrored / 1.2e6 + 10e-9 + np.where(window, 0.0, 5e-9)
    path = tmp_path / "output_stage.txt"
    write_columns(path, time, [vin, n, resistor, iout])
    return path


def test_output_stage_known(tmp_path):
    found = parse_output_stage(output_stage_run(tmp_path))
    assert found["os_n_rest_v"] == pytest.approx(0.31, rel=1e-9)
    assert found["os_gain"] == pytest.approx(0.99, rel=1e-9)
    assert found["vi_rest_a"] == pytest.approx(0.31 / 1.2e6, rel=1e-9)
    assert found["vi_gm_s"] == pytest.approx(1 / 1.2e6, rel=1e-6)
    assert found["mirror_ratio"] == pytest.approx(4, rel=1e-6)
    # read while the mirror holds, so the 5 nA that the refresh leaves counts
    assert found["iout_rest_a"] == pytest.approx(4 * 0.31 / 1.2e6 + 15e-9, rel=1e-9)


def test_output_stage_inverting(tmp_path):
    assert parse_output_stage(output_stage_run(tmp_path, gain=-0.5))["os_gain"] == pytest.approx(-0.5, rel=1e-4)


def test_output_stage_garbled(tmp_path):
    with pytest.raises(MeasureError):
        parse_output_stage(output_stage_run(tmp_path, gain=0))
    with pytest.raises(MeasureError):
        parse_output_stage(output_stage_run(tmp_path, stop=1530e-6))
    with pytest.raises(MeasureError):
        parse_output_stage(tmp_path / "absent.txt")


# DAMPING

def stage_gains(gs_cd=255.0, os_cd=504.0):
    found = {"gs_cs_ff": 1000.0, "gs_cd_ff": 253.0, "gs_a0": 5000.0,
             "os_cs_ff": 500.0, "os_cf_ff": 500.0, "os_cv_ff": 250.0, "os_cd_ff": 503.0, "os_cx_ff": 1250.0,
             "os_a0": 20000.0}
    found["gs_gain"] = 1000.0 / (gs_cd + (1000.0 + gs_cd) / 5000.0)
    found["os_gain"] = -500.0 / (os_cd + (2500.0 + os_cd) / 20000.0)
    return found


def test_damping_from_the_settled_gains():
    found = damping(stage_gains())
    assert found["gs_damping_ff"] == pytest.approx(255.0, rel=1e-9)
    assert found["os_damping_ff"] == pytest.approx(504.0, rel=1e-9)


def test_damping_far_from_drawn():
    with pytest.raises(MeasureError):
        damping(stage_gains(gs_cd=300.0))
    with pytest.raises(MeasureError):
        damping(stage_gains(os_cd=400.0))


# COMPARATOR

def comparator_run(tmp_path, decisions, vdd=1.8):
    time, cmp = [], []
    for strobe, high in enumerate(decisions):
        time += [strobe * PERIOD + 1.15e-6, strobe * PERIOD + 99e-6]
        cmp += [vdd * high] * 2
    path = tmp_path / "comparator.txt"
    write_columns(path, [0.0, *time], [[0.0, *cmp], [0.9] * (len(time) + 1), [0.9] * (len(time) + 1)])
    return path


def test_comparator_clean_flip(tmp_path):
    decisions = [0] * 23 + [1] * (STROBES - 23)
    flip, polarity, band = parse_comparator(comparator_run(tmp_path, decisions), -20e-3, 1e-3, 1.8)
    assert flip == pytest.approx(2.5e-3)
    assert polarity == 1
    assert band == 0
    flip, polarity, band = parse_comparator(comparator_run(tmp_path, [1 - d for d in decisions]), -20e-3, 1e-3, 1.8)
    assert flip == pytest.approx(2.5e-3)
    assert polarity == -1


def test_comparator_mixed_decisions(tmp_path):
    decisions = [0] * 20 + [1, 0, 1, 0] + [1] * (STROBES - 24)
    flip, polarity, band = parse_comparator(comparator_run(tmp_path, decisions), -1e-3, 0.05e-3, 1.8)
    assert flip == pytest.approx(-1e-3 + 21.5 * 0.05e-3)
    assert polarity == 1
    assert band == pytest.approx(3 * 0.05e-3)


@pytest.mark.parametrize("decisions", [
    [0] * STROBES,
    [1] * STROBES,
    [0] * 10 + [1, 0, 0, 0] + [1] * (STROBES - 14),
])
def test_comparator_garbled(tmp_path, decisions):
    with pytest.raises(MeasureError):
        parse_comparator(comparator_run(tmp_path, decisions), -20e-3, 1e-3, 1.8)


def test_comparator_short_run(tmp_path):
    with pytest.raises(MeasureError):
        parse_comparator(comparator_run(tmp_path, [0] * 20 + [1] * 10), -20e-3, 1e-3, 1.8)


# COMMAND LINE

def test_missing_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("xcr cr_a cr_b", "xcr cr_a vss"))
    common = ["--folder", str(tmp_path), "--vdd", "1.8"]
    with pytest.raises(MeasureError):
        main([str(tmp_path / "out.json"), "--header", str(tmp_path / "absent"), "--netlist", str(netlist), *common])
    with pytest.raises(MeasureError):
        main([str(tmp_path / "out.json"), "--header", str(header), "--netlist", str(netlist), *common])
    assert not (tmp_path / "out.json").exists()
