"""Benches at the crossings of supply, temperature, process and passives that CI does not run."""

import argparse
import importlib
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")
SOURCE = re.compile(r"Not a sign-off\. (\w+) of ")


# CONFIGURATION

def read_config(path):
    """A configuration with its includes: its own corners, and every bench and row."""
    own = tomllib.loads(Path(path).read_text())
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    includes = own.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = read_config(included)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += own.get(key, [])
    merged["own_corners"] = own.get("corner", [])
    return merged


# SIGNOFF SIM OUTPUT

def parse_output(text, bench, crossing):
    """Every figure of one bench at one crossing, as {name: [values]}, and the netlist kind."""
    figures = {}
    head = re.compile(rf"{re.escape(bench)} {re.escape(crossing)}[ :]")
    lines = [line for line in text.splitlines() if head.match(line)]
    if not lines:
        raise MeasureError(f"{bench} at {crossing}: signoff printed no figures")
    for line in lines:
        body = line.partition(": ")[2]
        for item in body.split(", "):
            match = FIGURE.fullmatch(item.strip())
            if not match:
                raise MeasureError(f"{bench} at {crossing}: {body}")
            name, first, last = match.groups()
            figures.setdefault(name, []).extend(float(value) for value in (first, last) if value)
    source = SOURCE.search(text)
    if not source:
        raise MeasureError(f"{bench} at {crossing}: signoff did not say which netlists it simulated")
    return figures, source.group(1).lower()


# JUDGING

def margin(value, row):
    """Distance inside the row's nearer limit; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def judge(values, row):
    """Worst value against a row's limits, and whether it holds (None for a printed row)."""
    if not values:
        raise MeasureError(f"no value for {row['name']}")
    if "min" not in row and "max" not in row:
        return None, None
    if any(math.isnan(value) for value in values):
        return math.nan, False
    worst = min(values, key=lambda value: margin(value, row))
    return worst, margin(worst, row) >= 0


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "printed"


def row_text(row):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if "corners" in row:
        notes.append("CI at " + ", ".join(row["corners"]))
    return row["name"] + (f" ({'; '.join(notes)})" if notes else "")


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


# RUNS

def width(bench):
    """Simulations that one run of a bench keeps going at once.

    A command of meas.variants runs one deck per group of settings. A command bench of our own
    module says how many long simulations it keeps going in its SIDE_BY_SIDE.
    """
    command = bench.get("command", "")
    match = re.search(r"meas\.variants\s+\S+((?:\s+\S+=\S+)+)", command)
    if match:
        return len(match.group(1).split())
    match = re.match(r"\s*python3\s+-m\s+meas\.(\w+)", command)
    if match:
        return getattr(importlib.import_module(f"meas.{match[1]}"), "SIDE_BY_SIDE", 1)
    return 1


def run(config, bench, crossing, out, samples):
    folder = Path(out) / bench
    folder.mkdir(parents=True, exist_ok=True)
    name = crossing["name"]

    # Each run gets its own folder, so two crossings of one bench can run side by side.
    command = ["signoff", "sim", config, bench, "--corner", name, "--at", f"vdd={crossing['vdd']}",
               "--at", f"temp={crossing['temp']}", "--samples", str(samples), "-j", "1", "--out", str(folder / name)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)


def collect(bench, crossing, out):
    """Figures of one run from its log, or the reason it gave none."""
    log = Path(out) / bench / f"{crossing}.log"
    if not log.is_file():
        return {}, None, f"{bench} at {crossing}: no log at {log}"
    try:
        figures, source = parse_output(log.read_text(), bench, crossing)
    except MeasureError as error:
        return {}, None, str(error)
    return figures, source, None


# REPORT

