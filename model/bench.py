"""The model's two command benches.

    python3 -m model linearity   block runs, then DNL and INL over all 10-bit codes
    python3 -m model agree       block runs and the standard staircase on transistors, then the codes of both

Both run as sign-off command benches: they read $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_TEMP, print their figures as 'name = value', and exit non-zero when a run fails or its output is
missing or garbled. Every other line they print has no '='.
"""

import argparse
import json
import math
import os
import re
import sys
import time

import numpy as np

from hodsar import stair
from hodsar.waves import MeasureError, read_wrdata, supply

from . import blocks, equations, spice
from .spice import SimulationError

# the reset level at which DNL and INL are taken, the specification's pixel
RESET_V = 0.95

# the log line that carries the parameters, for a datasheet script to redraw DNL and INL
PARAMETERS_LINE = "model_parameters"

STAIRCASE_DECK = blocks.STAIRCASE

# the standard sequence's times from phi_r (s): R opens, S opens, the first trial's plates, its strobe,
# and a trial's length; the staircase deck's shunt takes charge from each input along them
STANDARD_TIMES = tuple(half * blocks.HALF for half in (blocks.SIGNAL_HALF, blocks.ENABLE_HALF,
                                                       blocks.FIRST_TRIAL_HALF, blocks.FIRST_TRIAL_HALF + 1, 2))


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value ({value})")
    print(f"{name} = {value:.6g}")


def temperature():
    text = spice.environment("SIGNOFF_TEMP")
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP={text!r} is not a number") from None


def parameters(cells=False):
    """The block runs at the sign-off's corner and seed, in $SIGNOFF_DIR; with CELLS, calibrated by a
    sampling run with the column's own bank and C_R."""
    header = spice.environment("SIGNOFF_HEADER")
    netlist = spice.environment("SIGNOFF_NETLIST")
    folder = spice.environment("SIGNOFF_DIR")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such file")
    return blocks.run_blocks(folder, header, netlist, temperature(), cells=cells)


# --- parameters in the log ----------------------------------------------------------------------

def to_json(parameters):
    """The parameters as one line of JSON: every number in SI units, arrays as lists."""
    fields = {}
    for name, value in vars(parameters).items():
        if name.startswith("_"):
            continue
        if isinstance(value, np.ndarray):
            value = value.tolist()
        fields[name] = value
    return json.dumps(fields, sort_keys=True)


def from_json(text):
    fields = json.loads(text)
    if not isinstance(fields, dict):
        raise ValueError("the parameters are not a JSON object")
    return equations.Parameters(**fields)


def parameters_from_log(path):
    """The parameters that a linearity or agree run printed in its log."""
    with open(path) as handle:
        lines = [line for line in handle if line.startswith(PARAMETERS_LINE + " ")]
    if len(lines) != 1:
        raise ValueError(f"{path}: {len(lines)} parameter lines, one expected")
    return from_json(lines[0][len(PARAMETERS_LINE) + 1:])


def linearity_from_log(path, reset=RESET_V):
    """(DNL, INL) arrays from the parameters in a run's log: for a datasheet's plots."""
    return equations.linearity(parameters_from_log(path), reset)


def describe(parameters, reset=RESET_V):
    """Lines for the log, without '=': the parameters in engineering units, then all of them as JSON."""
    lsb = equations.lsb(parameters, reset)
    lines = ["model parameters (block runs at this corner and seed)",
             "  bit capacitances, fF, bit 9 first: " +
             " ".join(f"{value * 1e15:.4f}" for value in parameters.c_bits[::-1]),
             "  bit weights, mV, bit 9 first: " +
             " ".join(f"{value * 1e3:.5f}" for value in parameters.weights[::-1]),
             f"  LSB of the best-fit line {lsb * 1e3:.5f} mV",
             f"  C_T {parameters.c_top * 1e15:.2f} fF, C_I {parameters.c_inp * 1e15:.2f} fF, "
             f"pedestal group {parameters.c_ped * 1e15:.3f} fF, vref {parameters.vref:g} V",
             "  signal levels, V: " + " ".join(f"{value:.4f}" for value in parameters.signal_levels),
             "  charge left on top, fC: " + " ".join(f"{value * 1e15:.3f}" for value in parameters.top_charge),
             "  charge left on inp, fC: " + " ".join(f"{value * 1e15:.3f}" for value in parameters.inp_charge)]
    if parameters.sampler_levels is not None:
        lines.append("  of which the sampler's, at " +
                     " ".join(f"{value:.3f}" for value in parameters.sampler_levels) + " V, fC: " +
                     " ".join(f"{value * 1e15:.3f}" for value in parameters.sampler_charge))
    lines += [f"  comparator input capacitances, fF: top {parameters.top_per_common * 1e15:.2f} and inp "
              f"{parameters.inp_per_common * 1e15:.2f} with the common mode, top "
              f"{parameters.top_per_difference * 1e15:.2f} and inp {parameters.inp_per_difference * 1e15:.2f} "
              f"with inp - top",
              f"  comparator offset {parameters.offset * 1e3:.4f} mV, noise {parameters.noise * 1e3:.4f} mV rms, "
              f"kT/C of both samples {parameters.ktc_noise() * 1e3:.4f} mV rms at {parameters.temperature:.2f} K",
              f"{PARAMETERS_LINE} {to_json(parameters)}"]
    if parameters.shunt_top or parameters.shunt_inp:
        lines.insert(-1, f"  the staircase deck's rshunt of {(parameters.notes or {}).get('rshunt', 0):g} Ohm on every "
                         f"node: {parameters.shunt_top * 1e9:.4f} nS on top and {parameters.shunt_inp * 1e9:.4f} "
                         f"nS on inp")
    notes = parameters.notes or {}
    if "calibration_levels" in notes:
        lines[-1:-1] = [
            "  calibrated by the sampling run with the column's own bank and C_R at " +
            " ".join(f"{value:.3f}" for value in notes["calibration_levels"]) + " V: charge moved on top, fC: " +
            " ".join(f"{value * 1e15:+.3f}" for value in notes["calibration_top"]) + "; on inp, fC: " +
            " ".join(f"{value * 1e15:+.3f}" for value in notes["calibration_inp"]) +
            f"; the effective input moved by {calibration_shift(parameters) * 1e3:+.4f} mV at 0.75 V"]
    for line in lines:
        if "=" in line:
            raise SimulationError(f"a log line would read as a figure: {line[:60]!r}")
    return lines


