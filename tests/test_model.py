import math
import shutil
import subprocess
from pathlib import Path

import pytest

from meas import MeasureError
from meas import model_bench

BLOCKS = ["charge_amp_model", "gain_stage_model", "lowpass_model", "highpass_model", "output_stage_model",
          "comparator_model"]


@pytest.fixture(scope="module")
def answers(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path_factory.mktemp("model") / "blocks.vvp"
    sources = [f"rtl/model/{name}.sv" for name in BLOCKS] + ["tests/cases/model/blocks_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    return {words[0]: float(words[1]) for words in map(str.split, output.splitlines()) if len(words) == 2}


# BLOCK MODELS

def test_charge_amp_gain_and_trim(answers):
    assert answers["ca_dc10"] == pytest.approx(-2.0e-3, rel=1e-9)
    assert answers["ca_code33"] == pytest.approx(-1.4e-3, rel=1e-9)


def test_half_unit_with_plates_static(answers):
    # the sensor's 50 fF is not seen while the plates are static
    assert answers["ca_half"] == pytest.approx(-0.7e-3, rel=1e-9)


def test_gain_of_exactly_four(answers):
    assert answers["gs_first"] == pytest.approx(0.04, rel=1e-9)
    assert answers["gs_second"] == pytest.approx(0.04, rel=1e-9)


def test_lowpass_pole_and_gain(answers):
    assert answers["lp_one"] == pytest.approx(0.1 * 0.25, rel=1e-9)
    assert answers["lp_ten"] == pytest.approx(0.1 * (1 - 0.75 ** 10), rel=1e-9)


def test_highpass_inverts_and_bleeds(answers):
    assert answers["hp_reset"] == pytest.approx(0.0, abs=1e-12)
    # Cr sits across Ci between ticks
    assert answers["hp_step"] == pytest.approx(-0.01 * 2000 / 1250, rel=1e-9)
    assert answers["hp_bled"] == pytest.approx(answers["hp_step"] * 1000 / 1250, rel=1e-9)
    assert answers["hp_held"] == pytest.approx(answers["hp_bled"], rel=1e-12)


def test_hold_and_v_to_i(answers):
    assert answers["os_n"] == pytest.approx(0.35, rel=1e-9)
    # the mirror keeps its old gate across the update and takes the new one in the next s1
    assert answers["os_iout_before"] == pytest.approx(1.2e-6, rel=1e-9)
    assert answers["os_iout"] == pytest.approx(1.2e-6 + 4 * 1e-6 * 0.05, rel=1e-9)


def test_hold_damping_capacitor_above_cf(answers):
    # two updates from 0.3 V at 50 mV in: the second keeps (Cf - Cd)/Cf = -0.04 of the first
    assert answers["os_damped"] == pytest.approx(0.3 + 0.05 * (1 - 0.04), rel=1e-9)


def test_comparator_offset(answers):
    assert answers["cmp_1mv"] == 0
    assert answers["cmp_3mv"] == 1


# MEASUREMENTS OF THE MODEL BENCH

def fit_line(frequency, amplitude, phase=0.3, offset=1e-6, samples=997):
    sums = [0.0] * 8
    for index in range(samples):
        angle = 2 * math.pi * index / 100.0
        s, c = math.sin(angle), math.cos(angle)
        value = offset + amplitude * math.sin(angle + phase)
        for slot, term in enumerate([value, s, c, s * s, c * c, s * c, value * s, value * c]):
            sums[slot] += term
    return "fit " + " ".join(f"{x:.17g}" for x in [frequency, samples, *sums])


def test_fitted_amplitude():
    frequency, amplitude = model_bench.fitted_amplitude(fit_line(2.0, 3e-7))
    assert frequency == 2.0
    assert amplitude == pytest.approx(3e-7, rel=1e-9)


@pytest.mark.parametrize("line", ["fit 1 2 3", "gain 1 2 3 4 5 6 7 8 9 10", "fit 1 2 3 4 5 6 7 8 9 x"])
def test_fit_line_garbled(line):
    with pytest.raises((MeasureError, ValueError)):
        model_bench.fitted_amplitude(line)


def first_order(highpass, lowpass, frequencies):
    points = {}
    for f in frequencies:
        points[f] = (f / highpass) / math.hypot(1, f / highpass) / math.hypot(1, f / lowpass)
    return points


def test_corners_of_a_known_band():
    frequencies = [0.01, 0.02, 0.03, 0.04, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 15.0, 20.0, 25.0, 40.0]
    highpass, lowpass, flatness = model_bench.response_figures(first_order(0.035, 21.0, frequencies))
    # the corners shift a little where the other pole still acts at 1 Hz
    assert highpass == pytest.approx(0.035, rel=0.03)
    assert lowpass == pytest.approx(21.0, rel=0.03)
    reference = first_order(0.035, 21.0, [0.1, 1.0, 5.0])
    expected = max(abs(20 * math.log10(reference[f] / reference[1.0])) for f in (0.1, 5.0))
    assert flatness == pytest.approx(expected, rel=1e-9)


def test_highpass_below_the_sweep_fails():
    with pytest.raises(MeasureError):
        model_bench.response_figures(first_order(0.005, 21.0, [0.02, 0.05, 0.1, 0.5, 1.0, 5.0, 10.0, 40.0]))


def test_band_not_reached_fails():
    with pytest.raises(MeasureError):
        model_bench.response_figures(first_order(0.035, 21.0, [0.01, 0.05, 0.1, 1.0, 2.0, 40.0]))


def test_corner_overrides_needs_every_parameter():
    params = {key: 1.0 for key in model_bench.PARAMETERS.values()}
    params["os_gain"] = -0.98
    values = model_bench.corner_overrides(params)
    assert values["OS_SIGN"] == -1.0
    del params["trim_unit_ff"]
    with pytest.raises(MeasureError):
        model_bench.corner_overrides(params)


def test_corner_overrides_rejects_nan():
    params = {key: 1.0 for key in model_bench.PARAMETERS.values()}
    params["os_gain"] = 1.0
    params["lp_ci_ff"] = float("nan")
    with pytest.raises(MeasureError):
        model_bench.corner_overrides(params)
