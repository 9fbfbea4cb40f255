"""Writes doc/datasheet.md: the hand-written parts from a template and the table of every row
from signoff's spec/table.md of one run, each row with the source of its figure.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import MeasureError

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MARKER = "<!-- rows -->"


def load_config(path):
    """Rows and benches of a configuration and the files it includes."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    specs, benches = list(config.get("spec", [])), list(config.get("bench", []))
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(Path(name))
        specs += included["spec"]
        benches += included["bench"]
    library = config.get("library", {})
    cells = library.get("cells", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    if "layout" in library:
        drawn |= set(cells)
    for name in [includes] if isinstance(includes, str) else includes:
        drawn |= load_config(Path(name))["drawn"]
    return {"spec": specs, "bench": benches, "library": library, "cells": list(cells), "drawn": drawn}


def cells_of(line):
    """Cells of a Markdown table row; an escaped bar stays inside its cell."""
    inner = line.strip().removeprefix("|").removesuffix("|")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries keyed by its column names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no rows")
    header = cells_of(lines[0])
    if header != COLUMNS:
        raise MeasureError(f"{path}: unexpected columns {header}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = cells_of(line)
        if len(cells) != len(COLUMNS) or not line.lstrip().startswith("|"):
            raise MeasureError(f"{path}:{number}: not a row of {len(COLUMNS)} cells")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def held_cells(bench, cells):
    """The library cells that a bench simulates: its deck's, or the cells its command lists."""
    if "deck" in bench:
        text = Path(bench["deck"]).read_text()
        if "canal.spice" in text:
            return set(cells)
        return {cell for cell in cells if re.search(rf"\b{cell}\b", text)}
    listed = bench.get("cell", [])
    return set([listed] if isinstance(listed, str) else listed)


def transistors(held, drawn):
    extracted = sorted(held & drawn)
    if not extracted:
        return "schematic"
    words = f"extracted {' and '.join(extracted)}"
    return f"{words}, other blocks schematic" if held - drawn - {"ota"} else words


def source_of(spec, benches, cells, drawn):
    """Where a row's figure comes from: the model, the RTL, the routed logic, or transistors."""
    bench_name = spec["figure"].split(".")[0]
    if bench_name in ("logic", "flow"):
        return "RTL in Icarus Verilog" if bench_name == "logic" else "routed logic (OpenROAD, sky130hd)"
    bench = benches.get(bench_name)
    if bench is None:
        raise MeasureError(f"row {spec['name']}: no bench {bench_name}")
    held = transistors(held_cells(bench, cells), drawn)
    if spec["figure"] == "step.error_pct":
        return f"model against transistors ({held})"
    if bench_name == "model":
        return f"model, with parameters from block simulations ({held})"
    return f"transistors, {held}"


def table_rows(rows, config):
    by_about = {}
    for spec in config["spec"]:
        if spec.get("about") in by_about:
            raise MeasureError(f"rows {by_about[spec['about']]['name']} and {spec['name']} share their words")
        by_about[spec.get("about")] = spec
    benches = {bench["name"]: bench for bench in config["bench"]}
    lines = ["| row | what | limit | figure | corners | least to greatest | status | source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        spec = by_about.get(row["Row"])
        if spec is None:
            raise MeasureError(f"no row of the configuration reads {row['Row']!r}")
        figure = f"{row['Worst']} {row['Unit']}".strip()
        spread = f"{row['Least']} to {row['Greatest']}" if row["Least"] != row["Greatest"] else row["Least"]
        cells = [spec["name"], row["Row"], row["Limit"] or "printed", figure, row["Where"], spread, row["Status"],
                 source_of(spec, benches, config["cells"], config["drawn"])]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from a template and signoff's spec tables")
    parser.add_argument("template")
    parser.add_argument("output")
    parser.add_argument("--table", action="append", required=True, metavar="CONFIG:TABLE",
                        help="a configuration and the spec/table.md of its run")
    parser.add_argument("--run", required=True, help="words naming the run, for the table's heading")
    options = parser.parse_args(argv)
    template = Path(options.template).read_text()
    if template.count(MARKER) != 1:
        raise MeasureError(f"{options.template}: needs exactly one {MARKER}")
    block = [f"Generated by meas/datasheet.py from signoff's spec/table.md of {options.run}.", ""]
    for item in options.table:
        config_path, table_path = item.split(":", 1)
        config = load_config(config_path)
        block += [f"From `{config_path}`:", "", *table_rows(read_table(table_path), config), ""]
    Path(options.output).write_text(template.replace(MARKER, "\n".join(block).rstrip() + "\n"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
