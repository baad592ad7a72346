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
    # offsets 5 to 15 mV from the sample's own balance, as at ff_hot, past the earlier 2 mV window
    assert blocks.comparator_offset({"offset_lower": -0.0098, "offset_upper": -0.00978, "balance": -0.0048}) == \
        pytest.approx(-0.00979)
    assert blocks.comparator_offset({"offset_lower": 0.0235, "offset_upper": 0.02352, "balance": 0.0085}) == \
        pytest.approx(0.02351)
    assert 0.015 <= blocks.OFFSET_WINDOW <= 0.05
    # the last interval is no wider than 40 uV
    assert 2 * blocks.OFFSET_WINDOW / 2 ** blocks.OFFSET_STEPS <= 40e-6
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


def sampling_schedule():
    bits = np.array(BINARY) * UNIT
    return blocks.Sampling(VREF * bits / (1024 * UNIT), VREF * 48 / 1024, RESET)


def test_sampled_charges_known_answer():
    schedule = sampling_schedule()
    values = {"c_top_equivalent": 2e-12, "c_inp_equivalent": 2e-12}
    for index, level in enumerate(schedule.levels):
        plate = schedule.trial_plate(300, index)
        values.update({f"reset{index}": 0.95, f"signal{index}": level, f"code{index}": 300, f"plate{index}": plate,
                       f"top{index}": level + plate + 0.002, f"inp{index}": 0.95 + PEDESTAL - 0.001})
    rows = blocks.sampled_charges(values, schedule)
    np.testing.assert_allclose(rows[:, 4], 4e-15)
    np.testing.assert_allclose(rows[:, 5], -2e-15)
    for change in ({"signal3": 0.3}, {"plate2": values["plate2"] + 1e-4}, {"code1": 300.5}):
        with pytest.raises(SimulationError):
            blocks.sampled_charges({**values, **change}, schedule)


def test_sampling_trials_follow_the_columns_schedule():
    schedule = sampling_schedule()
    half = blocks.HALF
    for plates, decisions, (reset_at, signal_at, read_at) in zip(schedule.plates, schedule.decisions, schedule.reads):
        release = plates - 3 * half
        assert reset_at == pytest.approx(release + half - 1e-9) and signal_at == pytest.approx(release + 2 * half - 1e-9)
        # a decision as each strobe falls, in the second half of every 1 us trial; the state read just
        # before the last strobe, b0's, a half-cycle after its plate moved
        np.testing.assert_allclose(np.diff(decisions), 2 * half)
        assert decisions[0] == pytest.approx(plates + 2 * half + blocks.DECISION_DELAY)
        assert read_at == pytest.approx(plates + 19 * half - blocks.READ_BEFORE)
    # levels outside the middle of the range are shifted to half scale, the others are not
    assert schedule.shifts[0] > 0 and schedule.shifts[-1] < 0 and schedule.shifts[2] == 0
    control = blocks.sampling_control(schedule)
    assert control.count("stop when time >") == len(schedule.levels) * 11
    assert control.count("alter vp_top dc") == len(schedule.levels) * 11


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
    for deck in (blocks.capacitor_deck("H.spice", "N.spice", VREF), blocks.sampler_deck("H.spice", "N.spice"),
                 blocks.comparator_deck("H.spice", "N.spice", blocks.Decision(0.9765), RESET),
                 blocks.sampling_deck("H.spice", "N.spice", sampling_schedule())):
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
        assert "=" not in line or line.split(" = ")[0] in ("dnl_lsb", "inl_lsb", "lsb_mv", "offset_mv",
                                                           "noise_estimate_lsb")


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


# --- the comparator's terms and the block runs' assembly, by known answers ------------------------

def loaded_column(**changes):
    """A column with unequal, non-zero comparator input capacitances, charges and offset."""
    fields = dict(top_charge=[-60e-15, -30e-15, -10e-15], inp_charge=[-3e-15, -3.2e-15, -3.5e-15],
                  common_mode=0.97, top_per_common=80e-15, inp_per_common=95e-15,
                  top_per_difference=-140e-15, inp_per_difference=150e-15, offset=0.8e-3)
    fields.update(changes)
    return column(**fields)


