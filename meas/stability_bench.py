"""Loop gain of every OTA in each phase's feedback network, from the netlist under test.

Each case in the table instantiates one block with its phases held static, and breaks the
loop inside the block at the OTA input to which the feedback returns (the case's input port,
on net `returned`). In a schematic the OTA instance's input moves to a new net. In an
extracted block, which is flat and has no OTA instance, the gates on `returned` move instead:
they must be alike and share a diffusion net with a device of the same kind gated by `other`,
the pair's other input, or the case fails. A series voltage source joins the new net to
`returned`, and a current source from ground feeds `returned`; the loop gain comes from one
AC run of each (Tian's method, meas.loop).

The voltage ratio is taken across the OTA's differential input, against `other`, so that a
path from the output back to the other input (through capacitors on vcm) counts with its
sign. The current comes from ground: returned to `other`, it would swing the pair's common
mode through whatever holds that input (1 pF in the charge amplifier's s1) and count the
gates' capacitance to ground as part of the loop. Where `other` is still, this is Tian's loop
gain exactly, and where the gates draw little current it is the differential voltage ratio.

A very large inductor from a net of the cell (dc_from: the OTA output, or node N of the V-to-I)
to the returned net, in series with a DC shift, closes the loop for the operating point alone
where the phase's own network has no DC path. It sits on the return side of the break, because
on the OTA side it would be a second loop around the OTA that the current run counts as the
OTA's input admittance.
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
MOSFET = re.compile(r"(?i)sky130_fd_pr__[np]fet_\w+")
ADDED_NETS = ("brk_in", "brk_dc")


def nets_of(line):
    """Words of an element or .subckt line that may be nets: neither its name nor a parameter."""
    return [word.lower() for word in line.split()[1:] if "=" not in word]


def break_instance(body, found, case):
    """Moves the named OTA instance's input to brk_in; (returned, other)."""
    words = body[found].split()
    nets = words[1:1 + len(OTA_PORTS)]
    if len(nets) != len(OTA_PORTS) or len(words) <= 1 + len(OTA_PORTS) or not re.fullmatch(r"(?i)ota", words[1 + len(OTA_PORTS)]):
        raise MeasureError(f"{case['ota']} in {case['cell']} is not an instance of ota with {len(OTA_PORTS)} ports")
    port = case["input"]
    returned = nets[OTA_PORTS.index(port)]
    other = nets[OTA_PORTS.index("inn" if port == "inp" else "inp")]
    for key, net in (("returned", returned), ("other", other)):
        if key in case and case[key].lower() != net.lower():
            raise MeasureError(f"{case['name']}: {key} is {case[key]}, but {case['ota']}'s input is on {net}")
    nets[OTA_PORTS.index(port)] = "brk_in"
    body[found] = " ".join([words[0], *nets, *words[1 + len(OTA_PORTS):]])
    return returned, other


def break_gates(body, case):
    """Moves the gates on `returned` of a flat block to brk_in; (returned, other)."""
    name = case["name"]
    for key in ("returned", "other"):
        if key not in case:
            raise MeasureError(f"{name}: {case['cell']} has no instance {case['ota']}, and a flat block needs {key} in its case")
    returned, other = case["returned"].lower(), case["other"].lower()
    devices = []
    for index, line in enumerate(body[1:-1], 1):
        words = line.split()
        if words[0][0].lower() in "xm" and len(words) > 5 and MOSFET.fullmatch(words[5]):
            devices.append((index, [word.lower() for word in words[1:6]]))
    gated = [(index, terminals) for index, terminals in devices if terminals[1] == returned]
    if not gated:
        raise MeasureError(f"{name}: {case['cell']} has no instance {case['ota']} and no MOSFET gate on {returned}")

    # Fingers of one input device have the same kind, bulk and diffusion nets.
    shapes = {(terminals[4], terminals[3], frozenset((terminals[0], terminals[2]))) for _, terminals in gated}
    if len(shapes) != 1:
        listed = ", ".join(body[index].split()[0] for index, _ in gated)
        raise MeasureError(f"{name}: the gates on {returned} ({listed}) are not fingers of one device, so the break is ambiguous")
    (model, _, diffusion), = shapes
    partners = [terminals for _, terminals in devices
                if terminals[1] == other and terminals[4] == model and diffusion & {terminals[0], terminals[2]}]
    if not partners:
        raise MeasureError(f"{name}: no {model} gated by {other} shares a diffusion net with the gates on {returned}")

    for index, _ in gated:
        words = body[index].split()
        words[2] = "brk_in"
        body[index] = " ".join(words)
    return returned, other


