"""Plots of the datasheet, from the folders of one signoff run (build/signoff/canal/spec)."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .chain import HELD_WINDOW_S, HOLD_END
from .sampling import held
from .spicedata import read_wrdata

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def need(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def response(spec, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        table = np.loadtxt(need(spec / "model" / corner / "response.txt"), ndmin=2)
        axes.semilogx(table[:, 0], table[:, 1], STYLE[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("iout amplitude (nA/fF)")
    axes.set_title("Model at real clocks, sine of 100 fF")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def step(spec, output, corner="tt"):
    plt = pyplot()
    folder = spec / "step" / corner
    model = read_wrdata(need(folder / "model" / "step.txt"), ["iout"])
    model_base = read_wrdata(need(folder / "model" / "no_step.txt"), ["iout"])
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    # Both are read at the end of s2 of every cycle, as the step measurement reads them, which
    # leaves out the transistors' switching edges and their solver ringing.
    moments = model["x"]
    axes.plot(moments * 1e3, (model["iout"] - model_base["iout"]) * 1e9, "o", markersize=2, label="model")
    step_run, base_run = (read_wrdata(need(folder / run / "step.txt"), ["iout"]) for run in ("v1", "v3"))
    moments = moments[(moments >= HELD_WINDOW_S) & (moments <= min(step_run["x"][-1], base_run["x"][-1]))]
    transistors = np.array([held(step_run["x"], step_run["iout"], moment, HELD_WINDOW_S)
                            - held(base_run["x"], base_run["iout"], moment, HELD_WINDOW_S) for moment in moments])
    axes.plot(moments * 1e3, transistors * 1e9, label="transistors")
    axes.set_xlim(3.5, 14.2)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("iout less the no-step run (nA)")
    axes.set_title(f"Step of -200 fF at 4.02 ms, scaled clocks, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def one_cycle(path, first_edge=50e-6, period=100e-6):
    """Time into the last whole sensor cycle of a run, and iout less its held value there."""
    run = read_wrdata(need(path), ["iout"])
    time, iout = run["x"], run["iout"]
    start = first_edge + (np.floor((time[-1] - first_edge) / period) - 1) * period
    inside = (time >= start) & (time <= start + period)
    value = held(time, iout, start + HOLD_END * period, HELD_WINDOW_S)
    return (time[inside] - start) * 1e6, (iout[inside] - value) * 1e9


def ripple(spec, output, before=None, corner="tt", labels=("before", "as built")):
    """iout over one sensor cycle at rest, from the step bench's no-step run, and from an earlier one."""
    plt = pyplot()
    runs = [(labels[1], spec / "step" / corner / "v3" / "step.txt")]
    if before is not None:
        runs.insert(0, (labels[0], Path(before)))
    figure, panels = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.2), dpi=100, squeeze=False)
    for axes, (label, path) in zip(panels[0], runs):
        moments, departure = one_cycle(path)
        axes.plot(moments, departure, linewidth=0.8)
        axes.set_xlabel("time after clk_s rises (us)")
        axes.set_title(f"{label}, {corner}", fontsize=9)
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("iout less its held value (nA)")
    figure.tight_layout()
    figure.savefig(output)


def trim(spec, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        table = np.loadtxt(need(spec / "trim" / corner / "trim_codes.txt"), skiprows=1, ndmin=2)
        if table.shape != (64, 2):
            raise MeasureError(f"trim {corner}: expected 64 codes")
        axes.plot(table[:, 0], table[:, 1], STYLE[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trim referred to the sensor (fF)")
    axes.set_title("Trim array against code, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from one signoff run")
    parser.add_argument("spec", help="the run's spec folder, build/signoff/canal/spec")
    parser.add_argument("--folder", default="doc")
    parser.add_argument("--before", help="the no-step run (step.txt) of an earlier step bench, for the ripple plot")
    parser.add_argument("--before-label", default="before", help="title of the earlier run's panel")
    options = parser.parse_args(argv)
    spec, folder = Path(options.spec), Path(options.folder)
    response(spec, folder / "model-response.png")
    step(spec, folder / "model-step.png")
    trim(spec, folder / "trim.png")
    ripple(spec, folder / "iout-ripple.png", options.before, labels=(options.before_label, "as built"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"figures: {error}")
