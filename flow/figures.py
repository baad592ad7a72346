"""Figures of the routed sequencer, read from the OpenROAD flow's own reports."""
import argparse
import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
STAGE = pathlib.Path("ihp-sg13g2") / "sar_seq" / "base"

# a per-corner slack and the flow's own worst over all corners agree to the reports' 3 digits
SLACK_TOLERANCE_NS = 0.002


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable ({error})") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return value


def count_metric(metrics, key, path):
    value = metric(metrics, key, path)
    if value != int(value) or value < 0:
        raise ReportError(f"{path}: {key} = {value} is not a count")
    return int(value)


def count_entries(text, path, header, indent):
    """Entries of a report that writes a HEADER line for each, followed by lines that start with
    INDENT. An empty report has none; any other line is an error."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(header):
            count += 1
        elif line.startswith(indent) and count and line.strip():
            continue
        elif line.strip():
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
    return count


def count_route_drc(text, path):
    """Violations in detailed_route's -output_drc report: a 'violation type:' line each,
    followed by its indented srcs and bbox lines."""
    return count_entries(text, path, "violation type:", ("\t", " "))


def count_antenna_nets(text, path):
    """Violating nets in check_antennas' report: a 'Net:' line each, then indented pins
    and layers."""
    return count_entries(text, path, "Net: ", " ")


SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")


def worst_slack(text, path, corner):
    """Worst slack of report_checks' paths (one for each path group), all at one corner."""
    slacks = []
    corners = []
    starts = 0
    for line in text.splitlines():
        if line.startswith("Startpoint: "):
            starts += 1
        found = CORNER_LINE.match(line)
        if found:
            corners.append(found.group(1))
        found = SLACK_LINE.match(line)
        if found:
            slack = float(found.group(1))
            if (slack < 0) != (found.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: slack {slack} marked {found.group(2)}")
            slacks.append(slack)
    if not slacks:
        raise ReportError(f"{path}: no slack")
    if starts != len(slacks) or corners != [corner] * len(slacks):
        raise ReportError(
            f"{path}: {len(slacks)} slacks, {starts} start points and corners {corners}, "
            f"expected one path for each slack at corner {corner}")
    return min(slacks)


DRV_LINE = re.compile(r"^max (slew|fanout|cap) violation count (\d+)\s*$")


def drv_counts(text, path):
    """Max slew, fanout and capacitance violations in the flow's final report."""
    counts = {}
    for line in text.splitlines():
        found = DRV_LINE.match(line)
        if found:
            if found.group(1) in counts:
                raise ReportError(f"{path}: two counts of max {found.group(1)} violations")
            counts[found.group(1)] = int(found.group(2))
    missing = {"slew", "fanout", "cap"} - set(counts)
    if missing:
        raise ReportError(f"{path}: no count of max {', '.join(sorted(missing))} violations")
    return counts


def die_size(text, path):
    """Die width and height in um from the DEF's header."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not units or not area:
        raise ReportError(f"{path}: no units or no rectangular DIEAREA")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    if x1 <= x0 or y1 <= y0:
        raise ReportError(f"{path}: empty DIEAREA")
    return (x1 - x0) / scale, (y1 - y0) / scale


OUTPUT_DELAY = re.compile(r"^set_output_delay (\S+) -clock \[get_clocks \{clk\}\] (.*)\[get_ports \{(\S+)\}\]\s*$")
DELAY_KINDS = {(edge, limit) for edge in ("rise", "fall") for limit in ("-min", "-max")}


def output_ports(text, path):
    """Bits of the netlist's output ports, from its declarations ('output [9:0] b;' or 'output done;')."""
    bits = []
    for width, names in re.findall(r"^\s*output\s+(\[\d+:\d+\]\s*)?([^;]+);", text, re.M):
        for name in (name.strip() for name in names.split(",")):
            found = re.fullmatch(r"\[(\d+):(\d+)\]\s*", width) if width else None
            if found:
                high, low = sorted(int(value) for value in found.groups())[::-1]
                bits += [f"{name}[{bit}]" for bit in range(low, high + 1)]
            else:
                bits.append(name)
    if not bits:
        raise ReportError(f"{path}: no output port")
    return bits


def missing_output_delays(text, path, ports):
    """Output delays the written SDC lacks: each output port needs a max and a min delay against each
    clock edge, four in all, as constraint.sdc sets them with -add_delay."""
    found = {port: set() for port in ports}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("set_output_delay"):
            continue
        match = OUTPUT_DELAY.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unread output delay {line.strip()!r}")
        options = match.group(2).split()
        limits = [option for option in options if option in ("-min", "-max")]
        if len(limits) != 1 or match.group(3) not in found:
            raise ReportError(f"{path}:{number}: output delay of no single limit or port {line.strip()!r}")
        found[match.group(3)].add(("fall" if "-clock_fall" in options else "rise", limits[0]))
    return sum(len(DELAY_KINDS - kinds) for kinds in found.values())


# rules that the main deck and the extra deck each run, so that a report holding them shows both ran
DRC_RULES = ("M1.a", "M1.b", "Act.a", "NW.a", "LU.a")


def kit_drc_violations(text, path):
    """Markers in the kit's KLayout DRC report (a report database: categories, then items)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from error
    if database.tag != "report-database":
        raise ReportError(f"{path}: not a report database")
    rules = {name.text for name in database.iter("name")}
    missing = [rule for rule in DRC_RULES if rule not in rules]
    if missing:
        raise ReportError(f"{path}: the deck ran no rule {', '.join(missing)}")
    items = database.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    return len(items.findall("item"))


def same_slack(ours, flows, what, path):
    if abs(ours - flows) > SLACK_TOLERANCE_NS:
        raise ReportError(f"{path}: the flow's worst {what} slack {flows} ns, "
                          f"its reports at each corner {ours} ns")


def figures(work):
    work = pathlib.Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE

    # routing
    route_json = logs / "5_2_route.json"
    route = read_metrics(route_json)
    drc_path = reports / "5_route_drc.rpt"
    drc = count_route_drc(read_text(drc_path), drc_path)
    if drc != count_metric(route, "detailedroute__route__drc_errors", route_json):
        raise ReportError(f"{drc_path}: {drc} violations, but the router counted "
                          f"{route['detailedroute__route__drc_errors']}")
    antenna_path = reports / "drt_antennas.log"
    antenna = count_antenna_nets(read_text(antenna_path), antenna_path)
    if antenna != count_metric(route, "detailedroute__antenna__violating__nets", route_json):
        raise ReportError(f"{antenna_path}: {antenna} nets, but the checker counted "
                          f"{route['detailedroute__antenna__violating__nets']}")

    # electrical rules at the end
    finish_path = reports / "6_finish.rpt"
    drv = drv_counts(read_text(finish_path), finish_path)

    # constraints complete
    setup_path = reports / "6_check_setup.rpt"
    unchecked = read_text(setup_path).strip()
    if unchecked:
        raise ReportError(f"{setup_path}: check_setup reports {unchecked.splitlines()[0]!r}")

    # slack at each corner
    slack = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            path = reports / f"6_{corner}_{check}.rpt"
            slack[check, corner] = worst_slack(read_text(path), path, corner)

    final_json = logs / "6_report.json"
    final = read_metrics(final_json)
    setup = min(slack["setup", corner] for corner in CORNERS)
    hold = min(slack["hold", corner] for corner in CORNERS)
    same_slack(setup, metric(final, "finish__timing__setup__ws", final_json), "setup", final_json)
    same_slack(hold, metric(final, "finish__timing__hold__ws", final_json), "hold", final_json)

    # constraints as written for the routed block
    netlist_path = results / "6_final.v"
    sdc_path = results / "6_final.sdc"
    missing_delays = missing_output_delays(read_text(sdc_path), sdc_path,
                                           output_ports(read_text(netlist_path), netlist_path))

    # the kit's DRC of the routed GDS (flow/run.sh runs it into drc/)
    kit_drc_path = work / "drc" / "6_final_sar_seq_full.lyrdb"
    kit_drc = kit_drc_violations(read_text(kit_drc_path), kit_drc_path)

    # area
    def_path = results / "6_final.def"
    width, height = die_size(read_text(def_path), def_path)
    die_area = metric(final, "finish__design__die__area", final_json)
    if abs(width * height - die_area) > 0.01 * die_area:
        raise ReportError(f"{def_path}: {width} x {height} um, but the die area is {die_area} um2")

    values = {
        "violations": drc + antenna + drv["slew"] + drv["cap"] + drv["fanout"] + kit_drc,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "drv_violations": drv["slew"] + drv["cap"] + drv["fanout"],
        "kit_drc_violations": kit_drc,
        "output_delays_missing": missing_delays,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for check in ("setup", "hold"):
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = slack[check, corner]
    values.update({
        "area_um2": metric(final, "finish__design__instance__area__stdcell", final_json),
        "cells": count_metric(final, "finish__design__instance__count__stdcell", final_json),
        "die_area_um2": die_area,
        "die_width_um": width,
        "die_height_um": height,
    })
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME (build/flow)")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