def calibration_shift(parameters, level=0.75):
    """How far the calibration moved the effective input at signal LEVEL (V): its charges on inp over C_I
    less its charges on top over C_T, at the sampling levels nearest LEVEL."""
    notes = parameters.notes
    index = int(np.argmin(np.abs(np.asarray(parameters.signal_levels) - level)))
    return notes["calibration_inp"][index] / parameters.c_inp - notes["calibration_top"][index] / parameters.c_top


# --- linearity ---------------------------------------------------------------------------------

def linearity_figures(parameters_now, reset=RESET_V):
    """Every figure of the linearity bench, and the lines that explain them, computed before any is
    printed: worst |DNL| and |INL| over all codes, the LSB, the offset and the noise estimate."""
    dnl, inl = equations.linearity(parameters_now, reset)
    lsb = equations.lsb(parameters_now, reset)
    worst_dnl, worst_inl = int(np.argmax(np.abs(dnl))), int(np.argmax(np.abs(inl)))
    figures = {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
               "lsb_mv": lsb * 1e3, "offset_mv": parameters_now.offset * 1e3,
               "noise_estimate_lsb": parameters_now.total_noise() / lsb}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} has no finite value ({value})")
    lines = describe(parameters_now, reset) + [
        f"worst DNL {dnl[worst_dnl]:+.4f} LSB at code {worst_dnl + 1}, worst INL {inl[worst_inl]:+.4f} LSB "
        f"at transition {worst_inl + 1}",
        f"noise estimate: the preamplifier's .noise referred to its input {parameters_now.noise * 1e3:.4f} mV "
        f"rms and kT/C of both samples {parameters_now.ktc_noise() * 1e3:.4f} mV rms"]
    return figures, lines, (dnl, inl)


def linearity(parameters_given=None):
    """The linearity bench: its figures, printed once all are computed."""
    figures, lines, arrays = linearity_figures(parameters_given or parameters())
    for line in lines:
        print(line)
    for name, value in figures.items():
        figure(name, value)
    return arrays


# --- agreement ----------------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def expand(path, root, depth=0):
    """The text of a deck with every .include of a project file put in its place, and $ROOT replaced."""
    if depth > 8:
        raise SimulationError(f"{path}: includes nest too deep")
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if not os.path.isfile(full):
        raise SimulationError(f"{full}: no such file, included by the staircase deck")
    lines = []
    with open(full) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.append(f"* {line.strip()}\n")
                lines.append(expand(match.group(1).strip("'\""), root, depth + 1))
            else:
                lines.append(line.replace("$ROOT", root))
    text = "".join(lines)
    if not text.endswith("\n"):
        text += "\n"
    return text


def staircase_deck(header, netlist, root):
    """benches/std_stair.sp as it is, after the sign-off's header and cells."""
    body = expand(STAIRCASE_DECK, root)
    return (f"* hodsar model agree: the standard staircase ({STAIRCASE_DECK}) on transistors\n"
            f".include {header}\n.include {netlist}\n{body}")


