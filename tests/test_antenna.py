import pytest

from script import ROOT, load_script

antenna = load_script("antenna", "layout/antenna.py")

CASES = ROOT / "tests" / "cases" / "antenna"


def test_counts_the_items_of_a_report():
    assert antenna.count_violations(CASES / "two.lyrdb", "preamp") == 2
    assert antenna.count_violations(CASES / "clean.lyrdb", "preamp") == 0


@pytest.mark.parametrize("case, words", [
    ("other_cell.lyrdb", "not 'preamp'"),
    ("no_rules.lyrdb", "no antenna rules"),
    ("garbled.lyrdb", "not a report database"),
    ("missing.lyrdb", "no report"),
])
def test_a_report_it_cannot_read_fails(case, words):
    with pytest.raises(antenna.AntennaError, match=words):
        antenna.count_violations(CASES / case, "preamp")


def planted_gds(path, plate_um):
    """A 0.13 x 0.5 um gate whose poly ends on a square Metal1 plate of side plate_um."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ant")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))

    box(1, 0, 0, 1, 0.5)          # Activ
    box(5, 0.45, -0.3, 0.58, 3)   # GatPoly over it, out to a pad
    box(5, 0.3, 2.5, 0.8, 3.0)
    box(6, 0.46, 2.66, 0.62, 2.82)  # Cont
    box(8, 0.3, 2.5, 0.3 + plate_um, 2.5 + plate_um)  # Metal1
    layout.write(str(path))


def test_the_deck_finds_a_planted_antenna_and_passes_a_small_pad(tmp_path, capsys):
    # 400 um2 of Metal1 on 0.065 um2 of gate: 6150 against the limit of 200, at each metal's
    # cumulative rule (Metal1 to TopMetal2); 1 um2 is a ratio of 15
    planted_gds(tmp_path / "ant.gds", 20.0)
    assert antenna.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "big"), "ant"]) == 0
    assert "antenna_ant = 7" in capsys.readouterr().out.splitlines()
    planted_gds(tmp_path / "ant.gds", 1.0)
    assert antenna.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "small"), "ant"]) == 0
    assert "antenna_violations = 0" in capsys.readouterr().out.splitlines()


def test_a_deck_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    planted_gds(tmp_path / "ant.gds", 1.0)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert antenna.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path), "ant"]) == 1
    assert "no antenna deck" in capsys.readouterr().err


def test_a_missing_layout_fails(tmp_path, capsys):
    assert antenna.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path), "nothing"]) == 1
    assert "antenna:" in capsys.readouterr().err


def test_a_layout_klayout_cannot_read_fails(tmp_path, capsys):
    (tmp_path / "ant.gds").write_text("not a GDS stream\n")
    assert antenna.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path), "ant"]) == 1
    assert "exited with" in capsys.readouterr().err


def test_cells_from_the_signoff_netlist(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt sampler in out gnd\n.ends\n.SUBCKT core a b\n.ends core\n")
    assert antenna.netlist_cells(netlist) == ["sampler", "core"]
    (tmp_path / "empty.spice").write_text("* no cells\n")
    with pytest.raises(antenna.AntennaError, match="no subcircuit"):
        antenna.netlist_cells(tmp_path / "empty.spice")
    # the netlist's first cell has no layout in the folder: an error, not a skip
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert antenna.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no layout" in capsys.readouterr().err