def solve_decision(parameters, reset, signal, weight):
    """(inp, top) from the two charge equations, solved together: with W = vref sum(c_k C_k),
    C_I (inp - Vr) = vref C_ped + Q_I - a_I (cm - cm0) - b_I (inp - top)
    C_T (top - Vs) = W + Q_T - a_T (cm - cm0) - b_T (inp - top), cm = (inp + top) / 2."""
    p = parameters
    matrix = np.array([[p.c_inp + p.inp_per_common / 2 + p.inp_per_difference,
                        p.inp_per_common / 2 - p.inp_per_difference],
                       [p.top_per_common / 2 + p.top_per_difference,
                        p.c_top + p.top_per_common / 2 - p.top_per_difference]])
    right = np.array([p.c_inp * reset + p.vref * p.c_ped + p.inp_sampled(signal) + p.inp_per_common * p.common_mode,
                      p.c_top * signal + weight + p.top_sampled(signal) + p.top_per_common * p.common_mode])
    return np.linalg.solve(matrix, right)


@pytest.mark.parametrize("signal", [0.45, 0.62, 0.9])
def test_effective_input_is_the_two_by_two_charge_solve(signal):
    # the weight at which the solved inputs sit at inp - top = offset is the trial code's threshold:
    # the model's u must equal it over C_T
    parameters = loaded_column()
    differences = []
    for weight in (0.1e-12, 0.2e-12):
        inp, top = solve_decision(parameters, RESET, signal, weight)
        differences.append(inp - top - parameters.offset)
    threshold = 0.1e-12 - differences[0] * 0.1e-12 / (differences[1] - differences[0])
    assert parameters.effective_input(RESET, signal) == pytest.approx(threshold / parameters.c_top, abs=1e-9)
    inp, top = parameters.decision_inputs(RESET, signal)
    solved = solve_decision(parameters, RESET, signal, threshold)
    np.testing.assert_allclose([inp, top], solved, atol=1e-9)


def test_comparator_terms_move_the_effective_input_their_way():
    # each term alone, against the column without it: known shifts of u in volts
    signal, plain = 0.62, column(common_mode=0.97).effective_input(RESET, 0.62)
    inp0 = (1024 * UNIT * RESET + VREF * 48 * UNIT) / (1024 * UNIT)
    # offset alone: u falls by the offset
    assert column(offset=0.8e-3).effective_input(RESET, signal) - plain == pytest.approx(-0.8e-3, abs=1e-12)
    # top's capacitance with inp - top alone: charge b_T * offset leaves top, u rises by b_T offset / C_T
    moved = column(offset=0.8e-3, top_per_difference=-140e-15).effective_input(RESET, signal)
    assert moved - (plain - 0.8e-3) == pytest.approx(-140e-15 * 0.8e-3 / (1024 * UNIT), rel=1e-6)
    # top's capacitance with the common mode alone, the decision state (at inp0, balanced) 10 mV above cm0
    moved = column(common_mode=inp0 - 0.01, top_per_common=80e-15).effective_input(RESET, signal)
    assert moved - plain == pytest.approx(80e-15 * 0.01 / (1024 * UNIT), rel=1e-6)
    # inp's capacitance with the common mode: inp settles below its sample, closer to cm0
    moved = column(common_mode=inp0 - 0.01, inp_per_common=95e-15).effective_input(RESET, signal)
    assert moved - plain == pytest.approx(-95e-15 * 0.01 / (1024 * UNIT + 95e-15), rel=1e-6)
    # inp's capacitance with inp - top: b_I offset leaves inp
    moved = column(offset=0.8e-3, inp_per_difference=150e-15).effective_input(RESET, signal)
    assert moved - (plain - 0.8e-3) == pytest.approx(-150e-15 * 0.8e-3 / (1024 * UNIT), rel=1e-6)


def test_bowed_transitions_use_the_best_fit_lsb():
    # levels = a line plus a cubic orthogonal to 1 and k: the best-fit line is that line, while the
    # end points give another slope; INL is the cubic over the slope, DNL its steps
    index = np.arange(1, 1024, dtype=float)
    x = index - index.mean()
    cubic = x ** 3 - x * np.sum(x ** 4) / np.sum(x ** 2)
    slope, bow = 0.55e-3, 0.5 / np.max(np.abs(cubic))
    levels = 0.02 + slope * index + slope * bow * cubic
    dnl, inl = equations.linearity_of_transitions(levels)
    np.testing.assert_allclose(inl, bow * cubic, atol=1e-9)
    np.testing.assert_allclose(dnl, np.diff(bow * cubic), atol=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0.5, rel=1e-6)
    end_point = (levels[-1] - levels[0]) / (levels.size - 1)
    assert abs(end_point / slope - 1) > 5e-4


CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def canned_run(changes=None):
    """A block runner that returns the canned logs of tests/cases/model, with some values changed."""
    def run(deck, name, folder):
        assert deck.startswith("* hodsar model") and ".include H.spice\n.include N.spice\n" in deck
        with open(os.path.join(CASES, f"{name}.txt")) as handle:
            text = handle.read()
        for key, value in (changes or {}).items():
            text = "\n".join(f"model_result {key} {value}" if line.split()[1:2] == [key] else line
                             for line in text.splitlines()) + "\n"
        return text
    return run


def canned(name):
    with open(os.path.join(CASES, f"{name}.txt")) as handle:
        return spice.results(handle.read(), [])


def test_block_runs_assembled_from_canned_logs(tmp_path):
    parameters = blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run())
    wire = blocks.wire_loads(os.path.join(spice.project_root(), "spice", "column.spice"))
    assert wire["top"] > 0 and wire["inp"] == 0
    # vref from the bench's supplies; the top plate's wire load added to the bank
    assert parameters.vref == 0.6
    assert parameters.c_top == pytest.approx(1024 * 2.13e-15 + wire["top"], rel=1e-12)
    assert parameters.c_inp == pytest.approx(1024 * 2.13e-15, rel=1e-12)
    # the comparator's offset (+0.4 mV, its sign kept) and capacitances from the canned charges
    assert parameters.offset == pytest.approx(0.4e-3, rel=1e-9)
    np.testing.assert_allclose([parameters.top_per_common, parameters.inp_per_common, parameters.top_per_difference,
                                parameters.inp_per_difference], [80e-15, 95e-15, -140e-15, 150e-15], rtol=1e-6)
    assert parameters.noise == pytest.approx(1e-3 / 14, rel=1e-9)
    # the decision states sit about 0.9765 V, their mean the comparator's common mode
    assert parameters.common_mode == pytest.approx(0.9765, abs=1e-9)
    # each state's charge, moved to that common mode and balance: Q + a (cm - cm0) + b (inp - top)
    sampled = canned("sampling")
    pedestal = 0.6 * 48 / 1024
    for index in range(6):
        top, inp = sampled[f"top{index}"], sampled[f"inp{index}"]
        signal, plate = sampled[f"signal{index}"], sampled[f"plate{index}"]
        common, difference = (top + inp) / 2 - 0.9765, inp - top
        assert common == pytest.approx(0.001 * (index - 2.5), abs=1e-9)
        expected_top = 2.2e-12 * (top - signal - plate) + 80e-15 * common - 140e-15 * difference
        expected_inp = 2.19e-12 * (inp - 0.95 - pedestal) + 95e-15 * common + 150e-15 * difference
        assert parameters.top_charge[index] == pytest.approx(expected_top, abs=1e-21)
        assert parameters.inp_charge[index] == pytest.approx(expected_inp, abs=1e-21)
    np.testing.assert_allclose(parameters.signal_levels, blocks.SAMPLING_LEVELS)


@pytest.mark.parametrize("changes", [
    {"top2": 0.9765 - 0.0004 - 0.0035},      # inp - top 3.5 mV past the offset
    {"top4": 0.95, "inp4": 0.95},            # common mode 26 mV below the decision state's
    {"code3": 148},                          # a code whose last trial is not the plate read
    {"offset_upper": 0.0204},                # offset at the edge of the bisection's window (0.4 + 20 mV)
    {"offset_lower": -0.0196},               # and at its other edge
])
def test_block_runs_refuse_a_state_past_their_steps(tmp_path, changes):
    with pytest.raises(SimulationError):
        blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run(changes))


