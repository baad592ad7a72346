import pathlib

import pytest

from script import ROOT, load_script

couplings = load_script("couplings", "layout/couplings.py")

CASES = ROOT / "tests" / "cases" / "couplings"


def figures(case):
    return {name: value for name, value, _ in couplings.measure((CASES / case).read_text())}


def test_known_answer_sums_parallel_pieces_and_picks_the_worst_pair():
    f = figures("balanced.spice")
    # 0.5 fF and 2.5e-16 F between inp and top, either way round
    assert f["core_input_coupling_ff"] == pytest.approx(0.75)
    assert f["imbalance_in_pct"] == pytest.approx(0.0)
    # outp-gnd 9 fF against outn-gnd 10 fF; the cross couplings (outp-an against outn-ap) are equal
    assert f["imbalance_out_pct"] == pytest.approx(10.0)
    # an's two unnamed neighbours (0.4 + 0.1 fF) against ap's one (0.5 fF): equal as one neighbour
    assert f["imbalance_casc_pct"] == pytest.approx(0.0)
    assert f["imbalance_tail_pct"] == pytest.approx(0.0)
    assert f["core_pair_imbalance_pct"] == pytest.approx(10.0)


def test_unmirrored_pairs_in_both_orders():
    for case in ("unbalanced.spice", "swapped.spice"):
        f = figures(case)
        assert f["core_input_coupling_ff"] == pytest.approx(12.9)
        # outn-ap 8 fF against outp-an 0.4 fF, whichever side has the 8
        assert f["imbalance_out_pct"] == pytest.approx(95.0)
        assert f["imbalance_casc_pct"] == pytest.approx(95.0)
        # tail-an 11.6 against tail-ap 5.8
        assert f["imbalance_tail_pct"] == pytest.approx(50.0)
        assert f["core_pair_imbalance_pct"] == pytest.approx(95.0)
        # inp-bus 0.15 fF against top-bus 0.05 fF is under the floor: only the totals differ
        assert f["imbalance_in_pct"] == pytest.approx(100 * 0.1 / 33.05)


def test_a_coupling_over_the_floor_is_compared():
    text = (CASES / "unbalanced.spice").read_text().replace("C9 inp bus 0.15f", "C9 inp bus 0.3f")
    f = {name: value for name, value, _ in couplings.measure(text)}
    assert f["imbalance_in_pct"] == pytest.approx(100 * (0.3 - 0.05) / 0.3)


@pytest.mark.parametrize("case, words", [
    ("no_top.spice", "net top"),
    ("garbled.spice", "cannot read"),
    ("bad_value.spice", "not a number"),
    ("unknown_net.spice", "no mirror"),
    ("no_core.spice", "not closed"),
])
def test_bad_input_fails(case, words, capsys):
    with pytest.raises(couplings.CouplingError, match=words):
        couplings.measure((CASES / case).read_text())
    assert couplings.main([str(CASES / case)]) == 1
    assert "couplings:" in capsys.readouterr().err


def test_main_prints_figures_and_reads_signoff_netlist(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "balanced.spice"))
    assert couplings.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "core_input_coupling_ff = 0.75" in lines
    assert "core_pair_imbalance_pct = 10" in lines


def test_no_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert couplings.main([]) == 2
    assert couplings.main([str(CASES / "missing.spice")]) == 1