def broken_cell(netlist, case):
    """The netlist with the case's .subckt renamed CELL_brk and broken; (text, returned, other)."""
    cell, instance = case["cell"], case["ota"]
    if case["input"] not in ("inp", "inn"):
        raise MeasureError(f"the loop is broken at inp or inn, not {case['input']}")
    lines = netlist.splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        raise MeasureError(f".subckt {cell} has no .ends")
    body = logical_lines("\n".join(lines[start:end + 1]))
    nets = {net for line in body[:-1] for net in nets_of(line)[1 if line.lower().startswith(".subckt") else 0:]}
    if nets & set(ADDED_NETS):
        raise MeasureError(f"{cell} already has a net named {' or '.join(sorted(nets & set(ADDED_NETS)))}")

    found = [n for n, line in enumerate(body) if line.split()[0].lower() == instance.lower()]
    has_ota = any(nets_of(line)[-1:] == ["ota"] for line in body[1:-1] if line[0].lower() == "x")
    if len(found) > 1:
        raise MeasureError(f"{cell} has more than one instance {instance}")
    if found:
        returned, other = break_instance(body, found[0], case)
    elif has_ota:
        raise MeasureError(f"{cell} has no instance {instance}")
    else:
        returned, other = break_gates(body, case)

    header = body[0].split()
    header[1] = f"{cell}_brk"
    body[0] = " ".join(header)
    body[-1:-1] = [f"vbrk brk_in {returned} dc 0 ac 1", f"ibrk 0 {returned} dc 0 ac 0"]
    if case.get("dc_from"):
        source = case["dc_from"]
        if source.lower() not in nets:
            raise MeasureError(f"{case['name']}: dc_from names {source}, which is no net of {cell}")
        body[-1:-1] = [f"lbrk {source} brk_dc 1e12", f"vbrk_dc {returned} brk_dc dc {case.get('dc_shift', '0')}"]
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
    text, returned, other = broken_cell(netlist, case)
    circuit = case["circuit"].replace(f" {case['cell']}\n", f" {case['cell']}_brk\n")
    if f"{case['cell']}_brk" not in circuit:
        raise MeasureError(f"{name}: its circuit must end the DUT's line with the cell name {case['cell']}")
    dut = circuit.split(f" {case['cell']}_brk")[0].split("\n")[-1].split()
    instance = dut[0].lower()
    ports = [word.lower() for word in subckt_ports(text, f"{case['cell']}_brk")]

    # A port net keeps the outer name after flattening, so it is probed outside the instance.
    def probe(net):
        if net.lower() in ports:
            return f"v({dut[1 + ports.index(net.lower())]})"
        return f"v({instance}.{net})"

    voltages = [probe(returned), f"v({instance}.brk_in)", probe(other)]
    current = f"i(v.{instance}.vbrk)"
    (folder / f"{name}.cells.spice").write_text(text)
    data = {run: folder / f"{name}.{run}.txt" for run in ("voltage", "current")}
    for path in data.values():
        path.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"loop {name}", f'.include "{header}"', f'.include "{folder / (name + ".cells.spice")}"', circuit,
        ".control", f"save {' '.join(voltages)} {current}",
        f"ac dec {sweep}", f"wrdata {data['voltage']} {' '.join(voltages)}",
        f"alter @v.{instance}.vbrk[acmag]=0", f"alter @i.{instance}.ibrk[acmag]=1",
        f"ac dec {sweep}", f"wrdata {data['current']} {current}",
        ".endc", ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix", text):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    columns = read_wrdata(data["voltage"], ["return", "inject", "other"], complex_values=True)
    currents = read_wrdata(data["current"], ["through"], complex_values=True)
    if columns["x"].shape != currents["x"].shape or (columns["x"] != currents["x"]).any():
        raise MeasureError(f"{name}: the voltage and current runs do not share one sweep")
    if abs(columns["return"][0]) <= abs(columns["other"][0]):
        raise MeasureError(f"{name}: the feedback returns to the OTA's other input, so the loop is broken at the wrong one")

    # Of the unit current into the returned net, -i(vbrk) flows on into the OTA side and the rest into the return side.
    gain = loop_gain(columns["return"] - columns["other"], columns["inject"] - columns["other"],
                     -currents["through"], 1 + currents["through"])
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
