import json
import shutil

import pytest

from script import ROOT, load_script

CASE = ROOT / "tests" / "cases" / "flow"
STAGE = "ihp-sg13g2/sar_seq/base"


def load():
    return load_script("flow_figures", "flow/figures.py")


# The router's antenna log is kept as drt_antennas.txt, beside the other hand-written excerpts, and put
# where the flow writes it (reports/.../drt_antennas.log) in each test's copy: a .log is a run's output,
# which the project does not commit.
ANTENNAS = "drt_antennas.txt"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    flow = tmp_path / "flow"
    shutil.copy(flow / ANTENNAS, flow / "reports" / STAGE / "drt_antennas.log")
    return flow


def report(work, name):
    return work / "reports" / STAGE / name


def set_metrics(work, name, **values):
    path = work / "logs" / STAGE / name
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


def test_known_answer(work):
    figures = load().figures(work)
    assert figures == {
        "violations": 2 + 3 + 1 + 5 + 4 + 2,
        "drc_violations": 2,
        "antenna_violations": 3,
        "drv_violations": 1 + 5 + 4,
        "kit_drc_violations": 2,
        "output_delays_missing": 1,
        "setup_slack_ns": pytest.approx(3.318),
        "hold_slack_ns": pytest.approx(0.143),
        "setup_slack_slow_ns": pytest.approx(3.318),
        "setup_slack_fast_ns": pytest.approx(4.197),
        "hold_slack_slow_ns": pytest.approx(0.211),
        "hold_slack_fast_ns": pytest.approx(0.143),
        "area_um2": pytest.approx(11082.4),
        "cells": 728,
        "die_area_um2": pytest.approx(36603.3),
        "die_width_um": pytest.approx(191.32),
        "die_height_um": pytest.approx(191.32),
    }


def test_printed_figures(work, capsys):
    assert load().main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 17" in lines
    assert "setup_slack_ns = 3.318" in lines
    assert "hold_slack_ns = 0.143" in lines
    assert "area_um2 = 11082.4" in lines


def test_clean_routing_counts_zero(work):
    report(work, "5_route_drc.rpt").write_text("")
    report(work, "drt_antennas.log").write_text("")
    set_metrics(work, "5_2_route.json", detailedroute__route__drc_errors=0,
                detailedroute__antenna__violating__nets=0)
    figures = load().figures(work)
    assert (figures["drc_violations"], figures["antenna_violations"]) == (0, 0)
    assert figures["violations"] == 1 + 5 + 4 + 2


def swap_corners(work, check):
    slow = report(work, f"6_slow_{check}.rpt").read_text()
    fast = report(work, f"6_fast_{check}.rpt").read_text()
    report(work, f"6_slow_{check}.rpt").write_text(fast.replace("Corner: fast", "Corner: slow"))
    report(work, f"6_fast_{check}.rpt").write_text(slow.replace("Corner: slow", "Corner: fast"))


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_setup_of_both_corners(work, swapped):
    if swapped:
        swap_corners(work, "setup")
    figures = load().figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(3.318)
    worse, better = ("fast", "slow") if swapped else ("slow", "fast")
    assert figures[f"setup_slack_{worse}_ns"] == pytest.approx(3.318)
    assert figures[f"setup_slack_{better}_ns"] == pytest.approx(4.197)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_hold_of_both_corners(work, swapped):
    if swapped:
        swap_corners(work, "hold")
    figures = load().figures(work)
    assert figures["hold_slack_ns"] == pytest.approx(0.143)
    worse = "slow" if swapped else "fast"
    assert figures[f"hold_slack_{worse}_ns"] == pytest.approx(0.143)


def test_violated_slack_is_negative(work):
    path = report(work, "6_slow_hold.rpt")
    path.write_text(path.read_text().replace("0.240   slack (MET)", "-0.052   slack (VIOLATED)"))
    set_metrics(work, "6_report.json", finish__timing__hold__ws=-0.0523)
    figures = load().figures(work)
    assert figures["hold_slack_ns"] == pytest.approx(-0.052)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.052)


