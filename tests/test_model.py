import os
import subprocess
import sys

import numpy as np
import pytest

from model import bench, blocks, equations, spice
from model.spice import SimulationError
from test_stair import column_run, ideal_codes, LEVELS, VDD

from hodsar.waves import Waves

UNIT = 2.1318e-15
VREF = 0.6
RESET = 0.95
# the ideal column's step, and the pedestal of 48 units on C_R of 1024
STEP = VREF / 1024
PEDESTAL = VREF * 48 / 1024
BINARY = [2 ** bit for bit in range(10)]


def column(units=BINARY, **changes):
    """Parameters of a column with bits of UNITS unit capacitors, 1024 units a side and nothing else."""
    fields = dict(vref=VREF, c_bits=np.array(units) * UNIT, c_top=1024 * UNIT, c_inp=1024 * UNIT,
                  c_ped=48 * UNIT, signal_levels=[0.3, 0.7, 1.1], top_charge=[0.0] * 3, inp_charge=[0.0] * 3,
                  common_mode=0.978, top_per_common=0.0, inp_per_common=0.0, top_per_difference=0.0,
                  inp_per_difference=0.0, offset=0.0)
    fields.update(changes)
    return equations.Parameters(**fields)


# --- the SAR -----------------------------------------------------------------------------------

def test_binary_transitions_are_the_codes():
    np.testing.assert_allclose(equations.transitions(BINARY), np.arange(1, 1024), rtol=0, atol=1e-12)


def test_transitions_agree_with_the_greedy_search_on_uneven_weights():
    weights = np.array(BINARY, dtype=float) * (1 + np.random.default_rng(3).normal(0, 0.05, 10))
    thresholds = equations.transitions(weights)
    for code in (1, 2, 255, 256, 511, 512, 700, 1023):
        below = equations.sar_code(thresholds[code - 1] - 1e-9, weights)
        above = equations.sar_code(thresholds[code - 1] + 1e-9, weights)
        assert below < code <= above


def test_sar_keeps_a_bit_only_below_the_target():
    assert equations.sar_code(5.5, BINARY) == 5
    assert equations.sar_code(5.0, BINARY) == 4
    assert equations.sar_code(0.5, BINARY) == 0
    assert equations.sar_code(2000.0, BINARY) == 1023


# --- the column's linearity ------------------------------------------------------------------------

def test_ideal_bank_has_no_dnl_or_inl():
    dnl, inl = equations.linearity(column(), RESET)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_ideal_transitions_sit_at_the_step_less_the_pedestal():
    levels = equations.input_transitions(column(), RESET)
    np.testing.assert_allclose(levels, np.arange(1, 1024) * STEP - PEDESTAL, rtol=0, atol=1e-9)
    assert equations.lsb(column(), RESET) == pytest.approx(STEP, rel=1e-9)


def test_one_unit_missing_from_bit_8():
    # bit 8 of 255 units: code 255 (bits 7..0, 255 units) and code 256 (bit 8, 255 units) are the
    # same weight, so codes 255 and 767 never occur, and code 511 is two units wide
    units = list(BINARY)
    units[8] = 255
    dnl, inl = equations.linearity(column(units), RESET)
    codes = np.arange(1, 1023)
    assert dnl[codes == 255][0] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[codes == 767][0] == pytest.approx(-1.0, abs=1e-9)
    assert 1.0 < dnl[codes == 511][0] < 1.003
    others = np.isin(codes, (255, 511, 767), invert=True)
    assert np.max(np.abs(dnl[others])) < 1e-3
    found = equations.sar_code(np.linspace(0, 1024, 200001), np.array(units, dtype=float))
    assert 255 not in found and 767 not in found and 254 in found and 256 in found


def test_comparator_offset_shifts_every_code_by_its_amount():
    signal = RESET - np.linspace(0.01, 0.5, 97)
    plain = equations.codes(column(), RESET, signal)
    shifted = equations.codes(column(offset=3 * STEP), RESET, signal)
    # the bit is kept only when inp - top is above the offset: a positive offset lowers every code
    np.testing.assert_array_equal(shifted, plain - 3)
    levels = equations.input_transitions(column(offset=-5 * STEP), RESET)
    np.testing.assert_allclose(levels, equations.input_transitions(column(), RESET) - 5 * STEP, atol=1e-9)


