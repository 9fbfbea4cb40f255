"""Loop gain of every OTA in each phase's feedback network, from the netlist under test.

Each case in the table instantiates one block with its phases held static, and breaks the
loop inside the block: the OTA input to which the feedback returns is moved to a new net,
and a series source (DC 0, AC 1) joins it to the net it had. A very large inductor from a
node of the loop (the OTA output, or node N of the V-to-I) to the broken input, in series
with a DC shift, closes the loop for the operating point alone and sets where it sits, where
the phase's own network has no DC path (dc_from names that node, "out" for the OTA output).
The loop gain is the return ratio of the OTA's differential input, so a path from the output
back to the other input (through capacitors on vcm) is counted with its own sign.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import MeasureError
from .loop import loop_gain, phase_margin
from .ratios import logical_lines
from .spicedata import read_wrdata

OTA_PORTS = ["out", "inp", "inn", "ib", "pd", "pdb", "vdd", "vss"]


def broken_cell(netlist, cell, instance, port, dc_from, dc_shift):
    """The netlist with cell's .subckt renamed CELL_brk and its loop broken at instance's port."""
    lines = netlist.splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    body = logical_lines("\n".join(lines[start:end + 1]))
    found = [n for n, line in enumerate(body) if line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise MeasureError(f"{cell} has no single instance {instance}")
    words = body[found[0]].split()
    nets = words[1:1 + len(OTA_PORTS)]
    if len(nets) != len(OTA_PORTS) or not re.fullmatch(r"(?i)ota", words[1 + len(OTA_PORTS)]):
        raise MeasureError(f"{instance} in {cell} is not an instance of ota with {len(OTA_PORTS)} ports")
    if port not in ("inp", "inn"):
        raise MeasureError(f"the loop is broken at inp or inn, not {port}")
    returned = nets[OTA_PORTS.index(port)]
    other = nets[OTA_PORTS.index("inn" if port == "inp" else "inp")]
    nets[OTA_PORTS.index(port)] = "brk_in"
    body[found[0]] = " ".join([words[0], *nets, *words[1 + len(OTA_PORTS):]])
    header = body[0].split()
    header[1] = f"{cell}_brk"
    body[0] = " ".join(header)
    body[-1:-1] = [f"vbrk brk_in {returned} dc 0 ac 1"]
    if dc_from:
        source = nets[0] if dc_from == "out" else dc_from
        body[-1:-1] = [f"lbrk {source} brk_dc 1e12", f"vbrk_dc brk_in brk_dc dc {dc_shift}"]
    return "\n".join(lines[:end + 1] + body + lines[end + 1:]), returned, other


def subckt_ports(netlist, cell):
    """The port nets of cell's .subckt, without its parameters."""
    for line in logical_lines(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise MeasureError(f"the netlist has no .subckt {cell}")


def run_case(case, header, netlist, folder, sweep):
    name = case["name"]
    text, returned, other = broken_cell(netlist, case["cell"], case["ota"], case["input"], case.get("dc_from"), case.get("dc_shift", "0"))
    circuit = case["circuit"].replace(f" {case['cell']}\n", f" {case['cell']}_brk\n")
    if f"{case['cell']}_brk" not in circuit:
        raise MeasureError(f"{name}: its circuit must end the DUT's line with the cell name {case['cell']}")
    dut = circuit.split(f" {case['cell']}_brk")[0].split("\n")[-1].split()
    instance = dut[0]
    ports = [word.lower() for word in subckt_ports(text, f"{case['cell']}_brk")]

    # A port net keeps the outer name after flattening, so it is probed outside the instance.
    def probe(net):
        if net.lower() in ports:
            return f"v({dut[1 + ports.index(net.lower())]})"
        return f"v({instance}.{net})"

    (folder / f"{name}.cells.spice").write_text(text)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"loop {name}", f'.include "{header}"', f'.include "{folder / (name + ".cells.spice")}"', circuit,
        ".control", f"ac dec {sweep}", f"wrdata {data} {probe(returned)} v({instance}.brk_in) {probe(other)}", ".endc", ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix", text):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    columns = read_wrdata(data, ["return", "inject", "other"], complex_values=True)
    if abs(columns["return"][0]) <= abs(columns["other"][0]):
        raise MeasureError(f"{name}: the feedback returns to the OTA's other input, so the loop is broken at the wrong one")
    gain = loop_gain(columns["return"] - columns["other"], columns["inject"] - columns["other"])
    return phase_margin(columns["x"], gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of every listed loop")
    parser.add_argument("cases", help="TOML file of [[loop]] cases")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sweep", default="20 1 1e9", help="points per decade, start and stop in Hz")
    options = parser.parse_args(argv)
    for what in ("header", "netlist"):
        if not getattr(options, what) or not Path(getattr(options, what)).is_file():
            raise MeasureError(f"no {what} file at {getattr(options, what)!r}")
    with open(options.cases, "rb") as file:
        cases = tomllib.load(file).get("loop", [])
    if not cases:
        raise MeasureError(f"{options.cases} lists no [[loop]]")
    netlist = Path(options.netlist).read_text()
    folder = Path(options.folder)
    for case in cases:
        margin, crossover = run_case(case, options.header, netlist, folder, options.sweep)
        print(f"* {case['name']}: crossover {crossover:.4g} Hz")
        print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"stability: {error}")