MISSING = [
    "reports/" + STAGE + "/5_route_drc.rpt",
    "reports/" + STAGE + "/drt_antennas.log",
    "reports/" + STAGE + "/6_finish.rpt",
    "reports/" + STAGE + "/6_check_setup.rpt",
    "reports/" + STAGE + "/6_slow_setup.rpt",
    "reports/" + STAGE + "/6_fast_setup.rpt",
    "reports/" + STAGE + "/6_slow_hold.rpt",
    "reports/" + STAGE + "/6_fast_hold.rpt",
    "logs/" + STAGE + "/5_2_route.json",
    "logs/" + STAGE + "/6_report.json",
    "results/" + STAGE + "/6_final.def",
    "results/" + STAGE + "/6_final.sdc",
    "results/" + STAGE + "/6_final.v",
    "drc/6_final_sar_seq_full.lyrdb",
]


@pytest.mark.parametrize("name", MISSING)
def test_missing_report_fails(work, name, capsys):
    (work / name).unlink()
    module = load()
    with pytest.raises(module.ReportError, match="missing"):
        module.figures(work)
    assert module.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


GARBLED = {
    "drc report with a foreign line":
        ("5_route_drc.rpt", "violation type: Short", "Segmentation fault"),
    "antenna report with a foreign line":
        ("drt_antennas.log", "Net: _0405_", "Error: out of memory"),
    "slack report cut short":
        ("6_fast_setup.rpt", "4.197   slack (MET)", ""),
    "slack report without its paths":
        ("6_slow_hold.rpt", "Startpoint: rise_q[17]$_DFF_PN0_", "Startpoint"),
    "slack of the wrong sign":
        ("6_slow_setup.rpt", "3.318   slack (MET)", "-3.318   slack (MET)"),
    "slack report of the other corner":
        ("6_slow_setup.rpt", "Corner: slow", "Corner: fast"),
    "final report without a max cap count":
        ("6_finish.rpt", "max cap violation count 5", "max cap violation count"),
    "output delay of no port":
        ("../../../../results/" + STAGE + "/6_final.sdc", "-min -add_delay [get_ports {b[1]}]", "-min -add_delay"),
    "output delay of an unknown port":
        ("../../../../results/" + STAGE + "/6_final.sdc", "[get_ports {b[1]}]\nset_output_delay 45", "[get_ports {b[7]}]\nset_output_delay 45"),
    "output delay of both limits":
        ("../../../../results/" + STAGE + "/6_final.sdc", "-clock_fall -max -add_delay [get_ports {done}]", "-clock_fall -max -min [get_ports {done}]"),
    "DRC report cut short":
        ("../../../../drc/6_final_sar_seq_full.lyrdb", "</report-database>", ""),
    "DRC report of a deck that ran no extra rule":
        ("../../../../drc/6_final_sar_seq_full.lyrdb", "<name>LU.a</name>", "<name>LU.b</name>"),
    "DRC report without items":
        ("../../../../drc/6_final_sar_seq_full.lyrdb", "<items>", "<markers>"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_report_fails(work, case):
    name, old, new = GARBLED[case]
    replace(report(work, name), old, new)
    module = load()
    with pytest.raises(module.ReportError):
        module.figures(work)


def test_counts_disagreeing_with_the_flow_fail(work):
    module = load()
    set_metrics(work, "5_2_route.json", detailedroute__route__drc_errors=3)
    with pytest.raises(module.ReportError, match="router counted 3"):
        module.figures(work)


def test_empty_drc_report_needs_the_router_at_zero(work):
    report(work, "5_route_drc.rpt").write_text("")
    module = load()
    with pytest.raises(module.ReportError, match="router counted 2"):
        module.figures(work)


def test_slack_disagreeing_with_the_flow_fails(work):
    set_metrics(work, "6_report.json", finish__timing__setup__ws=1.659)
    module = load()
    with pytest.raises(module.ReportError, match="worst setup slack"):
        module.figures(work)


@pytest.mark.parametrize("text", ["{", "[]", '{"finish__timing__setup__ws": "3.3"}'])
def test_garbled_metrics_fail(work, text):
    (work / "logs" / STAGE / "6_report.json").write_text(text)
    module = load()
    with pytest.raises(module.ReportError):
        module.figures(work)


def test_incomplete_constraints_fail(work):
    report(work, "6_check_setup.rpt").write_text(
        "Warning: There are 1 unconstrained endpoints.\n  done\n")
    module = load()
    with pytest.raises(module.ReportError, match="unconstrained"):
        module.figures(work)


def results(work, name):
    return work / "results" / STAGE / name


def test_four_output_delays_a_port_count_none_missing(work):
    path = results(work, "6_final.sdc")
    replace(path, "set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {done}]",
            "set_output_delay 45.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]\n"
            "set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {done}]")
    assert load().figures(work)["output_delays_missing"] == 0


def test_a_port_without_delays_counts_four(work):
    path = results(work, "6_final.v")
    replace(path, " output [1:0] b;", " output [1:0] b;\n output strobe;")
    assert load().figures(work)["output_delays_missing"] == 1 + 4


def test_delays_dropped_by_a_later_line_count_missing(work):
    # the same edge and limit twice is one delay: the falling-edge max of b[0] is lost
    path = results(work, "6_final.sdc")
    replace(path, "45.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {b[0]}]",
            "45.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {b[0]}]")
    assert load().figures(work)["output_delays_missing"] == 1 + 1


def test_clean_drc_report_counts_zero(work):
    path = work / "drc" / "6_final_sar_seq_full.lyrdb"
    text = path.read_text()
    path.write_text(text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n")
    assert load().figures(work)["kit_drc_violations"] == 0


SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sar_seq")
 (DIVIDER /)
 (VOLTAGE 1.080::1.080)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 125.000::125.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sar_seq")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk clkbuf_0_clk/A (0.0407::0.0407) (0.0365::0.0365))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21o_1")
  (INSTANCE _0692_)
  (DELAY
   (ABSOLUTE
    (IOPATH A2 X (0.3173::0.3421) (0.3392::0.3655))
    (COND B1 == 1'b0
     (IOPATH A2 X (0.3173::0.3421) (0.3392::0.3655)))
    (IOPATH B1 X (0.2619::0.2776) (0.3222::0.3493))
   )
  )
 )
)
"""

CELL_DELAYS = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sar_seq")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_a21o_1")
  (INSTANCE _0692_)
  (DELAY
   (ABSOLUTE
    (IOPATH A2 X (0.3173:0.3421:0.3421) (0.3392:0.3655:0.3655))
    (IOPATH B1 X (0.2619:0.2776:0.2776) (0.3222:0.3493:0.3493))
   )
  )
 )
)
"""


