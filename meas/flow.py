"""Routing violations, slack by corner and derate of the control logic after the stock OpenROAD flow."""

import argparse
import re
import sys
from pathlib import Path

from . import MeasureError

NO_PATH = 1e29  # what OpenSTA returns for a corner without a timed path


def read(path):
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    return path.read_text()


def last_count(log, pattern, what):
    found = re.findall(pattern, log, re.MULTILINE)
    if not found:
        raise MeasureError(f"the log gives no {what}")
    return int(found[-1])


# ROUTING DRC
def route_violations(report, log):
    count, open_entry = 0, None
    for line in report.splitlines():
        if line.startswith("violation type: "):
            if open_entry:
                raise MeasureError(f"a DRC entry without {' and '.join(sorted(open_entry))}")
            count += 1
            open_entry = {"srcs", "bbox"}
        elif open_entry and re.fullmatch(r"\tsrcs:( \S+)+", line):
            open_entry.discard("srcs")
        elif open_entry and re.fullmatch(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+", line):
            open_entry.discard("bbox")
        else:
            raise MeasureError(f"unreadable DRC report line: {line!r}")
    if open_entry:
        raise MeasureError(f"a DRC entry without {' and '.join(sorted(open_entry))}")

    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise MeasureError("the detailed router did not complete")
    logged = last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", "final DRC count")
    if logged != count:
        raise MeasureError(f"the DRC report holds {count} violations and the log {logged}")
    return count


# ANTENNAS
def antenna_violations(report, log):
    nets, net = set(), None
    ratio = r" {6}(Partial|Cumulative) area ratio: +[\d.]+"
    required = r" {6}Required ratio: +[\d.]+ \([\w ]+\) ?(\(VIOLATED\))?"
    for line in report.splitlines():
        if line.startswith("Net: "):
            net = line[5:].strip()
            if not net:
                raise MeasureError("an antenna entry without a net")
        elif net and (re.fullmatch(r"  Pin: +\S+ \(\S+\)", line) or re.fullmatch(r"    Layer: \S+", line)
                      or re.fullmatch(ratio, line) or not line.strip()):
            continue
        elif net and re.fullmatch(required, line):
            if line.rstrip().endswith("(VIOLATED)"):
                nets.add(net)
        else:
            raise MeasureError(f"unreadable antenna report line: {line!r}")

    logged = last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "antenna check")
    if logged != len(nets):
        raise MeasureError(f"the antenna report holds {len(nets)} violating nets and the log {logged}")
    return len(nets)


# SLACK BY CORNER
def corner_slacks(report, corners):
    found, corner = {}, None
    for line in report.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in found:
                raise MeasureError(f"corner {corner} is reported twice")
            found[corner] = {}
        elif corner and len(words) == 4 and words[:2] == ["worst", "slack"] and words[2] in ("max", "min"):
            try:
                value = float(words[3])
            except ValueError:
                raise MeasureError(f"unreadable slack line: {line!r}") from None
            if words[2] in found[corner]:
                raise MeasureError(f"corner {corner} gives two {words[2]} slacks")
            if abs(value) >= NO_PATH:
                raise MeasureError(f"corner {corner} has no timed {words[2]} path")
            found[corner][words[2]] = value
        elif line.strip():
            raise MeasureError(f"unreadable slack line: {line!r}")

    for name in corners:
        if name not in found:
            raise MeasureError(f"no slack for corner {name}")
        for check in ("max", "min"):
            if check not in found[name]:
                raise MeasureError(f"corner {name} has no {check} slack")
    setup = min(found[name]["max"] for name in corners)
    hold = min(found[name]["min"] for name in corners)
    return setup, hold, found


# DERATE
# A derate given without a type, side, path or edge applies to all of them, as in OpenSTA.
def derate_pct(sdc):
    sides = {"-early": "early", "-late": "late"}
    types = {"-cell_delay": "cell", "-net_delay": "net", "-cell_check": "check"}
    paths = {"-data": "data", "-clock": "clock"}
    edges = {"-rise": "rise", "-fall": "fall"}
    slots = {(kind, side, path, edge): 1.0 for kind in ("cell", "net") for side in ("early", "late")
             for path in ("data", "clock") for edge in ("rise", "fall")}
    local = []

    for command in sdc.replace("\\\n", " ").splitlines():
        words = command.split()
        if not words or words[0] != "set_timing_derate":
            continue
        chosen = {"side": [], "type": [], "path": [], "edge": []}
        value, objects = None, []
        for word in words[1:]:
            if value is not None:
                objects.append(word)
            elif word in sides:
                chosen["side"].append(sides[word])
            elif word in types:
                chosen["type"].append(types[word])
            elif word in paths:
                chosen["path"].append(paths[word])
            elif word in edges:
                chosen["edge"].append(edges[word])
            else:
                try:
                    value = float(word)
                except ValueError:
                    raise MeasureError(f"unreadable derate: {command!r}") from None
        if value is None:
            raise MeasureError(f"a derate without a value: {command!r}")

        kinds = chosen["type"] or ["cell", "net"]
        touched = [(kind, side, path, edge) for kind in kinds if kind != "check"
                   for side in chosen["side"] or ["early", "late"]
                   for path in chosen["path"] or ["data", "clock"]
                   for edge in chosen["edge"] or ["rise", "fall"]]
        for slot in touched:
            if objects:
                local.append((slot, value))
            else:
                slots[slot] = value

    def margin(slot, value):
        return 1.0 - value if slot[1] == "early" else value - 1.0

    margins = [margin(slot, value) for slot, value in slots.items()]
    margins += [margin(slot, value) for slot, value in local]
    return 100.0 * min(margins)


def final_sdc(report_log, results):
    read_lines = re.findall(r"^read_sdc (\S+)$", report_log, re.MULTILINE)
    if len(read_lines) != 1:
        raise MeasureError(f"the final report read {len(read_lines)} SDC files, not one")
    return read(results / Path(read_lines[0]).name)


def figures(work, design="control", platform="sky130hd", variant="base", corners=("slow", "fast")):
    logs, reports, results = (Path(work) / part / platform / design / variant for part in ("logs", "reports", "results"))
    route_log = read(logs / "5_2_route.log")
    violations = route_violations(read(reports / "5_route_drc.rpt"), route_log)
    violations += antenna_violations(read(reports / "drt_antennas.log"), route_log)
    setup, hold, by_corner = corner_slacks(read(reports / "6_corners.rpt"), corners)
    derate = derate_pct(final_sdc(read(logs / "6_report.log"), results))
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold, "derate_pct": derate}, by_corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the stock OpenROAD flow's final reports")
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", default="control")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    options = parser.parse_args(argv)
    found, by_corner = figures(options.work, options.design, corners=options.corners)
    for corner in options.corners:
        print(f"* {corner}: setup {by_corner[corner]['max']:.4f} ns, hold {by_corner[corner]['min']:.4f} ns")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow: {error}")
