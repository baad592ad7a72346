"""The sequencer's bench and reset test in Icarus, on the design and on broken copies of it.

The bench runs here with 100 conversions in place of the 1000 that `make logic` runs in Verilator.
"""
import re
import shutil
import subprocess

import pytest

from script import ROOT

BENCH = ["verif/sar_seq_model.sv", "verif/tb_sar_seq.sv"]
RESET = ["verif/tb_sar_seq_reset.sv"]


def copy_design(folder):
    """rtl/ and verif/ in FOLDER, for a change to the copy."""
    for part in ("rtl", "verif"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def simulate(folder, sources, parameters=(), arguments=()):
    """Compiles and runs in Icarus: (exit status, output)."""
    image = folder / "sim.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wno-timescale", *parameters, "-o", str(image), *sources],
        cwd=folder, capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return compiled.returncode, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def run_bench(folder, conversions=100, parameters=()):
    return simulate(folder, ["rtl/sar_seq.sv", "rtl/sar_seq_cosim.sv", *BENCH],
                    [f"-Ptb_sar_seq.CONVERSIONS={conversions}", *parameters])


def test_bench_passes_the_design(tmp_path):
    status, output = run_bench(copy_design(tmp_path))
    assert status == 0, output
    assert figure(output, "failures") == 0
    assert re.search(r"^checks: (\d+) \(12 signals", output, re.MULTILINE)
    assert int(re.search(r"^checks: (\d+)", output, re.MULTILINE).group(1)) >= 12 * 23 * 100
    assert re.search(r"^bias order: \d+ standard and \d+ fast bias enables, 0 out of order$", output, re.MULTILINE)


def test_bench_catches_the_planted_fault(tmp_path):
    folder = copy_design(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/fast_bias_late.patch")],
                   cwd=folder, check=True, capture_output=True)
    status, output = run_bench(folder)
    assert status != 0 and "checks failed" in output, output
    failures = figure(output, "failures")
    # bias_en, bias_hi and the wrapper's vector, at 7h of each fast conversion
    assert failures > 0 and failures % 3 == 0
    mismatches = re.findall(r"^mismatch at .*$", output, re.MULTILINE)
    assert mismatches and all("fast mode, half-cycle 7 " in line for line in mismatches)
    assert {line.split(":")[1].split("=")[0].strip() for line in mismatches} == {
        "bias_en", "bias_hi", "cosim out_vec"}


def test_bench_with_figures_leaves_the_judgement_to_the_caller(tmp_path):
    folder = copy_design(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/fast_bias_late.patch")],
                   cwd=folder, check=True, capture_output=True)
    status, output = simulate(folder, ["rtl/sar_seq.sv", "rtl/sar_seq_cosim.sv", *BENCH],
                              ["-Ptb_sar_seq.CONVERSIONS=100"], ["+figures"])
    assert status == 0, output
    assert figure(output, "failures") > 0


# The bias back on the edge where S opens (standard mode, 2h), in the design and in the reference model
# alike: the comparison with the model sees nothing, so only the bench's own order check can fail it.
BIAS_ON_S_EDGE = [("rtl/sar_seq.sv", "next.bias_en = half >= 5'd3;", "next.bias_en = half >= 5'd2;"),
                  ("verif/sar_seq_model.sv", "        bias_en = half >= 3;", "        bias_en = half >= 2;")]


