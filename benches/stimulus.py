"""Writes the column benches' stimulus files (benches/*_stim.spice): clock, reset, start, mode and pixel gate.

    python3 benches/stimulus.py          rewrites them
    python3 benches/stimulus.py --check  fails if a committed file differs from what it would write
"""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# pixel follower (bench model, 40 uA): the reset level on the bus, the gate's first guess for it (tt,
# after the 200 mV drop of the 5 kOhm bus) and the small-signal gain to the bus. Each deck sets the
# gate for the reset level at its own corner in the lead-in, before the first conversion.
RESET_V = 0.95
GATE_RESET_V = 2.316
FOLLOWER_GAIN = 0.837
GATE_SEARCH_S = (0.4e-6, 0.8e-6, 1.2e-6)
LEAD_IN_S = 1.5e-6

# staircase levels of Vr - Vs at the bus, 0 to 0.5 V, visited with dark and bright jumps
LEVELS_V = [step * 0.5 / 7 for step in (0, 7, 1, 6, 2, 5, 3, 4)]

# fast mode: the first guess of the MSB transition at the bus (8-bit code 128 with the pedestal), where
# two probe conversions start the search for it, and one 8-bit LSB
FAST_HALF_V = 0.267
FAST_LSB_V = 2.2e-3

EDGE = 0.5e-9

# the bench stops its clock in an idle this long or longer: the sequencer holds its state, and the
# column's analog part sees no clock (it reaches only the sequencer), so only the run's time steps change
CLOCK_STOP_IDLE_S = 10e-6


class Plan:
    """One bench's timing: half-cycle, conversion start edges, levels, and the end of the run.

    A level of None marks a conversion about the MSB transition, whose level the deck sets while it
    runs: the probes (searching for the transition) and then the pair one LSB either side of it.
    """

    def __init__(self, name, mode, half, starts, levels, end, reset_half, hold_half, probes=0, frame=None):
        self.name, self.mode, self.half = name, mode, half
        self.starts, self.levels, self.end = starts, levels, end
        self.reset_half, self.hold_half = reset_half, hold_half
        self.probes = probes
        self.frame = frame

    def clock_stops(self):
        """(stop, restart) of the clock in each idle longer than CLOCK_STOP_IDLE_S between conversions.

        The clock stops a microsecond after the conversion's frame and runs again two microseconds
        before the next start, each time in the middle of a low half-cycle, so that no pulse is cut.
        """
        stops = []
        if self.frame is None:
            return stops
        period = 2 * self.half
        for earlier, later in zip(self.starts, self.starts[1:]):
            if later - earlier - self.frame < CLOCK_STOP_IDLE_S:
                continue
            stop = (int((earlier + self.frame + 1e-6) / period) + 0.75) * period
            restart = (int((later - 2e-6) / period) + 0.75) * period
            stops.append((stop, restart))
        return stops


def std_plan():
    half, frame, first = 500e-9, 12e-6, 4e-6
    starts = [first + index * frame for index in range(len(LEVELS_V))]
    return Plan("std_stair", 0, half, starts, LEVELS_V, starts[-1] + frame, 1, 3)


def fast_plan():
    half, frame, idle = 50e-9, 1.3e-6, 20e-6
    levels = [None, None] + LEVELS_V
    starts = [LEAD_IN_S + index * frame for index in range(len(levels))]
    starts.append(starts[-1] + frame + idle)
    starts.append(starts[-1] + frame + idle)
    levels += [None, None]
    return Plan("fast_stair", 1, half, starts, levels, starts[-1] + frame, 3, 8, probes=2, frame=frame)


def idle_plan():
    half = 50e-9
    return Plan("idle", 1, half, [LEAD_IN_S], [LEVELS_V[4]], LEAD_IN_S + 12.5e-6, 3, 8)


def pwl(points):
    """A PWL source's argument; a value may be a number or a parameter expression."""
    text = " ".join(f"{time * 1e9:.3f}n {value if isinstance(value, str) else format(value, '.5g')}" for time, value in points)
    return f"pwl({text})"