def gate_reset():
    return load_script("flow_gate_reset", "flow/gate_reset.py")


def test_cell_delays_known_answer():
    assert gate_reset().cell_delays(SDF) == CELL_DELAYS


@pytest.mark.parametrize("text", ["", "(INTERCONNECT a b (1::1))\n",
                                  SDF.replace("     (IOPATH A2 X (0.3173::0.3421) (0.3392::0.3655)))\n", ""),
                                  SDF.replace("IOPATH", "PATHPULSE")])
def test_garbled_delays_fail(text):
    module = gate_reset()
    with pytest.raises(module.GateResetError):
        module.cell_delays(text)


def test_reset_figures_read_once_each():
    module = gate_reset()
    assert module.read_figures("reset_unknowns = 0\nreset_pulses = 6\nreset_code_wrong = 2\n") == {
        "reset_unknowns": 0, "reset_pulses": 6, "reset_code_wrong": 2}
    for output in ("reset_unknowns = 0\nreset_pulses = 6\n",
                   "reset_unknowns = 0\nreset_pulses = 1\nreset_pulses = 1\nreset_code_wrong = 0\n",
                   "reset_unknowns = 0\nreset_pulses = x\nreset_code_wrong = 0\n"):
        with pytest.raises(module.GateResetError):
            module.read_figures(output)


def test_gate_reset_without_a_netlist_fails(tmp_path, capsys):
    assert gate_reset().main([str(tmp_path), "--folder", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err
