"""Staircase, energy, wake-up and idle figures of the column benches.

Run as the post script of a bench: python3 -m hodsar.stair MODE, with MODE std, fast or idle.
The deck writes its vectors with wrdata (wr_singlescale, wr_vecnames) into $SIGNOFF_DIR/column.dat
under these names: bus, start, done, code9..code0, phi_r, phi_s, bias_en, strobe, and v_PIN, i_PIN
for each metered pin (current into the column).
"""

import argparse
import os
import sys

import numpy as np

from .waves import MeasureError, figure, read_wrdata, run_dir, supply

PINS = ("vdd", "vddh", "vref", "ibias")
BITS = 10

# allowed offset sigma of the specification, for the range margins at 3 sigma
OFFSET_SIGMA_V = 4e-3

# code bits are read this long after done rises
CODE_SETTLE_S = 5e-9


def conversions(waves, vdd, bits=BITS):
    """(start, done, code) of every conversion: start's rising edge, the next done edge, the code read there."""
    half = vdd / 2
    starts = waves.edges("start", half)
    if starts.size == 0:
        raise MeasureError(f"{waves.source}: start never rises")
    found = []
    for index, start in enumerate(starts):
        done = waves.edges("done", half, after=start)
        if done.size == 0:
            raise MeasureError(f"{waves.source}: no done after the start at {start * 1e6:.3f} us")
        if index + 1 < starts.size and done[0] > starts[index + 1]:
            raise MeasureError(f"{waves.source}: the start at {start * 1e6:.3f} us was not taken (no done before the next start)")
        when = done[0] + CODE_SETTLE_S
        code = 0
        for bit in range(bits):
            code |= int(waves.at(f"code{bit}", when) > half) << bit
        found.append((float(start), float(done[0]), code))
    return found


def sampled_inputs(waves, vdd, starts):
    """Vr - Vs of each conversion: the bus where phi_r opens, less the bus where phi_s opens."""
    half = vdd / 2
    inputs = []
    for start in starts:
        reset = waves.edges("phi_r", half, rising=False, after=start)
        signal = waves.edges("phi_s", half, rising=False, after=start)
        if reset.size == 0 or signal.size == 0:
            raise MeasureError(f"{waves.source}: phi_r or phi_s never opens after {start * 1e6:.3f} us")
        inputs.append(waves.at("bus", reset[0]) - waves.at("bus", signal[0]))
    return np.array(inputs)


def best_fit(inputs, codes):
    """Best-fit line code = offset + gain * input; returns (worst |error| in LSB, LSB in V, offset in codes)."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size != codes.size:
        raise MeasureError(f"{inputs.size} inputs against {codes.size} codes")
    if inputs.size < 3 or np.ptp(inputs) == 0:
        raise MeasureError("a best-fit line needs three or more distinct inputs")
    gain, offset = np.polyfit(inputs, codes, 1)
    if gain <= 0:
        raise MeasureError(f"codes fall as the input rises (slope {gain:g} per V): the column's polarity is wrong")
    error = codes - (offset + gain * inputs)
    return float(np.max(np.abs(error))), float(1 / gain), float(offset)


def pin_power(waves):
    """Power into the column at its metered pins; a missing trace is an error."""
    power = np.zeros_like(waves.time)
    for pin in PINS:
        power += waves[f"v_{pin}"] * waves[f"i_{pin}"]
    return power


def energies(waves, starts, frame):
    """Energy into the column over each whole frame that starts at a conversion's start edge."""
    power = pin_power(waves)
    whole = [start for start in starts if start + frame <= waves.time[-1]]
    if not whole:
        raise MeasureError(f"{waves.source}: no whole {frame * 1e6:g} us frame after a start")
    return [waves.integral(power, start, start + frame) for start in whole]


def wake_times(waves, vdd, starts):
    """From bias_en rising to the first strobe after it, for every conversion."""
    half = vdd / 2
    times = []
    for start in starts:
        enable = waves.edges("bias_en", half, after=start)
        if enable.size == 0:
            raise MeasureError(f"{waves.source}: bias_en never rises after {start * 1e6:.3f} us")
        strobe = waves.edges("strobe", half, after=enable[0])
        if strobe.size == 0:
            raise MeasureError(f"{waves.source}: no strobe after bias_en at {enable[0] * 1e6:.3f} us")
        times.append(strobe[0] - enable[0])
    return times


def idle_current(waves, start, stop):
    """Sum over the metered pins of the magnitude of each pin's mean current from start to stop."""
    total = 0.0
    for pin in PINS:
        total += abs(waves.integral(waves[f"i_{pin}"], start, stop) / (stop - start))
    return total


def staircase(waves, vdd, bits_kept, frame):
    """The staircase figures; bits_kept is 10 (standard) or 8 (fast, whose codes are read as code >> 2)."""
    found = conversions(waves, vdd)
    starts = [start for start, _, _ in found]
    shift = BITS - bits_kept
    codes = np.array([code >> shift for _, _, code in found])
    inputs = sampled_inputs(waves, vdd, starts)
    worst, lsb, offset = best_fit(inputs, codes)
    top = 2 ** bits_kept - 1
    margin = OFFSET_SIGMA_V * 3 / lsb
    return {
        "codes": codes,
        "inputs": inputs,
        "max_err_lsb": worst,
        "lsb_mv": lsb * 1e3,
        "fs_v": lsb * 2 ** bits_kept,
        "conv_us": max(done - start for start, done, _ in found) * 1e6,
        "energy_pj": max(energies(waves, starts, frame)) * 1e12,
        "dark_margin_lsb": codes[np.argmin(inputs)] - margin,
        "bright_margin_lsb": top - (codes[np.argmax(inputs)] + margin),
        "starts": starts,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("std", "fast", "idle"))
    parser.add_argument("--frame-us", type=float, help="conversion frame for energy (std 12, fast 1.3)")
    parser.add_argument("--idle-from-us", type=float, help="idle window start (idle mode)")
    parser.add_argument("--idle-to-us", type=float, help="idle window end (idle mode)")
    args = parser.parse_args(argv)
    try:
        vdd = supply()
        waves = read_wrdata(os.path.join(run_dir(), "column.dat"))
        if args.mode == "idle":
            if args.idle_from_us is None or args.idle_to_us is None:
                raise MeasureError("idle needs --idle-from-us and --idle-to-us")
            conversions(waves, vdd)
            figure("idle_na", idle_current(waves, args.idle_from_us * 1e-6, args.idle_to_us * 1e-6) * 1e9)
            return 0
        if args.frame_us is None:
            raise MeasureError(f"{args.mode} needs --frame-us")
        result = staircase(waves, vdd, 10 if args.mode == "std" else 8, args.frame_us * 1e-6)
        print("codes: " + " ".join(str(code) for code in result["codes"]))
        print("inputs_mv: " + " ".join(f"{value * 1e3:.2f}" for value in result["inputs"]))
        for name in ("max_err_lsb", "conv_us", "energy_pj", "fs_v", "lsb_mv", "dark_margin_lsb", "bright_margin_lsb"):
            figure(name, result[name])
        if args.mode == "fast":
            figure("wake_ns", max(wake_times(waves, vdd, result["starts"])) * 1e9)
        return 0
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