def test_make_logic_catches_the_bias_on_the_edge_of_s(tmp_path):
    folder = copy_design(tmp_path)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    for path, old, new in BIAS_ON_S_EDGE:
        edit(folder / path, old, new)
    made = subprocess.run(["make", "-s", "logic"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = made.stdout + made.stderr
    assert made.returncode != 0, output
    assert "checks failed" in output
    # only the order check fails: the model moved with the design
    assert "mismatch at" not in output
    assert "bias order at" in output and "rose at the half-cycle where phi_s fell" in output
    out_of_order = int(re.search(r"^bias order: (\d+) standard and (\d+) fast bias enables, (\d+) out of order",
                                 output, re.MULTILINE).group(3))
    assert out_of_order > 0 and figure(output, "failures") == out_of_order


def test_bench_catches_the_bias_with_s_in_fast_mode(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq.sv", "next.bias_en = half >= 5'd7;", "next.bias_en = half >= 5'd5;")
    edit(folder / "verif/sar_seq_model.sv", "        bias_en = half >= 7;", "        bias_en = half >= 5;")
    status, output = run_bench(folder)
    assert status != 0 and "checks failed" in output, output
    assert "mismatch at" not in output
    assert "bias_en high while phi_s is high" in output


def test_bench_catches_a_strobe_in_the_first_half(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq.sv", "half[0] != first[0];", "half[0] == first[0];")
    status, output = run_bench(folder)
    assert status != 0 and "checks failed" in output, output
    assert figure(output, "failures") > 0
    assert "strobe = 0, model 1" in output


def test_bench_catches_swapped_wrapper_outputs(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq_cosim.sv", "{phi_r, clr_r,", "{clr_r, phi_r,")
    status, output = run_bench(folder)
    assert status != 0 and "checks failed" in output, output
    assert figure(output, "failures") > 0
    mismatches = re.findall(r"^mismatch at [^:]*: ([^=]+) =", output, re.MULTILINE)
    assert set(name.strip() for name in mismatches) == {"cosim out_vec"}


def test_bench_cut_short_fails(tmp_path):
    status, output = run_bench(copy_design(tmp_path), parameters=["-Ptb_sar_seq.HALF_CYCLE_LIMIT=100"])
    assert status != 0
    assert "too few checks" in output


def test_bench_with_a_missing_source_fails(tmp_path):
    folder = copy_design(tmp_path)
    (folder / "verif/sar_seq_model.sv").unlink()
    status, _ = run_bench(folder)
    assert status != 0


def test_reset_test_passes_the_design(tmp_path):
    status, output = simulate(copy_design(tmp_path), ["rtl/sar_seq.sv", *RESET])
    assert status == 0, output
    assert figure(output, "reset_unknowns") == 0
    assert figure(output, "reset_pulses") == 0
    assert "255 checks of 29 outputs" in output
    assert "100 resets inside a conversion" in output
    assert figure(output, "reset_code_wrong") == 0


# Sampler R closed for one clock at every release, between the first and second rising edges after
# rst_n rises: outside the time that rst_n is low, so only the watch from release to start sees it.
RELEASE_PULSE = ("assign phi_r   = reset_n & now.phi_r;",
                 "assign phi_r   = (reset_n & now.phi_r) | (reset_sync == 2'b01);")


def test_reset_test_catches_a_pulse_after_the_release(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq.sv", *RELEASE_PULSE)
    status, output = simulate(folder, ["rtl/sar_seq.sv", *RESET])
    assert status != 0
    # phi_r (bit 28) rises and falls once at each of the 100 releases after a reset inside a conversion
    assert figure(output, "reset_pulses") >= 200
    assert figure(output, "reset_code_wrong") == 0
    moves = re.findall(r"^output (\d+) moved to ([01]) after the release, before a start", output, re.MULTILINE)
    assert moves[:2] == [("28", "1"), ("28", "0")]


def test_reset_test_catches_a_wrong_code_after_the_release(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq.sv", "kept = cmp_in ? state.trial : state.trial & ~state.pointer;",
         "kept = cmp_in ? state.trial & ~state.pointer : state.trial;")
    status, output = simulate(folder, ["rtl/sar_seq.sv", *RESET])
    assert status != 0
    assert figure(output, "reset_pulses") == 0
    # inverted decisions give the complement of each pattern: all 50 codes are wrong
    assert figure(output, "reset_code_wrong") == 50
    assert "after a release, decisions 1011001110" in output


# In RTL both flops of a pair clear in the same instant; a copy whose falling-edge flops clear 1 ns
# late has the race that a netlist can have. The copy gets a time unit of its own for the delay.
def late_clear(folder):
    path = folder / "rtl/sar_seq.sv"
    path.write_text("`timescale 1ns / 1ps\n" + path.read_text())
    edit(path, *LATE_CLEAR)


LATE_CLEAR = ("  always_ff @(negedge clk or negedge reset_n) begin\n    if (!reset_n)",
              "  logic reset_late;\n  assign #1ns reset_late = reset_n;\n"
              "  always_ff @(negedge clk or negedge reset_late) begin\n    if (!reset_late)")


def test_reset_test_catches_a_pulse_of_an_ungated_output(tmp_path):
    folder = copy_design(tmp_path)
    late_clear(folder)
    edit(folder / "rtl/sar_seq.sv", "assign phi_r   = reset_n & now.phi_r;", "assign phi_r   = now.phi_r;")
    status, output = simulate(folder, ["rtl/sar_seq.sv", *RESET])
    assert status != 0
    pulses = figure(output, "reset_pulses")
    assert pulses > 0
    # phi_r is the first of the 29 outputs, bit 28; it rises, then falls 1 ns later
    moves = re.findall(r"^output (\d+) moved to ([01]) under reset", output, re.MULTILINE)
    assert moves[:2] == [("28", "1"), ("28", "0")]
    assert {number for number, _ in moves} == {"28"}


def test_the_output_gate_holds_through_a_late_clear(tmp_path):
    folder = copy_design(tmp_path)
    late_clear(folder)
    status, output = simulate(folder, ["rtl/sar_seq.sv", *RESET])
    assert status == 0, output
    assert figure(output, "reset_pulses") == 0


def test_reset_test_counts_an_output_that_no_reset_reaches(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq.sv", "assign bias_hi = reset_n & now.bias_hi;",
         "logic bias_hi_q;\n  always_ff @(posedge clk) bias_hi_q <= bias_hi_q;\n  assign bias_hi = bias_hi_q;")
    status, output = simulate(folder, ["rtl/sar_seq.sv", *RESET])
    assert status != 0
    # one unknown output at each of the 255 checks
    assert figure(output, "reset_unknowns") == 255


def test_reset_test_fails_when_power_up_is_known(tmp_path):
    folder = copy_design(tmp_path)
    edit(folder / "rtl/sar_seq.sv", "  assign now       = rise_q ^ fall_q;",
         "  initial begin rise_q = '0; fall_q = '0; end\n  assign now       = rise_q ^ fall_q;")
    status, output = simulate(folder, ["rtl/sar_seq.sv", *RESET])
    assert status != 0
    assert "did not start the registers unknown" in output


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "verilator"])
def test_tools_are_installed(tool):
    assert shutil.which(tool), f"{tool} is missing"
