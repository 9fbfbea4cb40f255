"""Runs of one deck with different parameters, side by side, for a command bench.

Each variant gets its own folder (v1, v2, ...) under $SIGNOFF_DIR, with the corner's header,
the cells under test, the deck's own lines (project includes and $ROOT resolved from the
repository root) and its parameters last, so that they win.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|mismatched xspice")


def expand(deck, root):
    """The deck's body with project includes written out, title and .end dropped."""
    lines = []
    for line in deck.read_text().splitlines()[1:]:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not match[1].startswith("/"):
            target = root / match[1]
            if not target.is_file():
                raise MeasureError(f"{deck}: no file {match[1]} to include")
            lines += expand_file(target, root)
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def expand_file(path, root):
    text = path.read_text().replace("$ROOT", str(root))
    result = []
    for line in text.splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not match[1].startswith("/"):
            result += expand_file(root / match[1], root)
        else:
            result.append(line)
    return result


def write_variant(folder, header, netlist, body, settings):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    params = [f".param {name}={value}" for name, value in settings]
    deck.write_text("\n".join([f"variant {' '.join(f'{n}={v}' for n, v in settings)}", f'.include "{header}"',
                               f'.include "{netlist}"', *body, *params, ".end", ""]))
    return deck


def check(folder, returncode):
    log = (folder / "run.log").read_text(errors="replace")
    if returncode or ERRORS.search(log):
        raise MeasureError(f"ngspice failed in {folder}, see run.log there")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one deck once per group of parameter settings, in parallel")
    parser.add_argument("deck")
    parser.add_argument("variants", nargs="+", help="settings of one variant, as name=value[,name=value]")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv)
    for what in ("header", "netlist"):
        if not getattr(options, what) or not Path(getattr(options, what)).is_file():
            raise MeasureError(f"no {what} file at {getattr(options, what)!r}")
    if not options.folder:
        raise MeasureError("no folder for the runs")
    root = Path(options.root).resolve()
    body = expand(Path(options.deck), root)
    runs = []
    for number, text in enumerate(options.variants, 1):
        settings = [tuple(item.split("=", 1)) for item in text.split(",")]
        if any(len(item) != 2 or not re.fullmatch(r"[A-Za-z]\w*", item[0]) for item in settings):
            raise MeasureError(f"cannot read the settings {text!r}")
        folder = Path(options.folder) / f"v{number}"
        deck = write_variant(folder, Path(options.header).resolve(), Path(options.netlist).resolve(), body, settings)
        log = open(folder / "run.log", "w")
        runs.append((folder, log, subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, cwd=folder)))
    for folder, log, process in runs:
        process.wait()
        log.close()
    for folder, log, process in runs:
        check(folder, process.returncode)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"variants: {error}")
