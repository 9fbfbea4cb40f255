import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasureError
from .chain import average as chain_average
from .ratios import capacitors, logical_lines, subcircuits
from .spicedata import read_wrdata
from .variants import check, expand, write_variant

BENCHES = Path("benches/model")
PERIOD = 100e-6
READ_WINDOW = (79.8e-6, 99.8e-6)  # end of s1 in the block benches
HOLD_WINDOW = (129.8e-6, 149.8e-6)  # end of the next s2, where the output mirror holds what s1 gave it
VREF = 0.6
OTA_SIZES = ("ktail", "ksrc", "win", "lin")
OTA_STAGES = {"gs": "gain_stage", "lp": "lowpass", "hp": "highpass"}
STEP_V = 5e-3

# Capacitors by the nets of their plates, as the cells name them. Wire loads between the same
# nets count too. The damping capacitors (damp, cd_a) are only a check here, because the model
# takes them from each stage's settled gain with the junctions of their switches.
CAPACITORS = {
    "gs_cs_ff": ("gain_stage", [("top", "bot")]),
    "gs_cf_ff": ("gain_stage", [("sum", "out")]),
    "gs_cd_ff": ("gain_stage", [("damp", "vss")]),
    "lp_cin_ff": ("lowpass", [("cin_a", "cin_b")]),
    "lp_ci_ff": ("lowpass", [("x", "out")]),
    "lp_cd_ff": ("lowpass", [("cd_a", "cd_b")]),
    "hp_c1_ff": ("highpass", [("in", "x")]),
    "hp_ci_ff": ("highpass", [("x", "out")]),
    "hp_cr_ff": ("highpass", [("cr_a", "cr_b")]),
    "os_cs_ff": ("output_stage", [("y", "cs_b")]),
    "os_cf_ff": ("output_stage", [("x", "n")]),
    "os_cv_ff": ("output_stage", [("cv_a", "cv_b")]),
    "os_cd_ff": ("output_stage", [("cd_a", "cd_b"), ("cd_a", "vss")]),
    "os_cd_swing_ff": ("output_stage", [("cd_a", "cd_b")]),
    "os_cx_ff": ("output_stage", [("x", "vcm")]),
}

# Comparator ramps of 41 strobes: a coarse one, then a fine one across the flip it found
COARSE_FROM, COARSE_STEP = -20e-3, 1e-3
FINE_SPAN, FINE_STEP = 2e-3, 0.05e-3
STROBES = 41
STROBE_READ = 1.2e-6
MIXED_BAND = 1e-3


# NETLIST

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def wire_loads(lines):
    """{(net, net): farads} of the plain capacitors in one subcircuit."""
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnu]?)f?", words[3].lower())
        if not match:
            raise MeasureError(f"cannot read the capacitor {line!r}")
        key = tuple(sorted((words[1].lower(), words[2].lower())))
        found[key] = found.get(key, 0.0) + float(match[1]) * SCALE.get(match[2], 1.0)
    return found


def capacitor_params(netlist):
    cells = subcircuits(netlist)
    found = {}
    for name, (cell, pairs) in CAPACITORS.items():
        if cell not in cells:
            raise MeasureError(f"the netlist has no .subckt {cell}")
        values = capacitors(cells[cell])
        loads = wire_loads(cells[cell])
        total = 0.0
        for pair in pairs:
            key = tuple(sorted(pair))
            if key not in values:
                raise MeasureError(f"{cell} has no MIM capacitor between {pair[0]} and {pair[1]} ({name})")
            total += values[key] + loads.get(key, 0.0)
        found[name] = total * 1e15
    return found


def ota_defaults(netlist):
    for line in logical_lines(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "ota":
            return dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    raise MeasureError("the netlist has no .subckt ota")


def ota_sizes(netlist, cell):
    """{size: value} of the one ota instance in cell, with the defaults filled in."""
    cells = subcircuits(netlist)
    if cell not in cells:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    found = [line for line in cells[cell]
             if line.split()[0].lower().startswith("x") and [w for w in line.lower().split() if "=" not in w][-1] == "ota"]
    if len(found) != 1:
        raise MeasureError(f"{cell} has {len(found)} ota instances, expected one")
    given = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[0].lower()))
    unknown = set(given) - set(OTA_SIZES)
    if unknown:
        raise MeasureError(f"{cell}'s ota sets {', '.join(sorted(unknown))}, which the follower bench does not pass on")
    sizes = ota_defaults(netlist)
    sizes.update(given)
    return {size: sizes[size] for size in OTA_SIZES}


