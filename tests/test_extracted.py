import pytest

from script import load_script

merge = load_script("extracted", "layout/extracted.py")

SCHEMATIC = """* schematic
.subckt amp inp out vdd gnd
XM1 out inp gnd gnd sg13_lv_nmos w=5u l=0.18u ng=2 m=1
.ends
"""


def extracted(body):
    return "* extracted\n.subckt amp inp out vdd gnd\n" + body + ".ends amp\n"


def instances(text):
    return [line for line in text.splitlines() if line.startswith(("X", "C"))]


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_two_fingers_either_way_round_become_one_with_m_2_and_mean_areas():
    body = ("X0 out inp gnd gnd sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2.5u l=0.18u pre_layout=0\n"
            "X1 gnd inp out gnd sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2.5u l=0.18u pre_layout=0\n"
            "C0 out gnd 1.5f\n")
    lines = instances(merge.rewrite(extracted(body), SCHEMATIC))
    assert len(lines) == 2
    words = lines[0].split()
    assert words[:6] == ["X0", "out", "inp", "gnd", "gnd", "sg13_lv_nmos"]
    p = params(lines[0])
    assert p["m"] == "2"
    # X1's source (7p) is on out, X0's drain: drain area mean (1p + 7p) / 2, source (3p + 5p) / 2
    assert merge.spice_number(p["ad"]) == pytest.approx(4e-12)
    assert merge.spice_number(p["as"]) == pytest.approx(4e-12)
    assert merge.spice_number(p["pd"]) == pytest.approx(5e-6)
    assert merge.spice_number(p["ps"]) == pytest.approx(5e-6)
    assert p["w"] == "2.5u" and p["l"] == "0.18u" and p["pre_layout"] == "0"
    assert lines[1] == "C0 out gnd 1.5f"


def test_unequal_areas_keep_their_sides():
    body = ("X0 out inp gnd gnd sg13_lv_nmos ad=2p pd=1u as=8p ps=1u w=2.5u l=0.18u\n"
            "X1 out inp gnd gnd sg13_lv_nmos ad=4p pd=1u as=6p ps=1u w=2.5u l=0.18u\n")
    p = params(instances(merge.rewrite(extracted(body), SCHEMATIC))[0])
    assert merge.spice_number(p["ad"]) == pytest.approx(3e-12)
    assert merge.spice_number(p["as"]) == pytest.approx(7e-12)


def test_other_gate_size_or_computed_areas_stay_apart():
    body = ("X0 out inp gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2.5u l=0.18u\n"
            "X1 out vdd gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2.5u l=0.18u\n"
            "X2 out inp gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2.5u l=0.5u\n"
            "X3 out inp gnd gnd sg13_lv_nmos ad=9p pd=9u as=0 ps=0 w=2.5u l=0.18u\n"
            "X4 out inp gnd gnd sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2.5u l=0.18u\n")
    lines = instances(merge.rewrite(extracted(body), SCHEMATIC))
    assert len(lines) == 4
    computed = params(lines[3])
    assert computed["m"] == "2"
    assert all(merge.spice_number(computed[k]) == 0 for k in ("ad", "pd", "as", "ps"))


def test_ports_out_of_the_schematics_order_fail():
    text = extracted("").replace(".subckt amp inp out vdd gnd", ".subckt amp out inp vdd gnd")
    with pytest.raises(ValueError, match="ports"):
        merge.rewrite(text, SCHEMATIC)


def test_garbled_or_cut_netlists_fail(tmp_path):
    with pytest.raises(ValueError):
        merge.rewrite(extracted("X0 out inp gnd gnd sg13_lv_nmos ad=1p pd pd=1u as=1p ps=1u\n"), SCHEMATIC)
    with pytest.raises(ValueError):
        merge.rewrite(extracted("X0 out inp gnd gnd sg13_lv_nmos pd=1u as=1p ps=1u w=1u l=1u\n"), SCHEMATIC)
    with pytest.raises(ValueError, match="ends"):
        merge.rewrite("* cut\n.subckt amp inp out vdd gnd\nC0 out gnd 1f\n", SCHEMATIC)
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), str(tmp_path / "o")]) == 1
    assert not (tmp_path / "o").exists()
