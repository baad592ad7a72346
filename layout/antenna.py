"""The kit's KLayout antenna deck on each drawn cell's GDS, for the rows the sign-off does not run.

    python3 layout/antenna.py [--gds-dir build/layout] [--out DIR] [CELL ...]

Runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc (Ant.a to Ant.i: gate poly,
contact, each metal and via over the gate area they collect, with and without a protection diode) in
KLayout on one thread on each CELL.gds, and prints the violations of each cell and in all:

    antenna_CELL = N
    antenna_violations = N

The cells are those named, else the subcircuits of the sign-off's netlist $SIGNOFF_NETLIST (the cells
that a command bench of the core's configuration lists: each must have its CELL.gds), else CELLS (the
samplers, preamplifier, latch, bias cell and the assembled core).
The reports go to DIR (default $SIGNOFF_DIR, else build/antenna), one CELL.lyrdb and CELL.log a cell.
A deck that does not run, exits with an error or leaves no report it can read (one that names the
cell and lists the deck's rules) is an error: exit 1, and no figures.
"""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CELLS = ("sampler", "preamp", "latch", "bias", "core")
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"


class AntennaError(Exception):
    pass


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    path = Path(root) / DECK
    if not path.is_file():
        raise AntennaError(f"no antenna deck at {path}")
    return path


def count_violations(report, cell):
    """Violations in a KLayout report database of the antenna deck on CELL."""
    report = Path(report)
    if not report.is_file():
        raise AntennaError(f"no report {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{report}: not a report database ({error})") from error
    if root.tag != "report-database":
        raise AntennaError(f"{report}: not a report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{report}: report of cell {top!r}, not {cell!r}")
    rules = [c.findtext("name") for c in root.iter("category")]
    if not any(name and name.startswith("Ant.") for name in rules):
        raise AntennaError(f"{report}: no antenna rules in the report")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report}: no item list")
    return len(items.findall("item"))


def netlist_cells(path):
    """Names of the subcircuits of a netlist, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AntennaError(f"cannot read the netlist {path}: {error}") from error
    cells = [line.split()[1] for line in text.splitlines()
             if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if not cells:
        raise AntennaError(f"no subcircuit in the netlist {path}")
    return cells


def run_deck(gds, cell, out):
    """Runs the deck on CELL of GDS; the count of violations."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"no layout {gds}")
    report = out / f"{cell}.lyrdb"
    log = out / f"{cell}.log"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck_path()), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1"]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise AntennaError(f"cannot run KLayout: {error}") from error
    (out / f"{cell}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise AntennaError(f"the antenna deck on {gds} exited with {run.returncode} (see {out / (cell + '.out')})")
    return count_violations(report, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--gds-dir", default="build/layout", help="folder of CELL.gds")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/antenna"), help="folder of the reports")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    counts = {}
    try:
        cells = args.cells
        if not cells:
            netlist = os.environ.get("SIGNOFF_NETLIST")
            cells = netlist_cells(netlist) if netlist else list(CELLS)
        for cell in cells:
            counts[cell] = run_deck(Path(args.gds_dir) / f"{cell}.gds", cell, out)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    for cell, count in counts.items():
        print(f"antenna_{cell} = {count}")
    print(f"antenna_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