def clock(plan):
    """The clock source, rising at every whole period from t = 0 with 0.5 ns edges. Where the plan stops the
    clock, the source itself has no edge from the stop to the restart: a source's edges are breakpoints
    that cut the simulator's steps to a fraction of a nanosecond even where the gate holds the clock low,
    and they made the fast staircase's 20 us idles cost as much as five conversions."""
    edge = f"{EDGE * 1e9:g}n"
    stops = plan.clock_stops()
    if not stops:
        return [f"vclk clk_s 0 pulse(0 {{vdd}} 0 {edge} {edge} {{half-{edge}}} {{2*half}})"]
    period = 2 * plan.half
    points = [(0, 0)]
    count = int(round(plan.end / period)) + 1
    for index in range(count):
        begin = index * period
        if begin >= plan.end or any(stop < begin + plan.half + EDGE and begin < restart for stop, restart in stops):
            continue
        points += [(begin, 0), (begin + EDGE, "{vdd}"), (begin + plan.half, "{vdd}"), (begin + plan.half + EDGE, 0)]
    points = points[1:] if points[1][0] == 0 else points
    text = pwl(points)
    words = text[len("pwl("):-1].split(" ")
    lines = ["vclk clk_s 0 pwl("]
    for start in range(0, len(words), 16):
        lines.append("+ " + " ".join(words[start:start + 16]))
    lines[-1] += ")"
    return lines


def clock_run(plan):
    stops = plan.clock_stops()
    if not stops:
        return "vclkrun clk_run_s 0 {vdd}"
    points = [(0, "{vdd}")]
    for stop, restart in stops:
        points += [(stop, "{vdd}"), (stop + EDGE, 0), (restart, 0), (restart + EDGE, "{vdd}")]
    return "vclkrun clk_run_s 0 " + pwl(points)


def lines(plan):
    half = plan.half
    lead = min(40e-9, 0.4 * half)
    steps = [(0, 0)]
    window = [(0, 0)]
    start = [(0, 0)]
    for when, level in zip(plan.starts, plan.levels):
        step = when + plan.reset_half * half + 0.2 * half
        back = when + plan.hold_half * half
        if level is None:
            window += [(step, 0), (step + 5e-9, 1), (back, 1), (back + 5e-9, 0)]
        else:
            signal = 0.0 - level / FOLLOWER_GAIN + 0.0
            steps += [(step, 0), (step + 5e-9, signal), (back, signal), (back + 5e-9, 0)]
        high = "{vdd}"
        start += [(when - lead, 0), (when - lead + EDGE, high), (when + 2 * half - lead, high), (when + 2 * half - lead + EDGE, 0)]
    # the sequencer leaves reset two rising edges after rst_n: release it at the first falling edge
    reset_release = half
    text = [
        f"* {plan.name} stimulus, written by benches/stimulus.py: do not edit",
        f".param half={half * 1e9:g}n tstop={plan.end * 1e6:.4f}u",
        "* clock, rising at every whole period from t = 0" + (", with no edge in long idles" if plan.clock_stops() else ""),
        *clock(plan),
        "* clock enable, gating the clock through a kit and2 in the bench: low in long idles",
        clock_run(plan),
        "* reset released at the first falling edge",
        f"vrst rst_s 0 pwl(0 0 {reset_release * 1e9:.3f}n 0 {(reset_release + EDGE) * 1e9:.3f}n {{vdd}})",
        f"vmode mode_s 0 {'{vdd}' if plan.mode else '0'}",
        "* start, one period wide, rising shortly before the sampling edge",
        "vstart start_s 0 " + pwl(start),
        "* pixel follower gate: the reset level (set by the deck), and the signal steps below it after",
        "* phi_r opens",
        f"vgreset pix_gr 0 dc {GATE_RESET_V}",
    ]
    if plan.probes:
        text += [
            "vgate pix_gw pix_gr " + pwl(steps),
            "* conversions about the MSB transition: a window times the step that the deck sets",
            "vwindow window 0 " + pwl(window),
            "vpair pair_step 0 dc 0",
            "bpair pix_gs pix_gw v = v(window) * v(pair_step)",
        ]
    else:
        text.append("vgate pix_gs pix_gr " + pwl(steps))
    text += [
        "* for the deck's searches",
        f".csparam reset_v={RESET_V} gate_guess={GATE_RESET_V} follower_gain={FOLLOWER_GAIN}",
        ".csparam " + " ".join(f"gate_stop{index}={when:.4g}" for index, when in enumerate(GATE_SEARCH_S)),
        f".csparam probes={plan.probes} half_guess={FAST_HALF_V} pair_lsb={FAST_LSB_V}",
    ]
    about = [when for when, level in zip(plan.starts, plan.levels) if level is None]
    for index, when in enumerate(about[:plan.probes]):
        # top before b9 (9h), top and inp just before the first strobe (10h), and a stop once it is taken
        text.append(f".csparam search{index}_b9={when + 9 * half - 2e-9:.6g} search{index}_look={when + 10 * half - 2e-9:.6g}"
                    f" search{index}_stop={when + 10 * half + 20e-9:.6g}")
    if plan.probes:
        text.append(f".csparam pair_low_stop={about[plan.probes] + plan.hold_half * half + 20e-9:.6g}")
    return text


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
