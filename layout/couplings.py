"""Couplings of the drawn core's extraction: the comparator's input coupling and the mirror balance of
the preamplifier's pairs.

    python3 layout/couplings.py [NETLIST]     (default: $SIGNOFF_NETLIST)

Reads the core's subcircuit (`.subckt core`) from an extracted netlist (Magic's wiring capacitances,
lines `Cname net1 net2 value`; parallel capacitors between the same two nets are summed) and prints, in
fF and %:

    core_input_coupling_ff   the wiring capacitance between inp and top, the two comparator inputs
    imbalance_in_pct         inp against top
    imbalance_out_pct        outp against outn
    imbalance_casc_pct       xpre_an against xpre_ap (the inner nodes of the self-cascoded pair)
    imbalance_tail_pct       tail to one side of the core against tail to the other
    core_pair_imbalance_pct  the worst of the four

The core is drawn as mirror images about its axis, so each net has a mirror net (MIRROR: inp and top,
outp and outn, the samplers' and the latch's halves) or is its own mirror (SELF). A pair (a, b) is
balanced when every coupling of a to a net x equals the coupling of b to x's mirror; the tail is
balanced when its couplings to x and to x's mirror are equal. The imbalance of a coupling is
|C1 - C2| / max(C1, C2); a pair's is the worst over its couplings whose larger side is at least
FLOOR_FF, and over the two nets' total wiring capacitance. The unnamed nets (Magic's net_X_Y, the
inner nodes of the resistor strings) count as one neighbour that is its own mirror. A named net
that neither table knows, a missing pair net or a line that cannot be read is an error (exit 1).
"""

import os
import pathlib
import re
import sys
from collections import defaultdict

# the extraction's line reader, shared with the finger merge beside this script
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from extracted import logical_lines  # noqa: E402

CELL = "core"

# mirror images about the core's axis
MIRROR_PAIRS = (
    ("inp", "top"), ("outp", "outn"), ("xpre_an", "xpre_ap"), ("xpre_sn", "xpre_sp"),
    ("phi_r", "phi_s"), ("clr_r", "clr_s"),
    ("xsr_ctl_n", "xss_ctl_n"), ("xsr_gate", "xss_gate"), ("xsr_gate_n", "xss_gate_n"),
    ("xlat_da", "xlat_db"), ("xlat_na", "xlat_nb"), ("xlat_xa", "xlat_xb"), ("xlat_ya", "xlat_yb"),
    ("q", "qb"),
)
SELF = ("gnd", "vdd", "vddh", "bus", "tail", "hi", "strobe", "xpre_mid", "xpre_hib", "xlat_tail")
OTHER = "(unnamed)"

MIRROR = {OTHER: OTHER}
for _a, _b in MIRROR_PAIRS:
    MIRROR[_a] = _b
    MIRROR[_b] = _a
for _n in SELF:
    MIRROR[_n] = _n

# the pairs judged: figure name, the two nets (a pair) or one net that is its own mirror
PAIRS = (("in", ("inp", "top")), ("out", ("outp", "outn")), ("casc", ("xpre_an", "xpre_ap")),
         ("tail", ("tail",)))

# couplings whose larger side is under this are not compared one by one (they count in the totals)
FLOOR_FF = 0.2

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CouplingError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 1.5f or 3.2e-16 as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise CouplingError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cell_body(text, cell=CELL):
    """Lines of the subcircuit CELL, which must appear once and be closed."""
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1:2] == [cell]]
    if len(heads) != 1:
        raise CouplingError(f"{len(heads)} subcircuits named {cell}, not one")
    for i in range(heads[0] + 1, len(lines)):
        if lines[i].lower().startswith(".ends"):
            return lines[heads[0] + 1:i]
        if lines[i].lower().startswith(".subckt "):
            break
    raise CouplingError(f"subcircuit {cell} is not closed by .ends")


def neighbour(net):
    return OTHER if net.startswith("net_") else net


def couplings(text, cell=CELL):
    """{frozenset((a, b)): farads} of the cell's capacitors, unnamed nets as one."""
    out = defaultdict(float)
    count = 0
    for line in cell_body(text, cell):
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise CouplingError(f"cannot read: {line}")
        value = spice_number(words[3])
        if value < 0:
            raise CouplingError(f"negative capacitance: {line}")
        a, b = neighbour(words[1].lower()), neighbour(words[2].lower())
        for net in (a, b):
            if net not in MIRROR and net != "0":
                raise CouplingError(f"net {net} has no mirror in the table: {line}")
        if a != b:
            out[frozenset((a, b))] += value
        count += 1
    if count == 0:
        raise CouplingError(f"no capacitors in subcircuit {cell}")
    return out


def coupling(caps, a, b):
    return caps.get(frozenset((a, b)), 0.0)


def total(caps, net):
    return sum(v for k, v in caps.items() if net in k)


def relative(c1, c2):
    big = max(c1, c2)
    return 0.0 if big == 0 else abs(c1 - c2) / big


def imbalance(caps, nets):
    """(worst relative difference, description) of a pair (a, b) or a self-mirror net (a,)."""
    present = {n for k in caps for n in k}
    for net in nets:
        if net not in present:
            raise CouplingError(f"net {net} is not in the netlist")
    if len(nets) == 2:
        a, b = nets
        rows = [(f"total {a}", total(caps, a), f"total {b}", total(caps, b))]
        for x in sorted(present - {a, b, "0"}):
            rows.append((f"{a}-{x}", coupling(caps, a, x), f"{b}-{MIRROR[x]}", coupling(caps, b, MIRROR[x])))
    else:
        (a,) = nets
        rows = []
        for x in sorted(present - {a, "0"}):
            if x < MIRROR[x]:
                rows.append((f"{a}-{x}", coupling(caps, a, x), f"{a}-{MIRROR[x]}", coupling(caps, a, MIRROR[x])))
    worst = (0.0, "all equal")
    for n1, c1, n2, c2 in rows:
        if not n1.startswith("total") and max(c1, c2) < FLOOR_FF * 1e-15:
            continue
        r = relative(c1, c2)
        if r > worst[0]:
            worst = (r, f"{n1} {c1 * 1e15:.3f} fF against {n2} {c2 * 1e15:.3f} fF")
    return worst


def measure(text, cell=CELL):
    """[(figure name, value, comment)] of the cell's netlist."""
    caps = couplings(text, cell)
    present = {n for k in caps for n in k}
    for net in ("inp", "top"):
        if net not in present:
            raise CouplingError(f"net {net} is not in the netlist")
    figures = [("core_input_coupling_ff", coupling(caps, "inp", "top") * 1e15, "inp to top")]
    worst = (-1.0, "")
    for name, nets in PAIRS:
        r, why = imbalance(caps, nets)
        figures.append((f"imbalance_{name}_pct", 100 * r, why))
        if r > worst[0]:
            worst = (r, f"{name}: {why}")
    figures.append(("core_pair_imbalance_pct", 100 * worst[0], worst[1]))
    return figures


def main(argv):
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path or len(argv) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(path) as stream:
            text = stream.read()
        figures = measure(text)
    except (OSError, CouplingError) as error:
        print(f"couplings: {path}: {error}", file=sys.stderr)
        return 1
    print(f"* couplings of {CELL} in {path}")
    for name, value, why in figures:
        print(f"* {name}: {why}")
    for name, value, _ in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
