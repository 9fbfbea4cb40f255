"""The step bench: transistor steps of the sensor capacitance, and the model's step at the same corner.

The transistors run benches/step.sp three times side by side (meas.variants): -200 fF, +400 fF and no
step, whose change over the same window is taken off each step's. The model's parameters come from
block simulations through the same netlist at the same corner (meas.model_params), and the model takes
the -200 fF step and the no-step run at the scaled clocks. error_pct compares the incremental output
current of the model and the transistors 100 sensor cycles after the -200 fF step. The no-step run also
gives the ripple of iout at rest, over its last ten sensor cycles.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .chain import HELD_WINDOW_S, cycle_mean, end_of_hold, incremental_gain, ripple
from .model_bench import compile_bench, corner_parameters, run_vvp
from .spicedata import read_wrdata

SCALED_CLOCKS = {"FS_HZ": 10.0e3, "FLP_HZ": 10.0e3, "FHP_HZ": 400.0}
FIRST_EDGE_S = 50e-6
PERIOD_S = 100e-6
STEP_AT_S = 4.02e-3
STOP_S = 14.22e-3
# (variant folder, step in fF); the no-step run is the last
TRANSISTOR_STEPS = [("v1", -200.0), ("v2", 400.0)]
BASELINE = "v3"
SIDE_BY_SIDE = len(TRANSISTOR_STEPS) + 1  # transistor runs at once, for meas.crossings
MODEL_STEP_FF = -200.0
RIPPLE_CYCLES = 10


def model_step(folder, overrides, step_ff):
    name = "step" if step_ff else "no_step"
    image = folder / f"{name}.vvp"
    settings = {**SCALED_CLOCKS, "TSTEP_S": STEP_AT_S, "DSTEP_FF": step_ff, "STOP_S": STOP_S}
    compile_bench(folder, "step_tb", settings, image)
    output = folder / f"{name}.txt"
    run_vvp(image, f"+out={output}", log=folder / f"{name}.log")
    return output


def step_gain(step_file, baseline_file, step_ff, window=HELD_WINDOW_S):
    """(gain, drift, rest): nA/fF of a step run less the run without the step, 100 sensor cycles after
    the step; the no-step run's own change over that window in nA/fF; and iout before the step in A."""
    step = read_wrdata(step_file, ["iout"])
    baseline = read_wrdata(baseline_file, ["iout"])
    gain, rest = incremental_gain(step["x"], step["iout"], FIRST_EDGE_S, PERIOD_S, STEP_AT_S, step_ff, window=window)
    drift, _ = incremental_gain(baseline["x"], baseline["iout"], FIRST_EDGE_S, PERIOD_S, STEP_AT_S, step_ff,
                                window=window)
    return gain - drift, drift, rest


def rest_cycle_mean(step_file):
    """The mean of iout over the whole cycle in which step_gain reads the rest current."""
    step = read_wrdata(step_file, ["iout"])
    moment = end_of_hold(FIRST_EDGE_S, PERIOD_S, STEP_AT_S - PERIOD_S)
    return cycle_mean(step["x"], step["iout"], FIRST_EDGE_S, PERIOD_S, moment)


def rest_ripple(baseline_file, cycles=RIPPLE_CYCLES):
    baseline = read_wrdata(baseline_file, ["iout"])
    return ripple(baseline["x"], baseline["iout"], FIRST_EDGE_S, PERIOD_S, cycles)


def error_pct(model, transistors):
    if transistors == 0:
        raise MeasureError("the transistors show no incremental current")
    return abs(model - transistors) / abs(transistors) * 100


def model_gain(root):
    """The model's -200 fF gain at the corner, its parameters simulated first."""
    folder = root / "model"
    folder.mkdir(parents=True, exist_ok=True)
    overrides = corner_parameters(root, folder)
    gain, _, _ = step_gain(model_step(folder, overrides, MODEL_STEP_FF), model_step(folder, overrides, 0.0),
                           MODEL_STEP_FF, window=None)
    return gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="step figures of transistors and model at one corner")
    parser.add_argument("--deck", default="benches/step.sp")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not options.folder:
        raise MeasureError("no folder for the runs")
    root = Path(options.folder)
    root.mkdir(parents=True, exist_ok=True)

    # The transistor runs take longest, so they start first; the model runs beside them.
    settings = [f"dstep={step_ff:g}f" for _, step_ff in TRANSISTOR_STEPS] + ["tstep=1,fine=1"]
    with open(root / "transistors.log", "w") as log:
        transistors = subprocess.Popen([sys.executable, "-m", "meas.variants", options.deck, *settings,
                                        "--folder", str(root)], stdout=log, stderr=subprocess.STDOUT)
        try:
            model, model_error = model_gain(root), None
        except (MeasureError, ValueError, KeyError, OSError) as error:
            model, model_error = None, error
        except BaseException:
            transistors.kill()
            raise
        transistors.wait()
    if transistors.returncode:
        also = f"; the model's step failed too: {model_error}" if model_error else ""
        raise MeasureError(f"the transistor step runs failed, see {root / 'transistors.log'}{also}")

    gains = {}
    for variant, step_ff in TRANSISTOR_STEPS:
        gains[step_ff], drift, rest = step_gain(root / variant / "step.txt", root / BASELINE / "step.txt", step_ff)
        print(f"drift_na_per_ff = {drift:.4g}")
        print(f"gain_na_per_ff = {gains[step_ff]:.4g}")
        print(f"rest_ua = {rest * 1e6:.4g}")
        print(f"rest_cycle_mean_ua = {rest_cycle_mean(root / variant / 'step.txt') * 1e6:.4g}")
    print(f"iout_ripple_na = {rest_ripple(root / BASELINE / 'step.txt') * 1e9:.4g}")
    if model_error is not None:
        raise MeasureError(f"the model's step failed: {model_error}")
    print(f"model_step_na_per_ff = {model:.4g}")
    print(f"transistor_step_na_per_ff = {gains[MODEL_STEP_FF]:.4g}")
    print(f"error_pct = {error_pct(model, gains[MODEL_STEP_FF]):.3g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"step: {error}")
