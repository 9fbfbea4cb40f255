"""Largest capacitor spread inside each filter stage, read from a SPICE netlist.

MIM instances between the same two nets are one capacitor. Values use the kit's nominal
area capacitance and width bias, which cancel to first order in a ratio.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import MeasureError

MIM = "sky130_fd_pr__cap_mim_m3_1"
AREA_F_PER_UM2 = 2.0e-15
WIDTH_BIAS_UM = 0.15


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def number(word, line):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u|um)?", word.lower())
    if not match:
        raise MeasureError(f"cannot read the size {word!r} in: {line}")
    return float(match[1])


def capacitors(lines):
    """{(net, net): farads} of the MIM capacitors in one subcircuit."""
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or MIM not in (word.lower() for word in words):
            continue
        nets = words[1:3]
        sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        if "w" not in sizes or "l" not in sizes or "m" in sizes or "mult" in sizes:
            raise MeasureError(f"a MIM capacitor needs w and l, and no m or mult: {line}")
        value = AREA_F_PER_UM2 * (number(sizes["w"], line) + WIDTH_BIAS_UM) * (number(sizes["l"], line) + WIDTH_BIAS_UM)
        key = tuple(sorted(net.lower() for net in nets))
        found[key] = found.get(key, 0.0) + value
    return found


def spread(netlist_text, cell):
    table = subcircuits(netlist_text)
    if cell.lower() not in table:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    values = capacitors(table[cell.lower()])
    if len(values) < 2:
        raise MeasureError(f"{cell} has fewer than two MIM capacitors")
    return max(values.values()) / min(values.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest capacitor ratio of each filter stage")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(argv)
    if not options.netlist or not Path(options.netlist).is_file():
        raise MeasureError(f"no netlist at {options.netlist!r}")
    text = Path(options.netlist).read_text()
    for cell in options.cells:
        print(f"* {cell}")
        print(f"max_ratio = {spread(text, cell):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ratios: {error}")