def test_charge_left_on_each_input_moves_the_codes_its_way():
    signal = RESET - np.linspace(0.01, 0.5, 41)
    plain = equations.codes(column(), RESET, signal)
    charge = 4 * STEP * 1024 * UNIT
    top = equations.codes(column(top_charge=[charge] * 3), RESET, signal)
    inp = equations.codes(column(inp_charge=[charge] * 3), RESET, signal)
    np.testing.assert_array_equal(top, plain - 4)
    np.testing.assert_array_equal(inp, plain + 4)


def test_charge_that_grows_with_the_signal_is_a_gain():
    # Q_T = -k C_T Vs makes the top plate read Vs (1 - k): the transitions stretch by 1 / (1 - k)
    k = 0.05
    levels = [0.3, 0.7, 1.1]
    stretched = column(top_charge=[-k * 1024 * UNIT * level for level in levels])
    assert equations.lsb(stretched, RESET) == pytest.approx(STEP / (1 - k), rel=1e-6)


def test_parameters_refuse_levels_outside_their_tables():
    with pytest.raises(ValueError):
        equations.codes(column(), RESET, 1.2)
    with pytest.raises(ValueError):
        column(c_bits=np.ones(9) * UNIT)
    with pytest.raises(ValueError):
        column(signal_levels=[0.3, 0.2, 1.1])
    with pytest.raises(ValueError):
        column(top_charge=[0.0, float("nan"), 0.0])


def test_ktc_of_both_samples():
    parameters = column(temperature=300.0)
    expected = np.sqrt(2 * 1.380649e-23 * 300.0 / (1024 * UNIT))
    assert parameters.ktc_noise() == pytest.approx(expected, rel=1e-9)
    assert column(noise=expected, temperature=300.0).total_noise() == pytest.approx(expected * np.sqrt(2), rel=1e-9)


# --- block runs' output -------------------------------------------------------------------------

def test_results_are_read_once_each_and_finite():
    log = "junk\nmodel_result c_bit0 2.1e-15\nmodel_result c_bank 2.18E-12\n"
    assert spice.results(log, ["c_bit0", "c_bank"]) == {"c_bit0": 2.1e-15, "c_bank": 2.18e-12}


@pytest.mark.parametrize("log", [
    "model_result c_bit0 2.1e-15\n",                                  # c_bank missing
    "model_result c_bit0 2.1e-15\nmodel_result c_bank \n",            # empty value, as after a failed meas
    "model_result c_bit0 2.1e-15\nmodel_result c_bank abc\n",
    "model_result c_bit0 2.1e-15\nmodel_result c_bank nan\n",
    "model_result c_bit0 1e-15\nmodel_result c_bit0 2e-15\nmodel_result c_bank 1e-12\n",
])
def test_missing_or_garbled_results_fail(log):
    with pytest.raises(SimulationError):
        spice.results(log, ["c_bit0", "c_bank"])


