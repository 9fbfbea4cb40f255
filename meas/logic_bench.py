"""Control logic around the real-number model: self-checking cases and the power-on reset test.

A named check fails once in its case, whether it missed at one edge or at many, and a check that
applies to the case but was never evaluated fails too.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasureError

CONTROL = "rtl/control.sv"
SOURCES = [CONTROL, *sorted(str(path) for path in Path("rtl/model").glob("*.sv")), "benches/model/model_clocks.sv"]
LOGIC_BENCH = "benches/logic/logic_tb.sv"
RESET_BENCH = "benches/logic/reset_tb.sv"
MAX_JOBS = 3

# The model's C-to-V gain, used only to place the offsets. Each case prints the offset that the
# bench works out from the model's own parameters, and a case that lands elsewhere cannot run.
CV_GAIN_V_PER_FF = -2.4e-4
OFFSET_TOLERANCE_FF = 1e-3

# SAR OFFSETS, fF of sensor capacitance
# Codes 0 to 63 cancel offsets from -217 to +224 fF. The boundaries are 3.5 fF either side of
# a code's own offset, and each is tried 0.25 fF to both sides.
SPREAD_FF = [-230.0, -221.3, -200.0, -175.5, -150.2, -123.4, -100.0, -77.7, -50.0, -31.4, -10.6, -3.2,
             0.0, 2.9, 12.3, 33.3, 51.8, 75.0, 99.9, 125.6, 149.1, 177.0, 203.3, 230.0]
BOUNDARY_FF = [-213.5, -115.5, -31.5, -3.5, 3.5, 66.5, 157.5, 220.5]
BOUNDARY_STEP_FF = 0.25
BEYOND_FF = [-300.0, -260.0, 260.0, 300.0]

# pd raised during the search (bit 3, and the last trial) and released 20 us after a rising edge
PD_AGAIN = [("pd_bit3", -47.2, 1020e3, 350e3), ("pd_last_trial", 151.3, 1580e3, 290e3)]
CAL_OFF_FF = [0.0, 120.0]

SEEDS = list(range(1, 21))
RESET_OUTPUTS = ["ready", "exc", "cal", "rst_lp", "rst_hp", "cr", "trim", "model_ready", "iout", "iout_refreshed"]

FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


@dataclass
class Case:
    name: str
    offset_ff: float
    overrides: dict = field(default_factory=dict)


@dataclass
class Check:
    name: str
    evaluations: int
    misses: int
    first_miss: str = ""

    @property
    def failed(self):
        return self.misses > 0 or self.evaluations == 0


def offset_name(offset_ff):
    sign = "m" if offset_ff < 0 else "p"
    return f"{sign}{abs(offset_ff):.2f}".replace(".", "_")


def logic_cases():
    def offset_case(name, offset_ff, **overrides):
        return Case(name, offset_ff, {"CAL_OFFSET_V": offset_ff * CV_GAIN_V_PER_FF, **overrides})

    offsets = sorted({*SPREAD_FF, *BEYOND_FF,
                      *(edge + way * BOUNDARY_STEP_FF for edge in BOUNDARY_FF for way in (-1, 1))})
    cases = [offset_case(f"sar_{offset_name(offset)}", offset) for offset in offsets]
    cases += [offset_case(f"cal_off_{offset_name(offset)}", offset, CAL_EN="1'b0") for offset in CAL_OFF_FF]
    cases += [offset_case(name, offset, PD_AGAIN_NS=at, PD_AGAIN_FOR_NS=hold) for name, offset, at, hold in PD_AGAIN]
    return cases


# RUNS

def compile_bench(top, bench, overrides, image):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value!r}" if isinstance(value, float) else f"-P{top}.{name}={value}"
                for name, value in overrides.items()]
    result = subprocess.run([*command, *SOURCES, bench], capture_output=True, text=True)
    if result.returncode:
        raise MeasureError(f"iverilog failed on {image.stem}: {result.stderr.strip()[:2000]}")


def run_vvp(image, *args, log):
    result = subprocess.run(["vvp", "-n", str(image), "-none", *args], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"error|fatal", result.stderr, re.IGNORECASE):
        raise MeasureError(f"vvp failed on {image.stem}: {(result.stdout + result.stderr).strip()[-2000:]}")
    return result.stdout


# PARSING

def _integers(words, line):
    try:
        return [int(word) for word in words]
    except ValueError:
        raise MeasureError(f"cannot read {line!r}") from None


def read_case(text):
    """Offset and checks of one logic_tb run, from its output."""
    offset_ff = None
    checks = {}
    first_miss = {}
    summary = None
    for line in text.splitlines():
        words = line.split()
        if not words or FINISH_LINE.match(line):
            continue
        if words[0] == "case" and len(words) == 5 and words[1] == "offset_ff" and words[3] == "expected_code":
            if offset_ff is not None:
                raise MeasureError("the bench printed its case twice")
            try:
                offset_ff = float(words[2])
            except ValueError:
                raise MeasureError(f"cannot read {line!r}") from None
        elif words[0] == "miss" and len(words) >= 3:
            first_miss.setdefault(words[1], line.split(":", 1)[-1].strip())
        elif words[0] == "check" and len(words) == 4:
            evaluations, misses = _integers(words[2:], line)
            if words[1] in checks:
                raise MeasureError(f"the bench printed check {words[1]} twice")
            checks[words[1]] = Check(words[1], evaluations, misses)
        elif words[0] == "summary" and len(words) == 3:
            if summary is not None:
                raise MeasureError("the bench printed two summaries")
            summary = _integers(words[1:], line)
        else:
            raise MeasureError(f"cannot read {line!r}")
    if summary is None:
        raise MeasureError("the bench printed no summary")
    if offset_ff is None:
        raise MeasureError("the bench printed no case line")
    if summary[0] != len(checks) or summary[1] != sum(check.failed for check in checks.values()):
        raise MeasureError(f"the summary {summary} does not match the {len(checks)} checks printed")
    for name, message in first_miss.items():
        if name not in checks or not checks[name].misses:
            raise MeasureError(f"a miss of {name} that its check line does not count")
        checks[name].first_miss = message
    return offset_ff, list(checks.values())


def read_reset(text):
    """Start, deposited registers and the outputs that are wrong, from one reset_tb run."""
    deposited = None
    outputs = []
    summary = None
    for line in text.splitlines():
        words = line.split()
        if not words or FINISH_LINE.match(line):
            continue
        if words[0] == "deposited" and len(words) % 2 == 1:
            if deposited is not None:
                raise MeasureError("the bench deposited twice")
            deposited = set(words[1::2])
        elif words[0] == "output" and len(words) == 5 and words[4] in ("ok", "bad"):
            outputs.append((words[1], words[2], words[3], words[4] == "bad"))
        elif words[0] == "reset_summary" and len(words) == 3:
            if summary is not None:
                raise MeasureError("the bench printed two summaries")
            summary = _integers(words[1:], line)
        else:
            raise MeasureError(f"cannot read {line!r}")
    if summary is None:
        raise MeasureError("the reset bench printed no summary")
    start, bad_count = summary
    if [name for name, *_ in outputs] != RESET_OUTPUTS:
        raise MeasureError(f"the reset bench judged {[name for name, *_ in outputs]}, not {RESET_OUTPUTS}")
    bad = [(name, value, expected) for name, value, expected, wrong in outputs if wrong]
    if bad_count != len(bad):
        raise MeasureError(f"the reset summary counts {bad_count} outputs, the lines {len(bad)}")
    if (deposited is None) != (start == 0):
        raise MeasureError(f"start {start} {'deposited' if start == 0 else 'did not deposit'} register values")
    return start, deposited, bad


def registers(source):
    """Names that the logic assigns with <=, which are its registers."""
    names = set()
    for line in source.splitlines():
        line = line.split("//", 1)[0]
        for match in re.finditer(r"(?:^|\belse\s+|\)\s*)(\w+)\s*(?:\[[^\]]*\]\s*)?<=", line.strip()):
            names.add(match.group(1))
    return names


# CASES

def logic_case(folder, case):
    image = folder / f"{case.name}.vvp"
    compile_bench("logic_tb", LOGIC_BENCH, case.overrides, image)
    offset_ff, checks = read_case(run_vvp(image, log=folder / f"{case.name}.log"))
    if abs(offset_ff - case.offset_ff) > OFFSET_TOLERANCE_FF:
        raise MeasureError(f"{case.name}: the bench sees {offset_ff:g} fF, not {case.offset_ff:g} fF, "
                           "so the model's C-to-V gain is not the one the offsets assume")
    return checks


def reset_start(folder, image, seed, expected_registers):
    start, deposited, bad = read_reset(run_vvp(image, f"+seed={seed}", log=folder / f"reset_{seed}.log"))
    if start != seed:
        raise MeasureError(f"the reset run of seed {seed} reports start {start}")
    if deposited is not None and deposited != expected_registers:
        raise MeasureError(f"the reset bench deposits {sorted(deposited)}, and control's registers are "
                           f"{sorted(expected_registers)}")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="control logic bench and reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, at most {MAX_JOBS}")
    options = parser.parse_args(argv)
    if not options.folder:
        raise MeasureError("no folder for the runs")
    if not 1 <= options.jobs <= MAX_JOBS:
        raise MeasureError(f"--jobs must be 1 to {MAX_JOBS}")
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)

    expected_registers = registers(Path(CONTROL).read_text())
    if not expected_registers:
        raise MeasureError(f"no registers found in {CONTROL}")
    cases = logic_cases()
    reset_image = folder / "reset_tb.vvp"
    compile_bench("reset_tb", RESET_BENCH, {}, reset_image)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda case: logic_case(folder, case), cases))
        resets = list(pool.map(lambda seed: reset_start(folder, reset_image, seed, expected_registers),
                               [0, *SEEDS]))

    failed = [(case.name, check) for case, checks in zip(cases, results) for check in checks if check.failed]
    print(f"failures = {len(failed)}")
    for name, check in failed:
        if check.evaluations == 0:
            print(f"{name}: {check.name} never evaluated")
        else:
            print(f"{name}: {check.name} missed {check.misses} of {check.evaluations} ({check.first_miss})")

    print(f"unknown_outputs = {sum(len(bad) for bad in resets)}")
    for seed, bad in zip([0, *SEEDS], resets):
        start = "unknown start" if seed == 0 else f"seed {seed}"
        for output, value, expected in bad:
            print(f"reset from {start}: {output} is {value}, expected {expected}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"logic: {error}")
