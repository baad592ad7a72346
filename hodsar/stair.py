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


def sampled_levels(waves, vdd, starts):
    """(Vr, Vs) of each conversion: the bus where phi_r opens, and the bus where phi_s opens."""
    half = vdd / 2
    levels = []
    for start in starts:
        reset = waves.edges("phi_r", half, rising=False, after=start)
        signal = waves.edges("phi_s", half, rising=False, after=start)
        if reset.size == 0 or signal.size == 0:
            raise MeasureError(f"{waves.source}: phi_r or phi_s never opens after {start * 1e6:.3f} us")
        levels.append((waves.at("bus", reset[0]), waves.at("bus", signal[0])))
    return np.array(levels).reshape(-1, 2)


def sampled_inputs(waves, vdd, starts):
    """Vr - Vs of each conversion: the bus where phi_r opens, less the bus where phi_s opens."""
    levels = sampled_levels(waves, vdd, starts)
    return levels[:, 0] - levels[:, 1]


def reset_levels(waves, vdd, starts):
    """The bus at each conversion's start edge: the pixel's settled reset level, the column idle."""
    return np.array([waves.at("bus", start) for start in starts])


def read_search(path):
    """inp - top at the first strobe of the two probe conversions, as the fast deck wrote them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (the deck's MSB search did not finish)")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 4 or fields[:2] != ["search_diff_v", "="]:
        raise MeasureError(f"{path}: expected 'search_diff_v = D0 D1', read {' '.join(fields)!r}")
    try:
        return float(fields[2]), float(fields[3])
    except ValueError:
        raise MeasureError(f"{path}: a difference is not a number") from None


def msb_transition(probe_inputs, differences):
    """The input where inp - top at the first strobe crosses zero, by the secant through both probes."""
    (first, second), (first_diff, second_diff) = probe_inputs, differences
    if first == second or first_diff == second_diff:
        raise MeasureError("the two probe conversions do not span a secant")
    slope = (second_diff - first_diff) / (second - first)
    if slope <= 0:
        raise MeasureError(f"inp - top falls as the input rises (slope {slope:g}): the search is wrong")
    return second - second_diff / slope


def half_scale_pair(pair_inputs, pair_codes, transition, lsb, bits_kept):
    """Signed distance of the low and high pair from the MSB transition in LSB, and how many sit on the
    wrong side of the MSB (low must read below half scale, high at or above it)."""
    low, high = pair_inputs
    half = 2 ** (bits_kept - 1)
    wrong = int(pair_codes[0] >= half) + int(pair_codes[1] < half)
    return (low - transition) / lsb, (high - transition) / lsb, wrong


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


def staircase(waves, vdd, bits_kept, frame, reset_v):
    """The staircase figures; bits_kept is 10 (standard) or 8 (fast, whose codes are read as code >> 2)."""
    found = conversions(waves, vdd)
    starts = [start for start, _, _ in found]
    shift = BITS - bits_kept
    codes = np.array([code >> shift for _, _, code in found])
    inputs = sampled_inputs(waves, vdd, starts)
    worst, lsb, offset = best_fit(inputs, codes)
    top = 2 ** bits_kept - 1
    margin = OFFSET_SIGMA_V * 3 / lsb
    resets = reset_levels(waves, vdd, starts)
    return {
        "reset_v": float(np.mean(resets)),
        "reset_err_mv": float(np.max(np.abs(resets - reset_v))) * 1e3,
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
    parser.add_argument("--reset-v", type=float, help="the pixel's reset level on the bus (std, fast)")
    parser.add_argument("--half-pair", action="store_true",
                        help="fast: the first two conversions search the MSB transition, and the last two are the pair about it")
    args = parser.parse_args(argv)
    try:
        vdd = supply()
        if args.mode != "idle" and (args.frame_us is None or args.reset_v is None):
            raise MeasureError(f"{args.mode} needs --frame-us and --reset-v")
        waves = read_wrdata(os.path.join(run_dir(), "column.dat"))
        if args.mode == "idle":
            if args.idle_from_us is None or args.idle_to_us is None:
                raise MeasureError("idle needs --idle-from-us and --idle-to-us")
            conversions(waves, vdd)
            figure("idle_na", idle_current(waves, args.idle_from_us * 1e-6, args.idle_to_us * 1e-6) * 1e9)
            return 0
        bits_kept = 10 if args.mode == "std" else 8
        result = staircase(waves, vdd, bits_kept, args.frame_us * 1e-6, args.reset_v)
        print("codes: " + " ".join(str(code) for code in result["codes"]))
        print("inputs_mv: " + " ".join(f"{value * 1e3:.2f}" for value in result["inputs"]))
        for name in ("max_err_lsb", "conv_us", "energy_pj", "fs_v", "lsb_mv", "dark_margin_lsb", "bright_margin_lsb",
                     "reset_v", "reset_err_mv"):
            figure(name, result[name])
        if args.mode == "fast":
            figure("wake_ns", max(wake_times(waves, vdd, result["starts"])) * 1e9)
        if args.half_pair:
            inputs, codes = result["inputs"], result["codes"]
            if inputs.size < 4:
                raise MeasureError(f"{inputs.size} conversions: fewer than two probes and a pair")
            differences = read_search(os.path.join(run_dir(), "msb_search.txt"))
            transition = msb_transition(inputs[:2], differences)
            low, high, wrong = half_scale_pair(inputs[-2:], codes[-2:], transition, result["lsb_mv"] * 1e-3, bits_kept)
            figure("msb_transition_mv", transition * 1e3)
            figure("pair_low_lsb", low)
            figure("pair_high_lsb", high)
            figure("pair_gap_min_lsb", min(abs(low), abs(high)))
            figure("pair_gap_max_lsb", max(abs(low), abs(high)))
            figure("pair_wrong", wrong)
        return 0
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
