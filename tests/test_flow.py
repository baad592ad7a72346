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
        "violations": 2 + 3 + 1 + 5 + 4,
        "drc_violations": 2,
        "antenna_violations": 3,
        "drv_violations": 1 + 5 + 4,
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
    assert "violations = 15" in lines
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
    assert figures["violations"] == 1 + 5 + 4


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