def test_leftover_past_the_step_fails():
    capacitances = (80e-15, 95e-15, -140e-15, 150e-15)
    rows = np.array([[0.95, 0.6, 0.9770, 0.9760, -50e-15, -3e-15]])
    top, inp = blocks.balanced_charges(rows, 0.9765, capacitances, 0.4e-3)
    assert top[0] == pytest.approx(-50e-15 + 80e-15 * 0 - 140e-15 * 1e-3, abs=1e-21)
    for offset in (-2.1e-3, 4.1e-3):
        with pytest.raises(SimulationError):
            blocks.balanced_charges(rows, 0.9765, capacitances, offset)
    with pytest.raises(SimulationError):
        blocks.balanced_charges(rows, 0.9765 + blocks.COMMON_STEP + 1e-3, capacitances, 0.4e-3)


# --- the cells run that calibrates the equivalent capacitors ------------------------------------

def cells_schedule():
    bits = np.array(BINARY) * UNIT
    return blocks.Sampling(VREF * bits / (1024 * UNIT), VREF * 48 / 1024, RESET, levels=blocks.CALIBRATION_LEVELS)


def test_cell_charges_known_answer():
    schedule = cells_schedule()
    bits = np.array(BINARY) * UNIT
    values = {}
    for index, level in enumerate(schedule.levels):
        values.update({f"reset{index}": 0.95, f"signal{index}": level, f"code{index}": 300, f"plate{index}": 301,
                       f"top{index}": 0.976, f"inp{index}": 0.977, f"vref{index}": 0.6})
    rows = blocks.cell_charges(values, schedule, bits, 2.2e-12, 2.1e-12, 48 * UNIT)
    # code 300 tried b0 last: bits 0, 2, 3, 5 and 8 at vref, 301 units
    for index, level in enumerate(schedule.levels):
        assert rows[index, 4] == pytest.approx(2.2e-12 * (0.976 - level) - 0.6 * 301 * UNIT, rel=1e-12)
        assert rows[index, 5] == pytest.approx(2.1e-12 * (0.977 - 0.95) - 0.6 * 48 * UNIT, rel=1e-12)
    for change in ({"plate1": 300}, {"plate0": 303}, {"code2": 300.5}, {"vref1": 0.3}, {"signal2": 0.5}):
        with pytest.raises(SimulationError):
            blocks.cell_charges({**values, **change}, schedule, bits, 2.2e-12, 2.1e-12, 48 * UNIT)
    del values["vref2"]
    with pytest.raises(KeyError):
        blocks.cell_charges(values, schedule, bits, 2.2e-12, 2.1e-12, 48 * UNIT)


def test_calibration_is_the_difference_at_its_levels_and_the_nearest_beyond():
    levels = np.array(blocks.SAMPLING_LEVELS)
    equivalent = (levels, np.arange(6) * 1e-15, -np.arange(6) * 1e-15)
    cells = (np.array([0.55, 0.75, 0.9]), np.array([1, 2, 3]) * 1e-15 - 3e-15, -np.array([1, 2, 3]) * 1e-15 + 1e-15)
    top, inp = blocks.calibration(levels, equivalent, cells)
    np.testing.assert_allclose(top, [-3e-15] * 6, rtol=1e-12)
    np.testing.assert_allclose(inp, [1e-15] * 6, rtol=1e-12)
    # a difference that changes with the level: linear between the levels, the nearest one's beyond
    cells = (cells[0], np.array([1, 2, 3]) * 1e-15 + [-4e-15, -2e-15, 0.0], cells[2])
    top, _ = blocks.calibration(np.array([0.35, 0.55, 0.65, 0.9, 1.05]), equivalent, cells)
    np.testing.assert_allclose(top, [-4e-15, -4e-15, -3e-15, 0.0, 0.0], atol=1e-27)
    for bad in ((np.array([0.6, 0.75, 0.9]), cells[1], cells[2]),        # a level the equivalent run lacks
                (np.array([0.75]), cells[1][:1], cells[2][:1]),          # one level
                (np.array([0.9, 0.75, 0.55]), cells[1], cells[2]),       # falling levels
                (cells[0], np.array([np.nan, 0, 0]), cells[2])):         # not finite
        with pytest.raises(SimulationError):
            blocks.calibration(levels, equivalent, bad)