def report(benches, crossings, corners, results, rows, command, drawn=()):
    """The crossings table in Markdown, with every miss and failed run, and whether all held."""
    names = [crossing["name"] for crossing in crossings]
    sources = sorted({source for figures, source, error in results.values() if source})
    lines = [
        "# Benches at the crossings",
        "",
        f"Generated by `meas/crossings.py` with `{command}`. Do not edit by hand.",
        f"Every figure comes from the {' and the '.join(sources) or 'schematic'} netlists through `signoff sim`"
        + (f", except the drawn {drawn[0]}, which is simulated from its extracted layout." if len(drawn) == 1
           else f", except the drawn {' and '.join(drawn)}, which are simulated from their extracted layouts."
           if drawn else "."),
        "",
        f"CI judges the rows at its own corners ({', '.join(corners)}). These runs take each bench once to the",
        "crossings of the specification's supply, temperature, process and passive ranges that CI does not reach.",
        "Each figure is judged against every row of the locked limits that names it, including rows that CI holds",
        "at fewer corners, which the row column marks. Stretch rows gate nothing.",
        "",
        "| crossing | process | supply | temperature | resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for crossing in crossings:
        passives = crossing.get("res", "typical")
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} V | {crossing['temp']} C | {passives} |")
    lines += ["", "| bench | figure | row | limit | " + " | ".join(names) + " |", "|---" * (4 + len(names)) + "|"]

    misses, failures = [], []
    for bench in benches:
        printed = []
        for name in names:
            figures, source, error = results[bench, name]
            if error:
                failures.append(f"- {error}")
            printed += [figure for figure in figures if figure not in printed]
        if not printed:
            lines.append(f"| {bench} | | | | " + " | ".join("failed" for name in names) + " |")
        for figure in printed:
            for name in names:
                figures, source, error = results[bench, name]
                if not error and figure not in figures:
                    failures.append(f"- {bench} at {name}: no value of {figure}")
            for row in [row for row in rows if row["figure"] == f"{bench}.{figure}"] or [None]:
                cells = []
                for name in names:
                    figures, source, error = results[bench, name]
                    if error or figure not in figures:
                        cells.append("failed" if error else "none")
                        continue
                    worst, met = judge(figures[figure], row) if row else (None, None)
                    if met is None:
                        cells.append(span(figures[figure]))
                    elif met:
                        cells.append(f"{worst:.4g}")
                    else:
                        cells.append(f"**{worst:.4g} missed**")
                        kind = "stretch" if row.get("stretch") else "fewer" if "corners" in row else "every"
                        misses.append((kind, row, f"- {bench} at {name}: {figure} = {worst:.4g}, {limit_text(row)}"
                                       f" ({row['name']})"))
                described = f"{row_text(row)} | {limit_text(row)}" if row else " | "
                lines.append(f"| {bench} | {figure} | {described} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    groups = [("every", "Rows that hold at every corner:"),
              ("fewer", "Rows that CI holds at fewer corners, compared here for margin:"),
              ("stretch", "Stretch rows, which gate nothing:")]
    for kind, heading in groups:
        texts = [text for each, row, text in misses if each == kind]
        if texts:
            lines += [heading, ""] + texts + [""]
    reasons = {row["name"]: row["reason"] for kind, row, text in misses if kind == "fewer" and "reason" in row}
    if reasons:
        lines += ["The limits give these reasons for the fewer corners:", ""]
        lines += [f"- {name}: {reason}" for name, reason in reasons.items()] + [""]
    if not misses:
        lines += ["No judged figure misses its limit.", ""]
    lines += ["## Runs that failed", ""] + (failures or ["Every run gave its figures."])
    held = not failures and all(kind == "stretch" for kind, row, text in misses)
    return "\n".join(lines) + "\n", held


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches at the crossings and tabulate their figures")
    parser.add_argument("benches", nargs="*", help="default: every bench that corners bear on")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--limits", default="signoff/canal.limits.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for rows that have any")
    parser.add_argument("--no-run", action="store_true", help="tabulate the logs of an earlier run")
    options = parser.parse_args(argv)

    config = read_config(options.config)
    crossings = config["own_corners"]
    if not crossings:
        raise MeasureError(f"{options.config} adds no corners")
    known = {bench["name"]: bench for bench in config["bench"]}
    benches = options.benches or [name for name, bench in known.items() if "no_corners" not in bench]
    for bench in benches:
        if bench not in known:
            raise MeasureError(f"{options.config} has no bench {bench}")
        if "no_corners" in known[bench]:
            raise MeasureError(f"{bench} is corner-free: {known[bench]['no_corners']}")
    rows = tomllib.loads(Path(options.limits).read_text()).get("spec", [])

    # RUN AT MOST JOBS SIMULATIONS AT ONCE
    if not options.no_run:
        for size in sorted({width(known[bench]) for bench in benches}):
            group = [bench for bench in benches if width(known[bench]) == size]
            with ThreadPoolExecutor(max_workers=max(1, options.jobs // size)) as pool:
                runs = [pool.submit(run, options.config, bench, crossing, options.out, options.samples)
                        for bench in group for crossing in crossings]
                for future in runs:
                    future.result()

    # TABULATE
    results = {(bench, crossing["name"]): collect(bench, crossing["name"], options.out)
               for bench in benches for crossing in crossings}
    command = "python3 -m meas.crossings " + " ".join(benches)
    corners = [corner["name"] for corner in config["corner"] if corner not in crossings]
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    text, held = report(benches, crossings, corners, results, rows, command, drawn)
    Path(options.doc).parent.mkdir(parents=True, exist_ok=True)
    Path(options.doc).write_text(text)
    return 0 if held else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"crossings: {error}")
