"""Merges the parallel fingers of each transistor in a drawn cell's extracted netlist, for the column.

    python3 layout/extracted.py EXTRACTED.spice SCHEMATIC.spice OUT.spice

EXTRACTED is the sign-off's own extraction of the cell (`signoff extract signoff/core.toml CELL`: Magic,
capacitance with every coupling, no wire resistance). A transistor drawn as 40 fingers is 40 instances
there and costs the simulator 40 model evaluations a step; the schematic's one instance with ng=40 costs
one. Fingers with the same model, gate, bulk, width and length between the same two nets (either way
round) become one instance with m = their count, and with the mean of their drain and source areas and
perimeters, oriented as the first finger, so that the totals are unchanged. The kit's model computes a
finger's areas itself where its source area is 0, as Magic leaves it on many fingers, so those fingers are
merged apart from the others and keep 0. Capacitors and resistors are kept as they are.

The cell's name and ports must be the schematic's, in its order; anything else is an error.
"""

import pathlib
import re
import sys


def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt(lines, path):
    """(name, ports, body lines) of the one .subckt in the lines."""
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise ValueError(f"{path}: {len(heads)} .subckt lines, not one")
    start = heads[0]
    ends = [i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{path}: no .ends")
    words = lines[start].split()
    return words[1], words[2:], lines[start + 1:ends[0]]


MOS_PARAMS = ("ad", "pd", "as", "ps")


def transistor(line):
    """(name, d, g, s, b, model, params) of a kit MOSFET instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].upper() != "X" or not re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise ValueError(f"unexpected word {word!r} in: {line}")
        params[key.lower()] = value
    return words[0], *words[1:5], words[5], params


def spice_number(text):
    """A SPICE value such as 0.57p or 3.38u as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge_fingers(body):
    """Body lines with parallel fingers of each transistor merged into one instance with m."""
    groups = {}
    order = []
    for line in body:
        device = transistor(line)
        if device is None:
            order.append(line)
            continue
        name, d, g, s, b, model, params = device
        if "m" in params and spice_number(params["m"]) != 1:
            raise ValueError(f"already multiplied: {line}")
        for key in MOS_PARAMS:
            if key not in params:
                raise ValueError(f"no {key} in: {line}")
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in MOS_PARAMS + ("m",)))
        computed = spice_number(params["as"]) <= 1e-50
        key = (model, g, b, frozenset((d, s)), rest, computed)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "fingers": []}
            order.append(key)
        group = groups[key]
        areas = {k: spice_number(params[k]) for k in MOS_PARAMS}
        if d != group["d"]:
            areas = {"ad": areas["as"], "pd": areas["ps"], "as": areas["ad"], "ps": areas["pd"]}
        group["fingers"].append(areas)
    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, g, b, _, rest, computed = entry
        group = groups[entry]
        count = len(group["fingers"])
        mean = {k: 0.0 if computed else sum(f[k] for f in group["fingers"]) / count for k in MOS_PARAMS}
        words = [group["name"], group["d"], g, group["s"], b, model]
        words += [f"{k}={mean[k]:.6g}" for k in MOS_PARAMS]
        words += [f"{k}={v}" for k, v in rest]
        words.append(f"m={count}")
        lines.append(" ".join(words))
    return lines


def rewrite(extracted_text, schematic_text, extracted_path="extracted", schematic_path="schematic"):
    name, ports, _ = subckt(logical_lines(schematic_text), schematic_path)
    extracted_name, extracted_ports, body = subckt(logical_lines(extracted_text), extracted_path)
    if extracted_name != name:
        raise ValueError(f"{extracted_path}: cell {extracted_name}, the schematic's is {name}")
    if extracted_ports != ports:
        raise ValueError(f"{extracted_path}: ports {' '.join(extracted_ports)}, the schematic's are {' '.join(ports)}")
    body = merge_fingers(body)
    head = [f"* {name}: the sign-off's extraction with each transistor's parallel fingers merged;",
            f"* generated by layout/extracted.py",
            f".subckt {name} {' '.join(ports)}"]
    return "\n".join(head + body + [f".ends {name}", ""])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    extracted, schematic, out = map(pathlib.Path, argv)
    try:
        text = rewrite(extracted.read_text(), schematic.read_text(), extracted, schematic)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
