"""Writes the column benches' stimulus files (benches/*_stim.spice): clock, reset, start, mode and pixel gate.

    python3 benches/stimulus.py          rewrites them
    python3 benches/stimulus.py --check  fails if a committed file differs from what it would write
"""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# pixel follower (bench model, 40 uA): gate for a 0.95 V reset level on the bus at tt, after the
# 200 mV drop of the 5 kOhm bus, and the small-signal gain to the bus
GATE_RESET_V = 2.316
FOLLOWER_GAIN = 0.837

# staircase levels of Vr - Vs at the bus, 0 to 0.5 V, visited with dark and bright jumps
LEVELS_V = [step * 0.5 / 7 for step in (0, 7, 1, 6, 2, 5, 3, 4)]

# nominal half scale of the fast mode at the bus (8-bit code 128 with the pedestal), and one 8-bit LSB
FAST_HALF_V = 0.267
FAST_LSB_V = 2.2e-3

EDGE = 0.5e-9


class Plan:
    """One bench's timing: half-cycle, conversion start edges, levels, and the end of the run."""

    def __init__(self, name, mode, half, starts, levels, end, reset_half, hold_half):
        self.name, self.mode, self.half = name, mode, half
        self.starts, self.levels, self.end = starts, levels, end
        self.reset_half, self.hold_half = reset_half, hold_half


def std_plan():
    half, frame, first = 500e-9, 12e-6, 4e-6
    starts = [first + index * frame for index in range(len(LEVELS_V))]
    return Plan("std_stair", 0, half, starts, LEVELS_V, starts[-1] + frame, 1, 3)


def fast_plan():
    half, frame, first, idle = 50e-9, 1.3e-6, 0.5e-6, 20e-6
    starts = [first + index * frame for index in range(len(LEVELS_V))]
    starts.append(starts[-1] + frame + idle)
    starts.append(starts[-1] + frame + idle)
    levels = LEVELS_V + [FAST_HALF_V - FAST_LSB_V, FAST_HALF_V + FAST_LSB_V]
    return Plan("fast_stair", 1, half, starts, levels, starts[-1] + frame, 3, 8)


def idle_plan():
    half, first = 50e-9, 0.5e-6
    return Plan("idle", 1, half, [first], [LEVELS_V[4]], first + 12.5e-6, 3, 8)


def pwl(points):
    """A PWL source's argument; a value may be a number or a parameter expression."""
    text = " ".join(f"{time * 1e9:.3f}n {value if isinstance(value, str) else format(value, '.5g')}" for time, value in points)
    return f"pwl({text})"


def lines(plan):
    half = plan.half
    lead = min(40e-9, 0.4 * half)
    gate = [(0, GATE_RESET_V)]
    start = [(0, 0)]
    for when, level in zip(plan.starts, plan.levels):
        step = when + plan.reset_half * half + 0.2 * half
        back = when + plan.hold_half * half
        signal = GATE_RESET_V - level / FOLLOWER_GAIN
        gate += [(step, GATE_RESET_V), (step + 5e-9, signal), (back, signal), (back + 5e-9, GATE_RESET_V)]
        high = "{vdd}"
        start += [(when - lead, 0), (when - lead + EDGE, high), (when + 2 * half - lead, high), (when + 2 * half - lead + EDGE, 0)]
    # the sequencer leaves reset two rising edges after rst_n: release it at the first falling edge
    reset_release = half
    return [
        f"* {plan.name} stimulus, written by benches/stimulus.py: do not edit",
        f".param half={half * 1e9:g}n tstop={plan.end * 1e6:.4f}u",
        "* clock, rising at every whole period from t = 0",
        f"vclk clk_s 0 pulse(0 {{vdd}} 0 {EDGE * 1e9:g}n {EDGE * 1e9:g}n {{half-{EDGE * 1e9:g}n}} {{2*half}})",
        "* reset released at the first falling edge",
        f"vrst rst_s 0 pwl(0 0 {reset_release * 1e9:.3f}n 0 {(reset_release + EDGE) * 1e9:.3f}n {{vdd}})",
        f"vmode mode_s 0 {'{vdd}' if plan.mode else '0'}",
        "* start, one period wide, rising shortly before the sampling edge",
        "vstart start_s 0 " + pwl(start),
        "* pixel follower gate: reset level, signal after phi_r opens, reset again after phi_s",
        "vgate pix_gs 0 " + pwl(gate),
    ]


def render(plan):
    return "\n".join(lines(plan)) + "\n"


PLANS = (std_plan, fast_plan, idle_plan)


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes benches/*_stim.spice")
    parser.add_argument("--check", action="store_true", help="compare instead of writing")
    args = parser.parse_args(argv)
    stale = []
    for make in PLANS:
        plan = make()
        path = HERE / f"{plan.name}_stim.spice"
        text = render(plan)
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
    if stale:
        print("stale stimulus files: " + " ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
