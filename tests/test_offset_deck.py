"""The offset deck's search, run by ngspice on an ideal stand-in of the column (tests/cases/offset):
its comparator's offset, one value a setting, is the known answer."""
import re
import shutil
import subprocess

import pytest

from script import ROOT

CASE = ROOT / "tests" / "cases" / "offset"


def run_deck(tmp_path, off_std, off_fast):
    """benches/offset.sp with the real phase sequence, the column replaced by the ideal stand-in."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the offset deck's test cannot run")
    phase = (ROOT / "benches" / "phase_sequence.spice").read_text()
    assert ".include spice/column.spice" in phase
    (tmp_path / "phase.spice").write_text(phase.replace(".include spice/column.spice", f".include {CASE / 'ideal_column.spice'}"))
    deck = (ROOT / "benches" / "offset.sp").read_text()
    for name in ("bench_supplies", "phase_sequence"):
        assert f".include benches/{name}.spice" in deck
    deck = deck.replace(".include benches/phase_sequence.spice", f".include {tmp_path / 'phase.spice'}")
    deck = deck.replace(".include benches/bench_supplies.spice",
                        f".param vdd=1.2 vddh=3.3 off_std={off_std} off_fast={off_fast}\n"
                        f".include {ROOT / 'benches' / 'bench_supplies.spice'}")
    (tmp_path / "offset.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    for name in ("offset_std_mv", "offset_fast_mv", "offset_mv", "bracket_mv", "last_step_mv"):
        assert name in figures, f"{name} not printed:\n{done.stdout[-3000:]}"
    return {name: float(value) for name, value in figures.items()}


def test_offsets_of_both_settings_and_their_signs(tmp_path):
    # unequal offsets of opposite sign, so that a swapped setting or sign shows; the pedestal rises before
    # b9 in fast mode, so a pedestal left in shows there as 5 mV
    figures = run_deck(tmp_path, 3.3e-3, -7.6e-3)
    assert figures["offset_std_mv"] == pytest.approx(3.3, abs=0.15)
    assert figures["offset_fast_mv"] == pytest.approx(-7.6, abs=0.15)
    assert figures["offset_mv"] == figures["offset_fast_mv"]
    # half the last bit's 0.5 mV
    assert figures["last_step_mv"] == pytest.approx(0.25, abs=0.01)
    # the window runs from 16 mV (trial 0: 261 mV less b9's 250 plus the 5 mV pedestal) down 31.5 mV
    assert figures["bracket_mv"] == pytest.approx(min(16 - 3.3, 3.3 + 15.5, 16 - 7.6, -7.6 + 15.5), abs=0.2)


def test_a_flip_outside_the_window_is_not_found(tmp_path):
    # above trial 0 at the fast setting, below the window's bottom at the standard one
    figures = run_deck(tmp_path, -20e-3, 20e-3)
    assert figures["bracket_mv"] < 1