def test_cells_control_sets_the_banks_own_bits():
    control = blocks.sampling_control(cells_schedule(), cells=True)
    levels = len(blocks.CALIBRATION_LEVELS)
    assert "vp_top" not in control and "vp_inp" not in control
    assert control.count("alter vb9 dc = $&logic_high") == levels
    assert control.count("alter vped dc = $&logic_high") == levels and control.count("alter vped dc = 0") == levels
    # each bit set once a conversion, cleared when it is not kept and at done
    for bit in range(10):
        assert control.count(f"alter vb{bit} dc = $&logic_high") == levels
        assert control.count(f"alter vb{bit} dc = 0") == 2 * levels
    # a level that needs a shift of the top plate cannot be run on the bank's own bits
    with pytest.raises(SimulationError):
        blocks.sampling_control(sampling_schedule(), cells=True)
    deck = blocks.sampling_deck("H.spice", "N.spice", cells_schedule(), wires=(10e-15, 0.0))
    assert "xbank top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 bank" in deck and "xcref inp ped vref vdd 0 cref" in deck
    assert "cw_top top 0 1.000000e-14" in deck and "cw_inp" not in deck and "cap_cmim" not in deck


def test_calibration_shift_known_answer():
    notes = {"calibration_levels": [0.55, 0.75, 0.9], "calibration_top": [-3e-15, -2e-15, -1e-15, 0, 0, 0],
             "calibration_inp": [-4e-15, -3.4e-15, -2e-15, 0, 0, 0]}
    parameters = column(signal_levels=[0.35, 0.55, 0.75, 0.9, 1.0, 1.05], top_charge=[0.0] * 6,
                        inp_charge=[0.0] * 6, notes=notes)
    # one value for each sampling level: at 0.75 V, the third, -2 fC on inp over C_I less -1 fC on top
    # over C_T, both 1024 units; at 0.55 V, -3.4 fC less -2 fC
    assert bench.calibration_shift(parameters) == pytest.approx((-2e-15 + 1e-15) / (1024 * UNIT), rel=1e-12)
    assert bench.calibration_shift(parameters, 0.55) == pytest.approx((-3.4e-15 + 2e-15) / (1024 * UNIT), rel=1e-12)
    lines = bench.describe(parameters)
    calibrated = [line for line in lines if "calibrated by" in line]
    assert len(calibrated) == 1 and "-3.400" in calibrated[0] and "-0.4581 mV" in calibrated[0]
    assert lines[-1].startswith(bench.PARAMETERS_LINE)
    assert not any("calibrated by" in line for line in bench.describe(column()))


def test_block_runs_calibrated_by_the_cells_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "H.spice").write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n")
    plain = blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run())
    calibrated = blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run(), cells=True)
    wire = blocks.wire_loads(os.path.join(spice.project_root(), "spice", "column.spice"))
    c_top, c_inp = 1024 * 2.13e-15 + wire["top"], 1024 * 2.13e-15
    cells = canned("sampling_cells")
    pedestal_charge = 0.6 * 1.0224e-13
    for index, level in enumerate(blocks.CALIBRATION_LEVELS):
        top, inp, signal = cells[f"top{index}"], cells[f"inp{index}"], cells[f"signal{index}"]
        kept = sum(2.13e-15 * 2 ** bit for bit in range(10) if int(cells[f"plate{index}"]) >> bit & 1)
        common, difference = (top + inp) / 2 - 0.9765, inp - top
        expected_top = c_top * (top - signal) - cells[f"vref{index}"] * kept + 80e-15 * common - 140e-15 * difference
        expected_inp = c_inp * (inp - 0.95) - cells[f"vref{index}"] * 1.0224e-13 + 95e-15 * common + 150e-15 * difference
        assert calibrated.top_charge[index + 1] == pytest.approx(expected_top, abs=1e-21)
        assert calibrated.inp_charge[index + 1] == pytest.approx(expected_inp, abs=1e-21)
    assert pedestal_charge > 0
    # beyond the cells run's levels, the equivalent's charge moved by the nearest level's difference
    for index, nearest in ((0, 1), (4, 3), (5, 3)):
        for name in ("top_charge", "inp_charge"):
            moved = getattr(calibrated, name)[nearest] - getattr(plain, name)[nearest]
            assert getattr(calibrated, name)[index] - getattr(plain, name)[index] == pytest.approx(moved, abs=1e-21)
    np.testing.assert_allclose(calibrated.notes["calibration_levels"], blocks.CALIBRATION_LEVELS)
    # a mismatch sample is refused: the cells run draws the bank's mismatch in another order
    (tmp_path / "H.spice").write_text("* tt sample 3\n.lib cornerMOSlv.lib mos_tt_mismatch\n")
    with pytest.raises(SimulationError):
        blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run(), cells=True)
    # a garbled cells log fails
    (tmp_path / "H.spice").write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SimulationError):
        blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run({"vref1": "abc"}), cells=True)


