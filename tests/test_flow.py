import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasureError
from meas.flow import corner_slacks, derate_pct, figures, main

CASE = Path(__file__).parent / "cases" / "flow" / "run"
BASE = Path("sky130hd") / "control" / "base"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def edit(work, part, name, old, new):
    path = work / part / BASE / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER
def test_known_answer():
    found, _ = figures(CASE)
    assert found["violations"] == 3  # two shorts and one net over its antenna ratio
    assert found["setup_slack_ns"] == pytest.approx(9.1583)
    assert found["hold_slack_ns"] == pytest.approx(0.0723)
    assert found["derate_pct"] == pytest.approx(5.0)


def test_printed_figures(capsys):
    main([str(CASE)])
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 3" in lines
    assert "hold_slack_ns = 0.0723" in lines
    assert "derate_pct = 5" in lines


def test_clean_run(work):
    (work / "reports" / BASE / "5_route_drc.rpt").write_text("")
    (work / "reports" / BASE / "drt_antennas.log").write_text("")
    edit(work, "logs", "5_2_route.log", "Number of violations = 2.", "Number of violations = 0.")
    edit(work, "logs", "5_2_route.log", "Found 1 net violations.", "Found 0 net violations.")
    assert figures(work)[0]["violations"] == 0


# WORST OF THE CORNERS
SLOW_WORSE = "corner slow\nworst slack max 1.5\nworst slack min 0.2\ncorner fast\nworst slack max 2.5\nworst slack min 0.4\n"
FAST_WORSE = "corner slow\nworst slack max 2.5\nworst slack min 0.4\ncorner fast\nworst slack max 1.5\nworst slack min 0.2\n"


@pytest.mark.parametrize("report", [SLOW_WORSE, FAST_WORSE])
def test_worst_in_either_corner(report):
    setup, hold, _ = corner_slacks(report, ["slow", "fast"])
    assert (setup, hold) == (1.5, 0.2)


def test_worst_in_either_listing_order():
    fast_first = "corner fast\nworst slack max 3.0\nworst slack min -0.1\ncorner slow\nworst slack max -2.0\nworst slack min 0.3\n"
    assert corner_slacks(fast_first, ["slow", "fast"])[:2] == (-2.0, -0.1)


def test_setup_and_hold_from_different_corners():
    mixed = "corner slow\nworst slack max 1.0\nworst slack min 0.5\ncorner fast\nworst slack max 4.0\nworst slack min 0.1\n"
    assert corner_slacks(mixed, ["slow", "fast"])[:2] == (1.0, 0.1)


# DERATE
def test_derate_by_type():
    sdc = "set_timing_derate -cell_delay -early 0.9000\nset_timing_derate -cell_delay -late 1.1000\n" \
          "set_timing_derate -net_delay -early 0.9700\nset_timing_derate -net_delay -late 1.0400\n"
    assert derate_pct(sdc) == pytest.approx(3.0)


def test_derate_missing_side_is_zero():
    assert derate_pct("set_timing_derate -late 1.0500\n") == pytest.approx(0.0)


def test_derate_late_factor_on_early_side_is_negative():
    assert derate_pct("set_timing_derate 1.0500\n") == pytest.approx(-5.0)


def test_weaker_derate_on_some_cells_counts():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n" \
          "set_timing_derate -cell_delay -late 1.0200 [get_cells {hold19}]\n"
    assert derate_pct(sdc) == pytest.approx(2.0)


def test_later_derate_wins():
    sdc = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\nset_timing_derate -late 1.0100\n"
    assert derate_pct(sdc) == pytest.approx(1.0)


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("part, name", [
    ("reports", "5_route_drc.rpt"),
    ("reports", "drt_antennas.log"),
    ("reports", "6_corners.rpt"),
    ("logs", "5_2_route.log"),
    ("logs", "6_report.log"),
    ("results", "6_1_fill.sdc"),
])
def test_missing_file_fails(work, part, name):
    (work / part / BASE / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(work)


def test_missing_corner_fails(work):
    edit(work, "reports", "6_corners.rpt", "corner fast\nworst slack max 9.7023\nworst slack min 0.0723\n", "")
    with pytest.raises(MeasureError, match="fast"):
        figures(work)


def test_missing_hold_slack_fails(work):
    edit(work, "reports", "6_corners.rpt", "worst slack min 0.0723\n", "")
    with pytest.raises(MeasureError, match="min"):
        figures(work)


@pytest.mark.parametrize("part, name, old, new", [
    ("reports", "6_corners.rpt", "worst slack max 9.7023", "worst slack max INF"),
    ("reports", "6_corners.rpt", "worst slack min 0.6656", "worst slack hold 0.6656"),
    ("reports", "6_corners.rpt", "worst slack max 9.1583", "worst slack max 1e30"),
    ("reports", "5_route_drc.rpt", "on Layer met1\nviolation", "on Layer met1\nspacing\nviolation"),
    ("reports", "5_route_drc.rpt", "\tbbox = (6.1400, 47.0200) - (6.2800, 47.1600) on Layer met1\n", ""),
    ("reports", "drt_antennas.log", "    Layer: met2", "    Layer met2"),
    ("results", "6_1_fill.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -late high"),
    ("results", "6_1_fill.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -latest 1.0500"),
])
def test_garbled_line_fails(work, part, name, old, new):
    edit(work, part, name, old, new)
    with pytest.raises(MeasureError):
        figures(work)


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 2.", "Number of violations = 1."),
    ("Found 1 net violations.", "Found 0 net violations."),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_report_and_log_disagree(work, old, new):
    edit(work, "logs", "5_2_route.log", old, new)
    with pytest.raises(MeasureError):
        figures(work)


def test_no_sdc_read_fails(work):
    edit(work, "logs", "6_report.log", "read_sdc ", "read_spef ")
    with pytest.raises(MeasureError, match="SDC"):
        figures(work)


def test_command_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.flow", str(tmp_path)], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