def staircase_samples(path, vdd):
    """(reset level, signal level, code) of every conversion of a staircase run: the bus where phi_r and
    phi_s open, and the code read after done."""
    try:
        waves = read_wrdata(path)
        found = stair.conversions(waves, vdd)
        levels = stair.sampled_levels(waves, vdd, [start for start, _, _ in found])
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    if len(found) < 2:
        raise SimulationError(f"{path}: {len(found)} conversion(s), a staircase has more")
    return np.column_stack([levels, [code for _, _, code in found]])


def worst_difference(model_codes, transistor_codes):
    """The worst |model - transistor| code difference, and the index where it is."""
    model_codes = np.asarray(model_codes, dtype=int)
    transistor_codes = np.asarray(transistor_codes, dtype=int)
    if model_codes.shape != transistor_codes.shape or model_codes.size == 0:
        raise SimulationError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    difference = np.abs(model_codes - transistor_codes)
    index = int(np.argmax(difference))
    return int(difference[index]), index


def residuals(positions, transistor_codes):
    """How far each of the model's real-valued positions lies outside the transistor code's width,
    [code, code + 1): zero inside it, signed outside (model above is positive)."""
    positions = np.asarray(positions, dtype=float)
    transistor_codes = np.asarray(transistor_codes, dtype=float)
    if positions.shape != transistor_codes.shape or positions.size == 0:
        raise SimulationError(f"{positions.size} model positions against {transistor_codes.size} transistor codes")
    return positions - np.clip(positions, transistor_codes, transistor_codes + 1)


def agreement(parameters_now, resets, signals, transistor_codes):
    """The agreement figures for the staircase's conversions: the worst and the signed mean of the
    model's code minus the transistors', the worst |residual| of the model's real-valued position
    against the transistor code, and the mean of that position less the middle of the transistor code."""
    transistor_codes = np.asarray(transistor_codes, dtype=int)
    shift = equations.shunt_shift(parameters_now, resets, signals, STANDARD_TIMES)
    model_codes = equations.codes(parameters_now, resets, signals, shift)
    positions = equations.positions(parameters_now, resets, signals, shift)
    if not np.array_equal(np.floor(positions).astype(int), model_codes):
        raise SimulationError("the model's positions do not fall in its own codes")
    worst, index = worst_difference(model_codes, transistor_codes)
    left = residuals(positions, transistor_codes)
    figures = {"max_code_diff_lsb": worst,
               "mean_code_diff_lsb": float(np.mean(model_codes - transistor_codes)),
               "residual_lsb": float(np.max(np.abs(left))),
               "position_mean_lsb": float(np.mean(positions - transistor_codes - 0.5))}
    details = {"model_codes": model_codes, "positions": positions, "residuals": left, "worst_index": index,
               "shunt_shift": shift}
    return figures, details


def fresh_waveform(path, started):
    """Fails unless PATH was written by the run that started at STARTED (s since the epoch)."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: the staircase run wrote no waveform")
    if os.path.getmtime(path) < started:
        raise SimulationError(f"{path}: older than the staircase run, a stale waveform")


def agree(parameters_given=None, run=spice.run):
    """The agreement bench: the model's codes and positions on the staircase's samples against the
    transistors' codes, printed once every figure is computed."""
    parameters_now = parameters_given or parameters(cells=True)
    folder = spice.environment("SIGNOFF_DIR")
    deck = staircase_deck(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"),
                          spice.project_root())
    waveform = os.path.join(folder, "column.dat")
    if os.path.lexists(waveform):
        os.remove(waveform)
    # file times can lag the clock by the file system's resolution
    started = time.time() - 2
    run(deck, "std_stair", folder, timeout=3600)
    fresh_waveform(waveform, started)
    try:
        vdd = supply()
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    rows = staircase_samples(waveform, vdd)
    resets, signals, transistor_codes = rows[:, 0], rows[:, 1], rows[:, 2].astype(int)
    figures, details = agreement(parameters_now, resets, signals, transistor_codes)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} has no finite value ({value})")
    lines = describe(parameters_now) + [
        "sampled input, mV: " + " ".join(f"{value * 1e3:.3f}" for value in resets - signals),
        "transistor codes: " + " ".join(str(code) for code in transistor_codes),
        "model codes: " + " ".join(str(code) for code in details["model_codes"]),
        "model positions: " + " ".join(f"{value:.3f}" for value in details["positions"]),
        "the staircase deck's shunt moved the model's effective input by, mV: " +
        " ".join(f"{value * 1e3:+.4f}" for value in details["shunt_shift"]),
        "residuals outside the transistor code, LSB: " + " ".join(f"{value:+.3f}" for value in details["residuals"]),
        f"worst difference at conversion {details['worst_index'] + 1}"]
    for line in lines:
        print(line)
    for name, value in figures.items():
        figure(name, value)
    return details["model_codes"], transistor_codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("linearity", "agree"))
    args = parser.parse_args(argv)
    try:
        if args.bench == "linearity":
            linearity()
        else:
            agree()
        return 0
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