# --- bench values from the files that set them --------------------------------------------------

def test_bench_values_are_read_from_their_files(tmp_path):
    root = spice.project_root()
    assert blocks.bench_vref(os.path.join(root, blocks.SUPPLIES)) == 0.6
    assert blocks.bench_reset(os.path.join(root, blocks.STIMULUS)) == 0.95
    supplies = tmp_path / "supplies.spice"
    supplies.write_text("* s\nvs_vref vref_s 0 550m\nrs_vref vref_s vref 100\n")
    assert blocks.bench_vref(str(supplies)) == pytest.approx(0.55)
    stimulus = tmp_path / "stim.spice"
    stimulus.write_text(".csparam gate=2 reset_v=0.97 other=1\n")
    assert blocks.bench_reset(str(stimulus)) == pytest.approx(0.97)
    for text in ("* no reference\n", "vs_vref vref_s 0 abc\n", "vs_vref vref_s 0 0.6\nvs_vref x 0 0.6\n"):
        supplies.write_text(text)
        with pytest.raises(SimulationError):
            blocks.bench_vref(str(supplies))
    for text in (".csparam gate=2\n", ".csparam reset_v=x\n"):
        stimulus.write_text(text)
        with pytest.raises(SimulationError):
            blocks.bench_reset(str(stimulus))


def test_bisection_follows_warm_up_strobes_across_its_window():
    schedule = blocks.Decision(0.9765)
    assert len(schedule.strobes) == blocks.WARM_UP_STROBES + blocks.OFFSET_STEPS
    np.testing.assert_allclose(np.diff(schedule.strobes), blocks.STROBE_PERIOD)
    # the strobe is high for half of each period, and the decision read before it falls
    assert blocks.STROBE_HIGH == pytest.approx(blocks.STROBE_PERIOD / 2)
    assert blocks.STROBE_HIGH - 5e-9 < blocks.STROBE_READ < blocks.STROBE_HIGH
    deck = blocks.comparator_deck("H.spice", "N.spice", schedule, RESET)
    # the first decision read is that of the strobe after the warm-up ones, at the window's middle
    first = schedule.strobes[blocks.WARM_UP_STROBES] + blocks.STROBE_READ
    assert f"let read_at = {first:.6e}\n" in deck
    assert f"repeat {blocks.OFFSET_STEPS}\n" in deck
    assert f"let lower_now = balance - {blocks.OFFSET_WINDOW}\n" in deck
    assert f"let upper_now = balance + {blocks.OFFSET_WINDOW}\n" in deck
    assert schedule.stop == pytest.approx(schedule.strobes[-1] + blocks.STROBE_PERIOD)


def test_comparator_deck_senses_without_noise():
    deck = blocks.comparator_deck("H.spice", "N.spice", blocks.Decision(0.9765), RESET)
    senses = [line for line in deck.splitlines() if line.startswith("rsense")]
    assert len(senses) == 2 and all(line.endswith("noisy=0") for line in senses)
    assert "vtop top_s 0 dc 0.976500" in deck


# --- agreement ----------------------------------------------------------------------------------

def test_positions_known_answer():
    parameters = column()
    # the ideal column: code c spans c to c + 1 steps above the pedestal's zero, so an input half a step
    # into a code sits at c + 0.5, and a quarter step at c + 0.25
    for code, fraction in ((1, 0.5), (100, 0.25), (511, 0.75), (1022, 0.5)):
        signal = RESET - ((code + fraction) * STEP - PEDESTAL)
        assert equations.positions(parameters, RESET, signal)[0] == pytest.approx(code + fraction, abs=1e-6)
    below = RESET - (-0.5 * STEP - PEDESTAL)
    assert equations.positions(parameters, RESET, below)[0] == pytest.approx(-0.5, abs=1e-6)


