import math
import shutil
from pathlib import Path

import pytest

from meas import MeasureError
from meas.crossings import judge, main, parse_output, read_config, width

CASES = Path(__file__).parent / "cases" / "crossings"
MAX = {"name": "bias_startup", "figure": "startup.start_ms", "max": 3, "unit": "ms"}
MIN = {"name": "phase_margin", "figure": "stability.phase_margin_deg", "min": 60, "unit": "deg"}
BAND = {"name": "gain_untrimmed", "figure": "step.gain_na_per_ff", "min": 1.875, "max": 3.125}


def test_parse_known_answer():
    figures, source = parse_output((CASES / "startup.log").read_text(), "startup", "ss_cold_hv")
    assert figures["start_ms"] == [0.006042, 0.9064]
    assert figures["vcm_a"] == [0.98882]
    assert source == "schematic"
    figures, source = parse_output((CASES / "powerdown.log").read_text(), "powerdown", "ff_hot_lv")
    assert figures["supply_na"] == [1.8673]
    assert figures["asleep_avg"] == [1.8673e-09]


def test_parse_takes_only_its_crossing():
    text = (CASES / "powerdown.log").read_text()
    with pytest.raises(MeasureError):
        parse_output(text, "powerdown", "ff_hot")
    with pytest.raises(MeasureError):
        parse_output(text, "startup", "ff_hot_lv")


def test_parse_garbled_and_missing():
    with pytest.raises(MeasureError, match="no file"):
        parse_output((CASES / "powerdown_no_logic.log").read_text(), "powerdown", "ff_hot_lv")
    with pytest.raises(MeasureError):
        parse_output("", "startup", "ss_cold_hv")
    with pytest.raises(MeasureError):
        parse_output("startup ss_cold_hv temp=0.0 vdd=1.98: start_ms=0.9 ms\n"
                     "Not a sign-off. Schematic of bias; runs in x\n", "startup", "ss_cold_hv")
    without_source = (CASES / "startup.log").read_text().replace("Not a sign-off.", "")
    with pytest.raises(MeasureError):
        parse_output(without_source, "startup", "ss_cold_hv")


def test_judge_lone_limits_in_both_orders():
    assert judge([0.9, 3.4], MAX) == (3.4, False)
    assert judge([3.4, 0.9], MAX) == (3.4, False)
    assert judge([0.9, 2.9], MAX) == (2.9, True)
    assert judge([70.0, 55.0], MIN) == (55.0, False)
    assert judge([55.0, 70.0], MIN) == (55.0, False)
    assert judge([61.0, 80.0], MIN) == (61.0, True)


def test_judge_band_picks_the_farther_miss():
    assert judge([1.7, 3.2], BAND) == (1.7, False)
    assert judge([3.2, 1.7], BAND) == (1.7, False)
    assert judge([2.1, 3.0], BAND) == (3.0, True)
    assert judge([3.0, 2.1], BAND) == (3.0, True)


def test_judge_printed_nan_and_empty():
    assert judge([5.0], {"name": "rest_current", "figure": "chain.rest_ua"}) == (None, None)
    worst, met = judge([1.0, math.nan], MAX)
    assert math.isnan(worst) and met is False
    with pytest.raises(MeasureError):
        judge([], MAX)


def test_config_adds_its_own_corners():
    config = read_config("benches/crossings.toml")
    names = [corner["name"] for corner in config["own_corners"]]
    assert len(names) == 8 and "tt" not in names and "ss_cold" not in names
    assert {"ss_hot_lv", "ff_cold_hv"} <= set(names)
    assert {"ota_ac", "chain", "step", "calibration"} <= {bench["name"] for bench in config["bench"]}
    assert any(row["name"] == "bias_startup" for row in config["spec"])


def test_width_counts_side_by_side_variants():
    benches = {bench["name"]: bench for bench in read_config("benches/crossings.toml")["bench"]}
    assert width(benches["step"]) == 3
    assert width(benches["ota_ac"]) == 1 and width(benches["stability"]) == 1
    assert width({"command": "python3 -m meas.variants deck.sp a=1 a=2,b=3 a=4 && true"}) == 3


def logs(folder, bench, template, crossing, values):
    for corner in read_config("benches/crossings.toml")["own_corners"]:
        text = template.read_text().replace(crossing, corner["name"])
        if corner["name"] in values:
            text = text.replace(*values[corner["name"]])
        (folder / bench).mkdir(parents=True, exist_ok=True)
        (folder / bench / f"{corner['name']}.log").write_text(text)


def test_report_lists_misses_and_failures(tmp_path):
    logs(tmp_path, "startup", CASES / "startup.log", "ss_cold_hv", {"ff_hot_lv": ("0.9064", "3.5")})
    logs(tmp_path, "powerdown", CASES / "powerdown.log", "ff_hot_lv", {})
    shutil.copy(CASES / "powerdown_no_logic.log", tmp_path / "powerdown" / "ff_hot_lv.log")
    doc = tmp_path / "crossings.md"
    assert main(["startup", "powerdown", "--no-run", "--out", str(tmp_path), "--doc", str(doc)]) == 1
    text = doc.read_text()
    assert "- startup at ff_hot_lv: start_ms = 3.5, at most 3 ms (bias_startup)" in text
    assert "**3.5 missed**" in text and "| 0.9064 |" in text
    assert "- powerdown at ff_hot_lv: sim_args: there is no file" in text
    assert "from the schematic netlists" in text


def test_report_holds(tmp_path):
    logs(tmp_path, "startup", CASES / "startup.log", "ss_cold_hv", {})
    doc = tmp_path / "crossings.md"
    assert main(["startup", "--no-run", "--out", str(tmp_path), "--doc", str(doc)]) == 0
    assert "No judged figure misses its limit." in doc.read_text()


def test_refuses_unknown_and_corner_free_benches(tmp_path):
    with pytest.raises(MeasureError):
        main(["nothing", "--no-run", "--out", str(tmp_path), "--doc", str(tmp_path / "doc.md")])
    with pytest.raises(MeasureError, match="corner-free"):
        main(["ratios", "--no-run", "--out", str(tmp_path), "--doc", str(tmp_path / "doc.md")])


def test_report_names_the_drawn_cell(tmp_path):
    logs(tmp_path, "startup", CASES / "startup.log", "ss_cold_hv", {})
    doc = tmp_path / "crossings.md"
    main(["startup", "--no-run", "--out", str(tmp_path), "--doc", str(doc)])
    assert ("except the drawn charge_amp and output_stage, which are simulated from their extracted layouts"
            in doc.read_text())