def test_an_error_in_the_log_fails():
    with pytest.raises(SimulationError):
        spice.check_log("Note: fine\nError: measure  held0  find(AT) : out of interval\n")
    with pytest.raises(SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    spice.check_log("Note: Dynamic gmin stepping completed\n")


def test_ngspice_failure_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run("* broken\nr1 a 0 1k\nxnone a b nosuchcell\n.control\nop\n.endc\n.end\n", "broken", str(tmp_path))


def capacitor_values(**changes):
    values = {f"c_bit{bit}": 2 ** bit * UNIT for bit in range(10)}
    values.update(c_ped=48 * UNIT, c_bank=1024 * UNIT, c_cref=1024 * UNIT)
    values.update(changes)
    return values


def test_capacitors_are_checked():
    bits, bank, cref, ped = blocks.capacitors(capacitor_values())
    assert bits[9] == pytest.approx(512 * UNIT) and bank == pytest.approx(1024 * UNIT)
    with pytest.raises(SimulationError):
        blocks.capacitors(capacitor_values(c_bit3=-8 * UNIT))
    with pytest.raises(SimulationError):
        blocks.capacitors(capacitor_values(c_bank=1000 * UNIT))


def test_sampler_charge_known_answer():
    values = {"c_hold": 2e-12}
    for index, level in enumerate(blocks.SAMPLER_LEVELS):
        values[f"bus{index}"] = level
        values[f"held{index}"] = level - 0.004 - 0.001 * index
    levels, charge = blocks.sampler_charges(values)
    np.testing.assert_allclose(charge, [-2e-12 * (0.004 + 0.001 * index) for index in range(len(levels))])
    values["bus2"] = 0.5
    with pytest.raises(SimulationError):
        blocks.sampler_charges(values)


def test_offset_found_only_inside_its_window():
    assert blocks.comparator_offset({"offset_lower": 0.0010, "offset_upper": 0.0012, "balance": 0.0}) == \
        pytest.approx(0.0011)
    edge = blocks.OFFSET_WINDOW - 1e-6
    with pytest.raises(SimulationError):
        blocks.comparator_offset({"offset_lower": edge, "offset_upper": blocks.OFFSET_WINDOW, "balance": 0.0})
    with pytest.raises(SimulationError):
        blocks.comparator_offset({"offset_lower": -blocks.OFFSET_WINDOW, "offset_upper": -edge, "balance": 0.0})


def test_noise_is_referred_by_the_gain():
    assert blocks.preamplifier_noise({"gain": 10.0, "noise_out_v": 1e-3}) == pytest.approx(1e-4)
    with pytest.raises(SimulationError):
        blocks.preamplifier_noise({"gain": 0.5, "noise_out_v": 1e-3})


def test_input_capacitances_known_answer():
    # 100 fF to the common mode on each input; with inp - top, +150 fF on inp and -150 fF on top
    step, common = blocks.DIFFERENCE_STEP, blocks.COMMON_STEP
    values = {"q_top_decision": 0.0, "q_inp_decision": 0.0,
              "q_top_common": 100e-15 * common, "q_inp_common": 100e-15 * common,
              "q_top_difference": -100e-15 * step / 2 - 150e-15 * step,
              "q_inp_difference": -100e-15 * step / 2 + 150e-15 * step}
    np.testing.assert_allclose(blocks.input_capacitances(values), [100e-15, 100e-15, -150e-15, 150e-15])


def test_sampled_charges_known_answer():
    schedule = blocks.Sampling()
    values = {"c_top_equivalent": 2e-12, "c_inp_equivalent": 2e-12}
    for index, level in enumerate(blocks.SAMPLING_LEVELS):
        top_step, inp_step = schedule.steps[index]
        values.update({f"reset{index}": 0.95, f"signal{index}": level,
                       f"top{index}": level + top_step + 0.002, f"inp{index}": 0.95 + inp_step - 0.001})
    rows = blocks.sampled_charges(values, schedule)
    np.testing.assert_allclose(rows[:, 4], 4e-15)
    np.testing.assert_allclose(rows[:, 5], -2e-15)
    values["signal3"] = 0.3
    with pytest.raises(SimulationError):
        blocks.sampled_charges(values, schedule)


def test_wire_loads_of_one_subcircuit(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text(".subckt other top gnd\ncw top gnd 1p\n.ends\n"
                       ".subckt column_analog top inp gnd\nxcore top inp gnd core\ncw_a top gnd 10f\n"
                       "cw_b gnd top 5f\ncw_c inp gnd 2.5f\ncw_d top inp 3f\n.ends column_analog\n")
    loads = blocks.wire_loads(str(netlist))
    assert loads["top"] == pytest.approx(15e-15) and loads["inp"] == pytest.approx(2.5e-15)
    netlist.write_text(".subckt column_analog top gnd\ncw top gnd tenf\n.ends\n")
    with pytest.raises(SimulationError):
        blocks.wire_loads(str(netlist))


def test_the_columns_own_wire_load_on_top_is_read():
    assert blocks.wire_loads(os.path.join(spice.project_root(), "spice", "column.spice"))["top"] > 0


def test_decks_include_header_and_cells():
    for deck in (blocks.capacitor_deck("H.spice", "N.spice"), blocks.sampler_deck("H.spice", "N.spice"),
                 blocks.comparator_deck("H.spice", "N.spice"), blocks.sampling_deck("H.spice", "N.spice")):
        assert deck.startswith("* hodsar model")
        assert ".include H.spice\n.include N.spice\n" in deck
        assert "=" not in "".join(line for line in deck.splitlines() if line.startswith("echo"))


# --- the benches --------------------------------------------------------------------------------

def test_parameters_survive_the_log(tmp_path, capsys):
    parameters = column(units=[1, 2, 4, 8, 16, 32, 64, 128, 255, 512], offset=1e-4, noise=5e-5,
                        sampler_levels=[0.3, 0.7, 1.1], sampler_charge=[-1e-14, -9e-15, -8e-15])
    bench.linearity(parameters)
    log = tmp_path / "command.log"
    log.write_text(capsys.readouterr().out)
    assert "dnl_lsb = 1.0" in log.read_text()
    dnl, inl = bench.linearity_from_log(str(log))
    expected_dnl, expected_inl = equations.linearity(parameters, RESET)
    np.testing.assert_allclose(dnl, expected_dnl)
    np.testing.assert_allclose(inl, expected_inl)
    for line in log.read_text().splitlines():
        assert "=" not in line or line.split(" = ")[0] in ("dnl_lsb", "inl_lsb", "lsb_mv", "offset_mv", "noise_lsb")


def test_log_without_parameters_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("dnl_lsb = 0.2\n")
    with pytest.raises(ValueError):
        bench.parameters_from_log(str(log))


def test_worst_difference_either_way():
    assert bench.worst_difference([10, 20, 31, 40], [10, 20, 30, 42]) == (2, 3)
    assert bench.worst_difference([10, 22, 30, 40], [11, 20, 30, 40]) == (2, 1)
    assert bench.worst_difference([5, 5], [5, 5]) == (0, 0)
    with pytest.raises(SimulationError):
        bench.worst_difference([1, 2, 3], [1, 2])


def write_waves(path, waves):
    names = sorted(waves.vectors)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(waves.time, *(waves.vectors[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_staircase_samples_known_answer(tmp_path):
    codes = ideal_codes(LEVELS)
    path = tmp_path / "column.dat"
    write_waves(path, column_run(codes, LEVELS))
    rows = bench.staircase_samples(str(path), VDD)
    np.testing.assert_allclose(rows[:, 0], 0.95, atol=1e-6)
    np.testing.assert_allclose(rows[:, 0] - rows[:, 1], LEVELS, atol=1e-6)
    np.testing.assert_array_equal(rows[:, 2], codes)


def test_staircase_without_a_sampling_edge_fails(tmp_path):
    waves = column_run(ideal_codes(LEVELS), LEVELS)
    vectors = dict(waves.vectors)
    vectors["phi_s"] = np.zeros_like(waves.time)
    path = tmp_path / "column.dat"
    write_waves(path, Waves(waves.time, vectors))
    with pytest.raises(SimulationError):
        bench.staircase_samples(str(path), VDD)
    with pytest.raises(SimulationError):
        bench.staircase_samples(str(tmp_path / "missing.dat"), VDD)


def test_staircase_deck_is_the_project_deck_expanded():
    deck = bench.staircase_deck("H.spice", "N.spice", spice.project_root())
    assert deck.splitlines()[1:3] == [".include H.spice", ".include N.spice"]
    assert "$ROOT" not in deck and "build/seq/sar_seq.so" in deck
    assert ".tran 1n {tstop} 0 5n" in deck and "wrdata column.dat" in deck
    assert not any(line.lower().startswith(".include") for line in deck.splitlines()[3:])


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include nothere.spice\n.end\n")
    with pytest.raises(SimulationError):
        bench.expand("deck.sp", str(tmp_path))


def test_bench_without_the_sign_offs_files_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "none.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    completed = subprocess.run([sys.executable, "-m", "model", "linearity"], cwd=spice.project_root(),
                               env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "dnl_lsb" not in completed.stdout
    environment.pop("SIGNOFF_DIR")
    completed = subprocess.run([sys.executable, "-m", "model", "agree"], cwd=spice.project_root(),
                               env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
