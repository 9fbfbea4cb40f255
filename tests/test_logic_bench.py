from pathlib import Path

import pytest

from meas import MeasureError
from meas import logic_bench
from meas.logic_bench import Check, logic_cases, read_case, read_reset, registers

# A case that ended one code low, as logic_tb prints it
CASE = """\
case offset_ff 0.000000 expected_code 32
miss sar_code at 1650.0 us: code 31 for 0.000 fF, nearest 32
check reset_under_pd 1 0
check exc_after_search 398 0
check cal_window 199 0
check sar_code 1 1
check trim_held 183 0
check bleeds_per_period 4 0
summary 6 1
benches/logic/logic_tb.sv:254: $finish called at 19950002000 (1ps)
"""

# A random start that kept its trim
RESET = """\
deposited step 0001 probe 001010 trim 001011 wait_count 00 hp_sync 11 tick_count 00 decision 1 excite 0 excite_late 0 hp_last 1 cal 0 ready 1 rst_lp 0 rst_hp 0 cr 0
output ready 0 0 ok
output exc 0 0 ok
output cal x 0 bad
output rst_lp 1 1 ok
output rst_hp 1 1 ok
output cr 0 0 ok
output trim 001011 100000 bad
output model_ready 0 0 ok
output iout 0 0 ok
output iout_refreshed 1e-06 1e-06 ok
reset_summary 3 2
benches/logic/reset_tb.sv:137: $finish called at 101006000 (1ps)
"""

CONTROL_REGISTERS = {"step", "probe", "trim", "cal", "excite", "wait_count", "ready", "rst_lp", "decision",
                     "excite_late", "hp_sync", "hp_last", "cr", "tick_count", "rst_hp"}


# LOGIC CASE

def test_known_case():
    offset, checks = read_case(CASE)
    assert offset == 0.0
    failed = [check for check in checks if check.failed]
    assert [check.name for check in failed] == ["sar_code"]
    assert failed[0].first_miss == "code 31 for 0.000 fF, nearest 32"
    assert len(checks) == 6


def test_check_never_evaluated_fails():
    text = CASE.replace("check trim_held 183 0", "check trim_held 0 0").replace("summary 6 1", "summary 6 2")
    _, checks = read_case(text)
    assert [check.name for check in checks if check.failed] == ["sar_code", "trim_held"]


@pytest.mark.parametrize("text", [
    CASE.replace("summary 6 1\n", ""),
    CASE.replace("summary 6 1", "summary 6 one"),
    CASE.replace("summary 6 1", "summary 6"),
    CASE.replace("summary 6 1", "summary 6 0"),
    CASE.replace("summary 6 1", "summary 7 1"),
    CASE.replace("summary 6 1", "summary 6 1\nsummary 6 1"),
    CASE.replace("check cal_window 199 0", "check cal_window 199"),
    CASE.replace("check cal_window 199 0", "check cal_window 199 0\ncheck cal_window 199 0"),
    CASE.replace("case offset_ff 0.000000 expected_code 32\n", ""),
    CASE.replace("check sar_code 1 1", "check sar_code 1 0").replace("summary 6 1", "summary 6 0"),
    CASE + "VCD warning: something\n",
    "",
])
def test_missing_or_garbled_case_fails(text):
    with pytest.raises(MeasureError):
        read_case(text)


# RESET

def test_known_reset():
    start, deposited, bad = read_reset(RESET)
    assert start == 3
    assert deposited == CONTROL_REGISTERS
    assert bad == [("cal", "x", "0"), ("trim", "001011", "100000")]


def test_unknown_start_deposits_nothing():
    text = RESET.split("\n", 1)[1].replace("reset_summary 3 2", "reset_summary 0 2")
    start, deposited, bad = read_reset(text)
    assert (start, deposited, len(bad)) == (0, None, 2)


@pytest.mark.parametrize("text", [
    RESET.replace("reset_summary 3 2\n", ""),
    RESET.replace("reset_summary 3 2", "reset_summary 3 1"),
    RESET.replace("reset_summary 3 2", "reset_summary 3 two"),
    RESET.replace("reset_summary 3 2", "reset_summary 0 2"),
    RESET.replace("output iout_refreshed 1e-06 1e-06 ok\n", ""),
    RESET.replace("output trim 001011 100000 bad", "output trim 001011 100000 maybe"),
    "",
])
def test_missing_or_garbled_reset_fails(text):
    with pytest.raises(MeasureError):
        read_reset(text)


def test_registers_of_control():
    assert registers(Path("rtl/control.sv").read_text()) == CONTROL_REGISTERS


def test_comparison_is_not_a_register():
    source = "if (rst) count <= '0;\nelse if (level <= limit) flag[1] <= 1'b1; // step <= 0\n"
    assert registers(source) == {"count", "flag"}


# CASES AND FIGURES

def test_offsets_straddle_boundaries_and_ends():
    cases = {case.name: case for case in logic_cases()}
    offsets = {case.offset_ff for case in cases.values() if case.name.startswith("sar_")}
    assert {-3.75, -3.25, 3.25, 3.75, 220.25, 220.75, -213.75, -213.25} <= offsets
    assert min(offsets) < -224 and max(offsets) > 224
    # the C-to-V gain is negative, so a positive offset is a negative voltage
    assert cases["sar_p99_90"].overrides["CAL_OFFSET_V"] == pytest.approx(-0.023976)
    assert cases["cal_off_p120_00"].overrides["CAL_EN"] == "1'b0"


def test_figures_add_up(monkeypatch, tmp_path, capsys):
    def fake_case(folder, case):
        if case.name == "sar_p0_00":
            return [Check("sar_code", 1, 1, "code 31"), Check("trim_held", 0, 0)]
        return [Check("sar_code", 1, 0)]

    monkeypatch.setattr(logic_bench, "compile_bench", lambda *args: None)
    monkeypatch.setattr(logic_bench, "logic_case", fake_case)
    monkeypatch.setattr(logic_bench, "reset_start",
                        lambda folder, image, seed, names: [("trim", "x", "100000")] if seed in (0, 4) else [])
    logic_bench.main(["--folder", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "failures = 2"
    assert lines[1] == "sar_p0_00: sar_code missed 1 of 1 (code 31)"
    assert lines[2] == "sar_p0_00: trim_held never evaluated"
    assert lines[3] == "unknown_outputs = 2"
    assert lines[4:] == ["reset from unknown start: trim is x, expected 100000",
                         "reset from seed 4: trim is x, expected 100000"]


@pytest.mark.parametrize("argv", [[], ["--jobs", "4"], ["--jobs", "0"]])
def test_bad_options_fail(monkeypatch, tmp_path, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if argv:
        argv = [*argv, "--folder", str(tmp_path)]
    with pytest.raises(MeasureError):
        logic_bench.main(argv)