def resistor_chain(body):
    """Line numbers of the res_high_po segments in series from n to vss, n's end first."""
    segments = {}
    for number, line in enumerate(body):
        words = line.lower().split()
        if any(word.startswith("sky130_fd_pr__res_high_po") for word in words) and words[1] != words[2]:
            segments[number] = (words[1], words[2])
    chain, net = [], "n"
    while net != "vss":
        touching = [number for number, ends in segments.items() if net in ends and number not in chain]
        if len(touching) != 1:
            raise MeasureError(f"output_stage has {len(touching)} res_high_po on {net} where the resistor from n to "
                               "vss should go on, expected one")
        chain.append(touching[0])
        near, far = segments[touching[0]]
        net = far if near == net else near
    return chain


def probed_output_stage(netlist):
    """output_stage as output_stage_probe, with a 0 V source vr in series with its resistor to vss.

    The resistor may be drawn as segments in series, so vr goes at n's end of the chain.
    """
    lines = logical_lines(netlist)
    start = next((n for n, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+output_stage\s", line)), None)
    if start is None:
        raise MeasureError("the netlist has no .subckt output_stage")
    end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        raise MeasureError(".subckt output_stage has no .ends")
    body = lines[start + 1:end]
    if any(re.search(r"(?i)(^|\s)(n_r|vr)(\s|$)", line) for line in body):
        raise MeasureError("output_stage already has a net n_r or an element vr")
    first = resistor_chain(body)[0]
    words = body[first].split()
    terminal = 1 if words[1].lower() == "n" else 2
    words[terminal] = "n_r"
    body[first] = " ".join(words)
    header = lines[start].split()
    header[1] = "output_stage_probe"
    return [" ".join(header), *body, "vr n n_r 0", ".ends output_stage_probe"]


# READING THE RUNS

def at(data, name, time):
    scale = data["x"]
    if not scale[0] <= time <= scale[-1]:
        raise MeasureError(f"{name} is read at {time:.4g} s, outside the run ({scale[0]:.4g} to {scale[-1]:.4g} s)")
    return float(np.interp(time, scale, data[name]))


def average(data, name, start, stop):
    """Time average of one vector of a wrdata table over [start, stop]."""
    return chain_average(data["x"], data[name], start, stop)


def follower(step, vin, vout, label):
    """(offset, A0) of a unity follower from a DC sweep of its input over -step, 0 and +step."""
    if len(step) != 3 or not np.allclose(step, [-STEP_V, 0, STEP_V], atol=1e-9):
        raise MeasureError(f"{label}: the sweep is {list(step)}, not -5, 0 and +5 mV")
    error = vout - vin
    slope = (error[2] - error[0]) / (vin[2] - vin[0])
    if not -1 < slope < 0:
        raise MeasureError(f"{label}: the output moves {1 + slope:.4g} times the input, so the loop does not follow")
    return float(error[1]), float(-1 / slope - 1)


def parse_dc(path, os_shift):
    names = ["vcm", "gs_in", "gs_out", "lp_in", "lp_out", "hp_in", "hp_out", "os_x", "os_n", "iout"]
    data = read_wrdata(path, names)
    found = {"vcm_v": float(data["vcm"][1])}
    for stage in OTA_STAGES:
        found[f"{stage}_offset_v"], found[f"{stage}_a0"] = follower(data["x"], data[f"{stage}_in"], data[f"{stage}_out"], stage)

    # n follows vcm - os_shift + step, and n - that = x - vcm.
    target = data["vcm"] - os_shift + data["x"]
    found["os_offset_v"], found["os_a0"] = follower(data["x"], target, data["os_n"], "os")
    return found


def parse_charge_amp(path):
    data = read_wrdata(path, ["ca_out", "vcm"])

    def read(cycle):
        start, stop = (cycle * PERIOD + time for time in READ_WINDOW)
        return average(data, "ca_out", start, stop) - average(data, "vcm", start, stop)

    zero, minus, plus = read(1), read(2), read(3)
    code32, code0, code63, code32_cal = read(5), read(6), read(7), read(8)
    gain = (plus - minus) / 200
    if abs(gain) < 1e-6:
        raise MeasureError(f"the C-to-V gain is {gain * 1e3:.3g} mV/fF, so the sensor did not reach ca_out")
    return {
        "cv_gain_v_per_ff": gain,
        "ca_offset_v": zero,
        "trim_unit_ff": (code63 - code0) / 63 / gain,
        "trim_half_ff": (code32_cal - code32) / gain,
        "cal_offset_v": code32,
    }


def held_levels(data, names, window=READ_WINDOW):
    """Rest, high and low readings in the window of cycles 6, 10 and 14, as the macro's step is read."""
    windows = {"rest": 6, "high": 10, "low": 14}
    return {key: {name: average(data, name, *(cycle * PERIOD + time for time in window)) for name in names}
            for key, cycle in windows.items()}


def parse_gain_stage(path):
    level = held_levels(read_wrdata(path, ["in", "out"]), ("in", "out"))
    high, low = level["high"], level["low"]
    if abs(high["out"] - low["out"]) < 1e-3:
        raise MeasureError("the gain stage's output did not follow the input")
    return {"gs_gain": (high["out"] - low["out"]) / (high["in"] - low["in"])}


def parse_output_stage(path):
    data = read_wrdata(path, ["in", "n", "ir", "iout"])
    level = held_levels(data, ("in", "n", "ir"))
    for key, value in held_levels(data, ("iout",), HOLD_WINDOW).items():
        level[key].update(value)
    high, low, rest = level["high"], level["low"], level["rest"]
    if abs(high["n"] - low["n"]) < 1e-3 or abs(high["ir"] - low["ir"]) < 1e-10:
        raise MeasureError("node n or the resistor's current did not follow the input")
    return {
        "os_n_rest_v": rest["n"],
        "os_gain": (high["n"] - low["n"]) / (high["in"] - low["in"]),
        "vi_rest_a": rest["ir"],
        "vi_gm_s": (high["ir"] - low["ir"]) / (high["n"] - low["n"]),
        "mirror_ratio": (high["iout"] - low["iout"]) / (high["ir"] - low["ir"]),
        "iout_rest_a": rest["iout"],
    }


def parse_comparator(path, ramp_from, ramp_step, vdd):
    """(flip, polarity, band) along one ramp of the input above vcm.

    Near the flip the latch can land either way from one strobe to the next, so the flip is
    placed where a clean step would give as many low decisions as the ramp did, and band is
    the span over which the decisions are mixed.
    """
    data = read_wrdata(path, ["cmp", "inp", "vcm"])
    high = [at(data, "cmp", strobe * PERIOD + STROBE_READ) > vdd / 2 for strobe in range(STROBES)]
    span = f"{ramp_from * 1e3:.3g} to {(ramp_from + (STROBES - 1) * ramp_step) * 1e3:.3g} mV"
    if high[0] == high[-1]:
        raise MeasureError(f"the comparator decided {'high' if high[0] else 'low'} at both ends of the ramp ({span})")
    below = [strobe for strobe in range(STROBES) if high[strobe] == high[0]]
    above = [strobe for strobe in range(STROBES) if high[strobe] != high[0]]
    band = max(0, below[-1] - above[0]) * ramp_step
    if band > MIXED_BAND:
        raise MeasureError(f"the comparator's decisions are mixed over {band * 1e3:.3g} mV of the ramp ({span})")
    flip = ramp_from + (len(below) - 0.5) * ramp_step
    return flip, -1 if high[0] else 1, band


def damping(found):
    """Each damping capacitor as the stage's settled gain shows it, with its switches' junctions.

    Cd returns the old output to the summing node, so whatever else on its plate follows the
    output acts as more Cd and sets the DC gain, Cs over Cd, and the memory (Cf - Cd)/Cf.
    """
    gain_stage = (found["gs_cs_ff"] / found["gs_gain"] - found["gs_cs_ff"] / found["gs_a0"]) / (1 + 1 / found["gs_a0"])
    loop = sum(found[f"os_{name}_ff"] for name in ("cf", "cs", "cv", "cx")) / found["os_a0"]
    hold = (found["os_cs_ff"] / abs(found["os_gain"]) - loop) / (1 + 1 / found["os_a0"])
    for name, value, drawn in (("gs", gain_stage, found["gs_cd_ff"]), ("os", hold, found["os_cd_ff"])):
        if not 0.9 * drawn < value < 1.1 * drawn:
            raise MeasureError(f"the {name} stage's gain gives a damping capacitor of {value:.4g} fF, "
                               f"against {drawn:.4g} fF drawn")
    return {"gs_damping_ff": gain_stage, "os_damping_ff": hold}


# RUNS

def run(folder, header, netlist, body, settings):
    deck = write_variant(folder, header, netlist, body, settings)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, cwd=folder,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    check(folder, done.returncode)
    return folder


def comparator_runs(folder, header, netlist, body, vdd):
    """The coarse ramp finds the flip, and the fine one resolves it."""
    ramp_from, ramp_step = COARSE_FROM, COARSE_STEP
    for name in ("coarse", "fine"):
        settings = [("ramp_from", f"{ramp_from:.6g}"), ("ramp_step", f"{ramp_step:.6g}")]
        data = run(folder / name, header, netlist, body, settings) / "comparator.txt"
        flip, polarity, band = parse_comparator(data, ramp_from, ramp_step, vdd)
        ramp_from, ramp_step = flip - FINE_SPAN / 2, FINE_STEP
    print(f"params: comparator decisions mixed over {band * 1e3:.2f} mV of the fine ramp")
    return {"cmp_offset_v": flip, "cmp_polarity": float(polarity)}


def measure(header, netlist_path, folder, root, vdd):
    netlist = netlist_path.read_text()
    found = capacitor_params(netlist)
    probe = probed_output_stage(netlist)
    os_shift = vdd / 2 - VREF / 2
    dc_settings = [(f"{stage}_{size}", value) for stage, cell in OTA_STAGES.items()
                   for size, value in ota_sizes(netlist, cell).items()]
    dc_settings.append(("os_shift", f"{os_shift:.6g}"))
    body = {name: expand(root / BENCHES / f"{name}.sp", root)
            for name in ("dc", "charge_amp", "gain_stage", "output_stage", "comparator")}

    def dc():
        return parse_dc(run(folder / "dc", header, netlist_path, probe + body["dc"], dc_settings) / "dc.txt", os_shift)

    def charge_amp():
        return parse_charge_amp(run(folder / "charge_amp", header, netlist_path, body["charge_amp"], []) / "charge_amp.txt")

    def gain_stage():
        return parse_gain_stage(run(folder / "gain_stage", header, netlist_path, body["gain_stage"], []) / "gain_stage.txt")

    def output_stage():
        folder_run = run(folder / "output_stage", header, netlist_path, probe + body["output_stage"], [])
        return parse_output_stage(folder_run / "output_stage.txt")

    def comparator():
        return comparator_runs(folder / "comparator", header, netlist_path, body["comparator"], vdd)

    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {job.__name__: pool.submit(job) for job in (dc, charge_amp, gain_stage, output_stage, comparator)}
    for future in futures.values():
        if future.exception() and not isinstance(future.exception(), MeasureError):
            raise future.exception()
    failed = [f"{name}: {future.exception()}" for name, future in futures.items() if future.exception()]
    if failed:
        raise MeasureError("; ".join(failed))
    for future in futures.values():
        found.update(future.result())
    found.update(damping(found))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="parameters of the real-number model from block simulations at one corner")
    parser.add_argument("output", help="JSON file to write")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv)
    for what in ("header", "netlist"):
        if not getattr(options, what) or not Path(getattr(options, what)).is_file():
            raise MeasureError(f"no {what} file at {getattr(options, what)!r}")
    if not options.folder:
        raise MeasureError("no folder for the runs")
    if options.vdd is None:
        raise MeasureError("no supply voltage (SIGNOFF_VDD or --vdd)")
    found = measure(Path(options.header).resolve(), Path(options.netlist).resolve(), Path(options.folder).resolve() / "params",
                    Path(options.root).resolve(), float(options.vdd))
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasureError("a parameter is not finite")
    for name, value in found.items():
        print(f"params: {name} {value:.6g}")
    Path(options.output).write_text(json.dumps(found, indent=2) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_params: {error}")