def test_residuals_outside_the_transistor_code_either_way():
    np.testing.assert_allclose(bench.residuals([10.2, 10.99, 12.3, 8.6], [10, 10, 11, 9]), [0, 0, 0.3, -0.4],
                               atol=1e-12)
    with pytest.raises(SimulationError):
        bench.residuals([1.0, 2.0], [1])


def test_agreement_figures_known_answer():
    parameters = column()
    positions = np.array([60.3, 971.2, 190.9, 842.5])
    signals = RESET - (positions * STEP - PEDESTAL)
    figures, details = bench.agreement(parameters, np.full(4, RESET), signals, [60, 970, 190, 843])
    np.testing.assert_array_equal(details["model_codes"], [60, 971, 190, 842])
    assert figures["max_code_diff_lsb"] == 1
    assert figures["mean_code_diff_lsb"] == pytest.approx(0.0)
    # 971.2 lies 0.2 above 970's width, 842.5 lies 0.5 below 843's
    np.testing.assert_allclose(details["residuals"], [0, 0.2, 0, -0.5], atol=1e-6)
    assert figures["residual_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert figures["position_mean_lsb"] == pytest.approx(np.mean(positions - [60.5, 970.5, 190.5, 843.5]), abs=1e-6)


def agree_environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "H.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "N.spice")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_agree_reads_a_waveform_its_run_wrote(tmp_path, monkeypatch, capsys):
    agree_environment(monkeypatch, tmp_path)
    codes = ideal_codes(LEVELS)

    def run(deck, name, folder, timeout=None):
        write_waves(os.path.join(folder, "column.dat"), column_run(codes, LEVELS))
        return ""

    parameters = column()
    bench.agree(parameters, run=run)
    out = capsys.readouterr().out
    for name in ("max_code_diff_lsb", "mean_code_diff_lsb", "residual_lsb", "position_mean_lsb"):
        assert f"\n{name} = " in out
    # every figure after every other line
    lines = out.splitlines()
    first = min(index for index, line in enumerate(lines) if " = " in line)
    assert all(" = " in line for line in lines[first:])


def test_agree_refuses_a_stale_waveform(tmp_path, monkeypatch, capsys):
    agree_environment(monkeypatch, tmp_path)
    write_waves(tmp_path / "column.dat", column_run(ideal_codes(LEVELS), LEVELS))

    def run(deck, name, folder, timeout=None):
        return ""

    with pytest.raises(SimulationError):
        bench.agree(column(), run=run)
    assert " = " not in capsys.readouterr().out
    # an old file left where the run writes it is also refused by its time
    path = tmp_path / "old.dat"
    path.write_text("time\n")
    os.utime(path, (1e9, 1e9))
    with pytest.raises(SimulationError):
        bench.fresh_waveform(str(path), 2e9)


def test_linearity_prints_no_figure_when_one_cannot_be_computed(capsys):
    parameters = column(noise=float("nan"))
    with pytest.raises(SimulationError):
        bench.linearity(parameters)
    assert " = " not in capsys.readouterr().out


# --- the staircase deck's shunt ------------------------------------------------------------------

TIMES = (0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 1.0e-6)


def test_shunt_on_inp_takes_its_charge_from_rs_opening_to_the_last_strobe():
    g = 0.8e-9
    parameters = column(shunt_inp=g)
    signal = RESET - (300.5 * STEP - PEDESTAL)
    # inp at Vr from R's opening to the first plates (1 us), then at Vr + pedestal to the last strobe
    # (9.5 us); the charge lost lowers u
    expected = -g * (RESET * 1.0e-6 + (RESET + PEDESTAL) * 9.5e-6) / (1024 * UNIT)
    assert equations.shunt_shift(parameters, RESET, signal, TIMES)[0] == pytest.approx(expected, rel=1e-9)


def test_shunt_on_top_follows_the_trials_of_the_conversion():
    g = 0.9e-9
    parameters = column(shunt_top=g)
    # u at 512.5 steps: b9 kept, every later trial above u; top sits at Vs from S's opening to the first
    # plates (0.5 us), then at Vs plus each trial's weights: 512, 768, 640, ... 514 steps a microsecond
    # and 513 for the last half microsecond; the charge lost raises u
    signal = RESET - (512.5 * STEP - PEDESTAL)
    trials = [512, 768, 640, 576, 544, 528, 520, 516, 514]
    area = signal * 10e-6 + STEP * (sum(trials) * 1e-6 + 513 * 0.5e-6)
    shift = equations.shunt_shift(parameters, RESET, signal, TIMES)[0]
    assert shift == pytest.approx(g * area / (1024 * UNIT), rel=1e-9)
    # a code's own trials: at 100.5 steps the path differs, and so does the charge
    other = equations.shunt_shift(parameters, RESET, RESET - (100.5 * STEP - PEDESTAL), TIMES)[0]
    assert other != pytest.approx(shift, rel=1e-3)


def test_no_shunt_no_shift_and_times_in_order():
    parameters = column()
    np.testing.assert_array_equal(equations.shunt_shift(parameters, [RESET] * 2, [0.6, 0.8], TIMES), [0, 0])
    with pytest.raises(ValueError):
        equations.shunt_shift(column(shunt_top=1e-9), RESET, 0.6, (1.0e-6, 0.5e-6, 1.5e-6, 2.0e-6, 1e-6))


def test_agreement_moves_the_model_by_the_shunt():
    g = 1e-9
    parameters = column(shunt_top=g, shunt_inp=0.5 * g)
    positions = np.array([60.3, 512.5, 842.5])
    signals = RESET - (positions * STEP - PEDESTAL)
    shift = equations.shunt_shift(parameters, np.full(3, RESET), signals, bench.STANDARD_TIMES)
    assert np.all(np.abs(shift) > 0.1 * STEP)
    figures, details = bench.agreement(parameters, np.full(3, RESET), signals, [60, 512, 842])
    np.testing.assert_allclose(details["positions"], positions + shift / STEP, atol=1e-6)
    np.testing.assert_allclose(details["shunt_shift"], shift)


def test_standard_times_are_the_sampling_runs():
    # R opens at 1h, S at 2h, the first plates at 3h and its strobe at 4h, a trial two halves
    assert bench.STANDARD_TIMES == pytest.approx((0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 1.0e-6))


def test_staircase_shunt_read_from_its_deck(tmp_path):
    assert blocks.deck_shunt(os.path.join(spice.project_root(), blocks.STAIRCASE)) == 1e12
    deck = tmp_path / "deck.sp"
    deck.write_text(".option method=gear reltol=1e-4\n.tran 1n 1u\n")
    assert blocks.deck_shunt(str(deck)) is None
    for text in (".option rshunt=1e12\n.option rshunt=1e9\n", ".option rshunt=abc\n", ".option rshunt=-5\n"):
        deck.write_text(text)
        with pytest.raises(SimulationError):
            blocks.deck_shunt(str(deck))


def test_shunts_known_answer_and_refused_below_one_node():
    assert blocks.shunts({"g_top": 8.7e-10, "g_inp": 8.2e-10}, 1e12) == (8.7e-10, 8.2e-10)
    for values in ({"g_top": 0.5e-12, "g_inp": 8.2e-10}, {"g_top": 8.7e-10, "g_inp": -1e-9}):
        with pytest.raises(SimulationError):
            blocks.shunts(values, 1e12)


def test_shunt_deck_holds_both_plates_under_the_staircases_rshunt():
    deck = blocks.shunt_deck("H.spice", "N.spice", 0.6, 1e12)
    assert ".option rshunt=1e+12" in deck and "vtop top 0 dc 1" in deck and "vinp inp 0 dc 1" in deck
    assert deck.startswith("* hodsar model") and ".include H.spice\n.include N.spice\n" in deck


def test_block_runs_for_agree_carry_the_shunt(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "H.spice").write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n")
    plain = blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run())
    assert plain.shunt_top == 0 and plain.shunt_inp == 0
    calibrated = blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run(), cells=True)
    assert (calibrated.shunt_top, calibrated.shunt_inp) == (8.70614e-10, 8.19568e-10)
    assert calibrated.notes["rshunt"] == 1e12
    with pytest.raises(SimulationError):
        blocks.run_blocks(str(tmp_path), "H.spice", "N.spice", 27.0, run=canned_run({"g_inp": "nan"}), cells=True)
