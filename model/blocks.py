"""Block runs that give the model its parameters, at the sign-off's corner and seed.

Four short ngspice decks, and for the agreement bench a fifth, each including $SIGNOFF_HEADER (models,
corner, seed) and $SIGNOFF_NETLIST (the cells). Each reports its values as 'model_result NAME VALUE'
lines in its log.

| deck | cells | gives |
|---|---|---|
| capacitors | bank, cref | C_k, C_bank, C_R, C_ped, by ac |
| sampler | sampler | the sampler's charge at each level, onto a cap_cmim of the bank's size |
| sampling | core, bias | the charge that sampling and the comparator leave on each input, per signal level, read
  before the last of the bit trials that the deck's own decisions set |
| comparator | core, bias | input capacitances, offset (bisection) and noise in the decision state, at the common
  mode of the sampling run |
| sampling_cells | core, bias, bank, cref | agree only: the sampling sequence with the column's own bank and
  C_R at three levels, whose charges calibrate the equivalent capacitors' |

The bench's values come from the files that set them: vref from benches/bench_supplies.spice, the reset
level from the staircase's stimulus, the wire loads from spice/column.spice.
"""

import os
import re

import numpy as np

from . import spice
from .equations import Parameters
from .spice import SimulationError

BITS = 10

# the files that set the bench's values
SUPPLIES = "benches/bench_supplies.spice"
STIMULUS = "benches/std_stair_stim.spice"
COLUMN = "spice/column.spice"

# ac of the capacitors: one frequency, far above any leakage corner and far below the drivers' poles
AC_HZ = 1e5

# the comparator's decision state: both inputs at the sampling run's common mode, then moved by these
# steps; the charge of a sampling state is moved no farther than them
COMMON_STEP = 0.02
DIFFERENCE_STEP = 0.003

EDGE = 0.5e-9


# --- bench values from the files that set them ---------------------------------------------------

def file_number(path, name, text, fits, meaning):
    """TEXT, the value of NAME read from the file PATH, as a number for which FITS holds; else an error
    that says what the value should have been."""
    try:
        value = spice_number(text)
    except ValueError:
        raise SimulationError(f"{path}: {name} {text!r} is not a number") from None
    if not fits(value):
        raise SimulationError(f"{path}: {name} {value:g} {meaning}")
    return value


def bench_vref(path):
    """The reference's source value in the bench supplies: the line 'vs_vref NODE 0 VALUE'."""
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == "vs_vref":
                if len(fields) != 4:
                    raise SimulationError(f"{path}: reference line {line.strip()!r} is garbled")
                found.append(fields[3])
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} vs_vref lines, one expected")
    return file_number(path, "vref", found[0], lambda value: 0 < value < 2, "V is not a reference of this column")


def bench_reset(path):
    """The bench pixel's reset level on the bus: 'reset_v=VALUE' on a .csparam line of the stimulus."""
    found = []
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".csparam"):
                found += re.findall(r"\breset_v\s*=\s*(\S+)", line)
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} reset_v values, one expected")
    return file_number(path, "reset_v", found[0], lambda value: 0.5 < value < 1.5, "V is not a pixel's reset level")


def includes(header, netlist, *project_files):
    root = spice.project_root()
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(root, name)}" for name in project_files]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points) + ")"


def reads(names_nodes_times):
    """meas lines that find each node's voltage at a time, and echo it as a result."""
    lines = []
    for name, node, when in names_nodes_times:
        lines.append(f"meas tran {name} find v({node}) at={when:.6e}")
        lines.append(f"echo \"{spice.RESULT} {name} $&{name}\"")
    return "\n".join(lines)


# --- capacitors ---------------------------------------------------------------------------------

CAPACITOR_RESULTS = [f"c_bit{bit}" for bit in range(BITS)] + ["c_ped", "c_bank", "c_cref"]


def capacitor_deck(header, netlist, vref):
    """Bank and C_R by ac: each bit's capacitance, the pedestal group's, and each top plate's total."""
    bits = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(BITS))
    return f"""* hodsar model: bank and reference capacitor by ac at {AC_HZ:g} Hz
{includes(header, netlist)}
vs_vdd vdd 0 {{vdd}}
* plates to vref through their drivers; each top plate held by a 0 V source whose current is read
vs_vref vref 0 dc {vref:g} ac 0
{bits}
vped ped 0 dc 0
vtop top 0 dc 0 ac 0
vinp inp 0 dc 0 ac 0
xbank top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 bank
xcref inp ped vref vdd 0 cref
.csparam logic_high={{vdd}}

.control
set numdgt=12
let omega = 2 * pi * {AC_HZ:g}
* one plate at vref and vref moved: the charge into the held top plate is that plate's capacitance
alter vs_vref ac = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vb$bit dc = $&logic_high
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let c_bit = imag(i(vtop)) / omega
  echo "{spice.RESULT} c_bit$bit $&c_bit"
  alter vb$bit dc = 0
end
alter vped dc = $&logic_high
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_ped = imag(i(vinp)) / omega
echo "{spice.RESULT} c_ped $&c_ped"
alter vped dc = 0
* each top plate moved, every plate at gnd: its whole capacitance
alter vs_vref ac = 0
alter vtop ac = 1
alter vinp ac = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_bank = -imag(i(vtop)) / omega
let c_cref = -imag(i(vinp)) / omega
echo "{spice.RESULT} c_bank $&c_bank"
echo "{spice.RESULT} c_cref $&c_cref"
rusage time
.endc
.end
"""


def capacitors(values):
    """(bit capacitances, bank total, C_R total, pedestal group) in F; each positive and within its total."""
    bits = np.array([values[f"c_bit{bit}"] for bit in range(BITS)])
    for name in CAPACITOR_RESULTS:
        if not values[name] > 0:
            raise SimulationError(f"{name} = {values[name]:g} F: a capacitance must be positive")
    if values["c_bank"] < bits.sum() or values["c_cref"] < values["c_ped"]:
        raise SimulationError("a top plate's whole capacitance is smaller than its parts")
    return bits, values["c_bank"], values["c_cref"], values["c_ped"]


# --- the staircase deck's shunt ----------------------------------------------------------------------

# the deck that the agreement bench runs, whose options set a resistor from every node to gnd
STAIRCASE = "benches/std_stair.sp"


def deck_shunt(path):
    """The resistance that '.option rshunt=VALUE' puts from every node to gnd in a deck (Ohm), or None
    when the deck sets none."""
    found = []
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".option"):
                found += re.findall(r"\brshunt\s*=\s*(\S+)", line, re.IGNORECASE)
    if len(found) > 1:
        raise SimulationError(f"{path}: {len(found)} rshunt options, one at most expected")
    if not found:
        return None
    return file_number(path, "rshunt", found[0], lambda value: value > 0, "Ohm is not a resistance")


SHUNT_RESULTS = ["g_top", "g_inp"]


def shunt_deck(header, netlist, vref, rshunt):
    """The bank and C_R with the staircase deck's rshunt: each top plate held at 1 V, every plate at gnd;
    the current into it is the conductance that rshunt hangs on it, its own and that of every unit's
    node behind the kit's series resistor."""
    bits = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(BITS))
    return f"""* hodsar model: the conductance to gnd that the staircase deck's rshunt puts on top and inp
{includes(header, netlist)}
vs_vdd vdd 0 {{vdd}}
vs_vref vref 0 dc {vref:g}
{bits}
vped ped 0 dc 0
vtop top 0 dc 1
vinp inp 0 dc 1
xbank top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 bank
xcref inp ped vref vdd 0 cref
.option rshunt={rshunt:g}

.control
set numdgt=12
op
let g_top = -i(vtop)
let g_inp = -i(vinp)
echo "{spice.RESULT} g_top $&g_top"
echo "{spice.RESULT} g_inp $&g_inp"
.endc
.end
"""


def shunts(values, rshunt):
    """(top, inp) conductances (S) of the shunt deck: each at least that of one node, and finite."""
    found = values["g_top"], values["g_inp"]
    for name, value in zip(SHUNT_RESULTS, found):
        if not value >= 0.99 / rshunt:
            raise SimulationError(f"{name} = {value:g} S: less than one node's rshunt of {rshunt:g} Ohm")
    return found


# --- sampler ------------------------------------------------------------------------------------

# each cycle clears the hold node, samples the bus for 150 ns and opens
SAMPLER_LEVELS = (0.35, 0.55, 0.75, 0.95, 1.05)
SAMPLE_SETTLE = 10e-9
SAMPLE_CLEAR = 20e-9
SAMPLE_WINDOW = 150e-9
SAMPLE_HOLD = 30e-9
SAMPLE_CYCLE = SAMPLE_SETTLE + SAMPLE_CLEAR + 10e-9 + SAMPLE_WINDOW + SAMPLE_HOLD
# a cap_cmim about the bank's total
HOLD_SIDE = "38.1u"


def sampler_schedule(levels=SAMPLER_LEVELS):
    """(bus, clear, control, opening times) of the sampler deck."""
    bus, clear, control, openings = [(0, levels[0])], [(0, "{vdd}")], [(0, 0)], []
    for index, level in enumerate(levels):
        start = index * SAMPLE_CYCLE
        if index:
            bus += [(start, levels[index - 1]), (start + 5e-9, level)]
            clear += [(start, 0), (start + EDGE, "{vdd}")]
        release = start + SAMPLE_SETTLE + SAMPLE_CLEAR
        clear += [(release, "{vdd}"), (release + EDGE, 0)]
        close = release + 10e-9
        opening = close + SAMPLE_WINDOW
        control += [(close, 0), (close + EDGE, "{vdd}"), (opening, "{vdd}"), (opening + EDGE, 0)]
        openings.append(opening)
    return bus, clear, control, openings


SAMPLER_RESULTS = ["c_hold"] + [f"{kind}{index}" for index in range(len(SAMPLER_LEVELS)) for kind in ("bus", "held")]


def sampler_deck(header, netlist):
    """A sampler onto a hold capacitor of the bank's size at each of its levels; the hold capacitor by ac."""
    bus, clear, control, openings = sampler_schedule()
    measured = reads([item for index, opening in enumerate(openings)
                      for item in ((f"bus{index}", "bus", opening),
                                   (f"held{index}", "hold", opening + SAMPLE_HOLD - 5e-9))])
    return f"""* hodsar model: sampler's charge at each level, onto a hold capacitor of the bank's size
{includes(header, netlist)}
vs_vdd vdd 0 {{vdd}}
vs_vddh vddh 0 {{vddh}}
* bus through the pixel bench's 5 kOhm and 1 pF; controls through kit buffers, 0.5 ns source edges
vbus bus_s 0 {pwl(bus)}
rbus bus_s bus 5k
cbus bus 0 1p
vclr clr_s 0 dc {{vdd}} {pwl(clear)}
vctl ctl_s 0 dc 0 {pwl(control)}
xk_clr clr clr_s vdd 0 sg13g2_buf_1
xk_ctl ctl ctl_s vdd 0 sg13g2_buf_1
xs bus hold ctl clr vdd vddh 0 sampler
* hold capacitor, its other plate on a source that the ac reads
xc_hold hold plate cap_cmim w={HOLD_SIDE} l={HOLD_SIDE} m=1
vplate plate 0 dc 0 ac 1
.option method=gear reltol=1e-4 klu

.control
set numdgt=12
save v(bus) v(hold) i(vplate)
tran 0.1n {len(SAMPLER_LEVELS) * SAMPLE_CYCLE:.6e} 0 5n
{measured}
* the clear holds the hold node at gnd in the operating point
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_hold = -imag(i(vplate)) / (2 * pi * {AC_HZ:g})
echo "{spice.RESULT} c_hold $&c_hold"
rusage time
.endc
.end
"""


def sampler_charges(values, levels=SAMPLER_LEVELS):
    """(bus level at each opening, charge that the opening left on the hold node)."""
    c_hold = values["c_hold"]
    if not c_hold > 0:
        raise SimulationError(f"c_hold = {c_hold:g} F: a capacitance must be positive")
    bus = np.array([values[f"bus{index}"] for index in range(len(levels))])
    held = np.array([values[f"held{index}"] for index in range(len(levels))])
    if np.any(np.abs(bus - np.array(levels)) > 0.01):
        raise SimulationError("the bus did not settle at its levels in the sampler deck")
    return bus, c_hold * (held - bus)


# --- comparator in the decision state ------------------------------------------------------------

DECISION_SETTLE = 300e-9
DECISION_HOLD = 150e-9
# offset: bisection about the preamplifier's balance, one strobe every 120 ns, 60 ns high. With 13 ns
# of reset between 7 ns strobes, the bisection landed up to 1 mV off, in the direction of the last
# decisions; with 40 ns between 20 ns strobes still up to 1 mV, and with 60 ns between 60 ns strobes
# 0.1 mV, as with the column's own 500 ns. The first strobe after the operating point decides wrong
# (1 at 3 mV below the offset, 0 at 3 mV above, ff_hot), so the bisection follows two warm-up strobes.
# The window reaches 20 mV each side of the balance, that sample's own: the column's offsets spread by
# 2.5 mV sigma about means of -4.8 mV (standard) and +8.5 mV (fast), and the latch puts the flip up to
# 3.2 mV from the preamplifier's balance (ff_hot). Eleven steps end on an interval of 20 uV.
OFFSET_WINDOW = 0.02
OFFSET_STEPS = 11
WARM_UP_STROBES = 2
STROBE_PERIOD = 120e-9
STROBE_HIGH = 60e-9
STROBE_READ = 58e-9
# charge meters: the current into each input, through 1 kOhm, into 0.1 pF that 1 GOhm discharges (1 Ohm
# in its place took the transient seven times the iterations); the sense resistors are noiseless, as the
# column's inputs have no resistor
SENSE_OHM = 1e3
METER_F = 1e-13
METER_OHM = 1e9


# The kit's mismatch is drawn for each device in the order of the netlist, so the bias cell and the
# core come first in both the comparator and the sampling deck, right after the bench supplies: both
# then draw the same comparator for a seed. Each deck's other devices follow them.
COMPARATOR_FIRST = """* first: the bias cell and the core, so that they draw the same mismatch as in the sampling deck
xbias ibias bias_en_k 0 tail vdd 0 bias
xcore bus inp top phi_r clr_r phi_s clr_s tail 0 strobe_k q qb vdd vddh 0 core"""
SAMPLING_FIRST = """* first: the bias cell and the core, so that they draw the same mismatch as in the comparator deck
xbias ibias bias_en_k 0 tail vdd 0 bias
xcore bus inp top phi_r_k clr_r_k phi_s_k clr_s_k tail 0 strobe_k q qb vdd vddh 0 core"""


class Decision:
    """Source points and read times of the comparator deck: from the decision state at the common mode
    (the operating point), top lowered by a small difference, then both inputs at a higher common mode,
    then back, with strobes for the offset's bisection."""

    def __init__(self, common):
        self.common = common
        self.top, self.inp, self.reads = [(0, common)], [(0, common)], {}
        time = DECISION_SETTLE
        self.reads["decision"] = time - 1e-9
        for name, top, inp in (("difference", common - DIFFERENCE_STEP, common),
                               ("common", common + COMMON_STEP, common + COMMON_STEP),
                               ("bisection", common, common)):
            self.top += [(time, self.top[-1][1]), (time + 2e-9, top)]
            self.inp += [(time, self.inp[-1][1]), (time + 2e-9, inp)]
            time += DECISION_HOLD
            self.reads[name] = time - 1e-9
        # warm-up strobes at the balance, then one strobe for each step of the bisection
        self.strobes = [time + index * STROBE_PERIOD for index in range(WARM_UP_STROBES + OFFSET_STEPS)]
        self.strobe = [(0, 0)]
        for start in self.strobes:
            self.strobe += [(start, 0), (start + EDGE, "{vdd}"), (start + STROBE_HIGH, "{vdd}"),
                            (start + STROBE_HIGH + EDGE, 0)]
        self.stop = self.strobes[-1] + STROBE_PERIOD


COMPARATOR_RESULTS = ["offset_lower", "offset_upper", "balance", "gain", "noise_out_v"] + [
    f"q_{side}_{state}" for side in ("top", "inp") for state in ("decision", "difference", "common")]


def comparator_deck(header, netlist, schedule, reset):
    """The core (samplers open, clears off), the bias cell and the kit cells around them as in the column,
    both inputs held through 1 kOhm by sources whose currents a charge meter integrates; the offset by
    bisection; .noise of the preamplifier in the decision state."""
    first_read = schedule.strobes[WARM_UP_STROBES] + STROBE_READ
    charges = "\n".join(
        f"meas tran q_{side}_{state} find v(q_{side}) at={schedule.reads[state]:.6e}\n"
        f"let q_{side}_{state} = (q_{side}_{state} - v(q_{side})[0]) * {METER_F:g}\n"
        f"echo \"{spice.RESULT} q_{side}_{state} $&q_{side}_{state}\""
        for side in ("top", "inp") for state in ("decision", "difference", "common"))
    return f"""* hodsar model: the comparator in the decision state: input capacitances, offset and noise
{includes(header, netlist, "benches/bench_supplies.spice")}
{COMPARATOR_FIRST}
* samplers open, clears off, standard tail, enabled
vphi_r phi_r 0 0
vclr_r clr_r 0 0
vphi_s phi_s 0 0
vclr_s clr_s 0 0
vbias_en bias_en 0 {{vdd}}
xk_stb strobe_k strobe vdd 0 sg13g2_buf_1
xk_ben bias_en_k bias_en vdd 0 sg13g2_buf_1
xk_cmp cmp q vdd 0 sg13g2_buf_1
vbus bus_s 0 {reset:g}
rbus bus_s bus 5k
cbus bus 0 1p
* input sources through 1 kOhm, whose current the meters integrate; the dc values are the decision state,
* for the operating point and .noise; vdelta moves top in the bisection
vtop top_s 0 dc {schedule.common:.6f} ac 1 {pwl(schedule.top)}
vdelta top_d top_s dc 0
rsense_top top_d top {SENSE_OHM:g} noisy=0
gq_top 0 q_top top_d top {1 / SENSE_OHM:g}
cq_top q_top 0 {METER_F:g}
rq_top q_top 0 {METER_OHM:g}
vinp inp_s 0 dc {schedule.common:.6f} {pwl(schedule.inp)}
rsense_inp inp_s inp {SENSE_OHM:g} noisy=0
gq_inp 0 q_inp inp_s inp {1 / SENSE_OHM:g}
cq_inp q_inp 0 {METER_F:g}
rq_inp q_inp 0 {METER_OHM:g}
vstrobe strobe 0 dc 0 {pwl(schedule.strobe)}
.csparam logic_high={{vdd}}
.option method=gear reltol=1e-4 klu

.control
set numdgt=12
save v(q_top) v(q_inp) v(cmp) v(xcore.outp) v(xcore.outn)

* the states, then the preamplifier's balance from the first two as the bisection's centre
stop when time > {schedule.strobes[0] - 5e-9:.6e}
tran 0.1n {schedule.stop:.6e} 0 10n
let out_diff = v(xcore.outp) - v(xcore.outn)
meas tran out_balanced find out_diff at={schedule.reads["decision"]:.6e}
meas tran out_difference find out_diff at={schedule.reads["difference"]:.6e}
let gain = (out_difference - out_balanced) / {DIFFERENCE_STEP}
let balance = 0 - out_balanced / gain
let lower_now = balance - {OFFSET_WINDOW}
let upper_now = balance + {OFFSET_WINDOW}
set lower = "$&lower_now"
set upper = "$&upper_now"
set balance = "$&balance"
set gain = "$&gain"
let delta_now = 0 - balance
alter vdelta dc = $&delta_now

* the warm-up strobes at the balance, whose decisions are not read; then the bisection: q = 1 (keep the
* bit) when inp - top is above the offset. Each decision is read while the strobe is high, then top
* moves for the next one.
let step = 0
let read_at = {first_read:.6e}
delete all
stop when time > $&read_at
resume
repeat {OFFSET_STEPS}
  let last = length(v(cmp)) - 1
  let decision = v(cmp)[last]
  let middle = ($lower + $upper) / 2
  if decision > logic_high / 2
    set upper = "$&middle"
  else
    set lower = "$&middle"
  end
  let middle = ($lower + $upper) / 2
  let delta_now = 0 - middle
  alter vdelta dc = $&delta_now
  let step = step + 1
  let read_at = {first_read:.6e} + step * {STROBE_PERIOD:.6e}
  delete all
  stop when time > $&read_at
  resume
end
delete all
resume
echo "{spice.RESULT} offset_lower $lower"
echo "{spice.RESULT} offset_upper $upper"
echo "{spice.RESULT} balance $balance"
echo "{spice.RESULT} gain $gain"
{charges}
rusage time

* preamplifier noise at its outputs, integrated from 1 kHz; KLU breaks .noise
delete all
alter vdelta dc = 0
option sparse
noise v(xcore.outp, xcore.outn) vtop dec 20 1k 100g
setplot noise2
let noise_out_v = onoise_total
echo "{spice.RESULT} noise_out_v $&noise_out_v"
.endc
.end
"""


def comparator_offset(values):
    """The comparator's offset (V): inp - top where its decision flips. A flip at the window's edge was not found."""
    lower, upper, balance = values["offset_lower"], values["offset_upper"], values["balance"]
    if not balance - OFFSET_WINDOW < lower < upper < balance + OFFSET_WINDOW:
        raise SimulationError(f"comparator offset not inside its window of {OFFSET_WINDOW * 1e3:g} mV about "
                              f"{balance * 1e3:.3f} mV (last interval {lower * 1e3:.3f} to {upper * 1e3:.3f} mV)")
    return (lower + upper) / 2


def preamplifier_noise(values):
    """Input-referred rms noise of the preamplifier (V): output noise over the low-frequency gain."""
    gain = values["gain"]
    if not gain > 1:
        raise SimulationError(f"preamplifier gain {gain:g}: the comparator is not amplifying")
    return values["noise_out_v"] / gain


def input_capacitances(values):
    """The charge that each input gives the comparator as the common mode rises, and as inp - top
    rises (F): (top per common, inp per common, top per difference, inp per difference)."""
    per_common = [(values[f"q_{side}_common"] - values[f"q_{side}_decision"]) / COMMON_STEP for side in ("top", "inp")]
    # the difference state lowers top alone, so its common mode is lower by half the step
    per_difference = [(values[f"q_{side}_difference"] - values[f"q_{side}_decision"]
                       + per_common[index] * DIFFERENCE_STEP / 2) / DIFFERENCE_STEP
                      for index, side in enumerate(("top", "inp"))]
    return per_common[0], per_common[1], per_difference[0], per_difference[1]


# --- sampling: the column's own sequence at each signal level ----------------------------------

# signal levels on the bus when S samples, one conversion each, in this order
SAMPLING_LEVELS = (0.35, 0.55, 0.75, 0.9, 1.0, 1.05)
# the standard schedule in half-cycles from phi_r: S samples in the second, the bias comes on as S
# opens, the pedestal and b9 at the fourth, each trial lasts two and is strobed in its second, done
# when the last strobe falls
HALF = 500e-9
IDLE = 500e-9
SIGNAL_HALF = 1
ENABLE_HALF = 2
FIRST_TRIAL_HALF = 3
# the transient's tolerances and largest step
SAMPLING_OPTIONS = "reltol=2e-4 trtol=25 abstol=1e-10 vntol=1e-5"
MAX_STEP = 40e-9
# the decision is read, and the next trial set, this long after a strobe falls
DECISION_DELAY = 1e-9
READ_BEFORE = 1e-9
# a level whose balance lies nearer an end of the bank's range than this fraction is shifted to half scale
SHIFT_MARGIN = 0.05
# the bank and C_R as one cap_cmim each, about their size
EQUIVALENT_SIDE = "38.1u"


class Sampling:
    """Source points, decision times and read times of the sampling deck: one conversion for each level,
    each the column's own standard sequence. Idle (both inputs cleared, bias off), R samples (the bus at
    the reset level), the bus falls to the level, S samples, the bias comes on as S opens, the pedestal
    and b9 are set a half-cycle later, and the bits are tried by the deck's own decisions, as the
    sequencer tries them; the latch is strobed at every trial. The decision state is read before the
    last trial's strobe. Each conversion has the one before as its history; the first, the brightest
    level and outside the code range, has none.

    BIT_STEPS (V, bit 0 first) and PEDESTAL_STEP are the plate steps on the equivalent capacitors that
    move top and inp as the bank's bits and C_R's pedestal group move them in the column. A level whose
    balance (Vr - Vs plus the pedestal) lies outside the middle of the bank's range, which the charge
    tables' ends need, gets a shift of the top plate with b9 that brings it to half scale, so that the
    state is read near balance at every level."""

    def __init__(self, bit_steps, pedestal_step, reset, levels=SAMPLING_LEVELS):
        self.bit_steps = np.asarray(bit_steps, dtype=float)
        if self.bit_steps.shape != (BITS,) or not np.all(self.bit_steps > 0):
            raise SimulationError("ten positive plate steps are needed for the sampling deck's trials")
        if not 0 < pedestal_step < 0.1:
            raise SimulationError(f"pedestal step {pedestal_step:g} V is not the column's")
        self.pedestal_step, self.reset = float(pedestal_step), float(reset)
        self.levels = tuple(levels)
        full_scale = float(self.bit_steps.sum())
        self.shifts = []
        for level in self.levels:
            balance = reset - level + self.pedestal_step
            inside = SHIFT_MARGIN * full_scale <= balance <= (1 - SHIFT_MARGIN) * full_scale
            self.shifts.append(0.0 if inside else round(balance - full_scale / 2, 3))
        self.bus, self.clear, self.reset_phase, self.signal_phase = [(0, reset)], [(0, "{vdd}")], [(0, 0)], [(0, 0)]
        self.enable, self.strobe = [(0, 0)], [(0, 0)]
        self.plates, self.decisions, self.reads = [], [], []
        time = 0.0
        for index, level in enumerate(self.levels):
            release = time + IDLE
            reset_open = release + SIGNAL_HALF * HALF
            signal_open = release + ENABLE_HALF * HALF
            plates = release + FIRST_TRIAL_HALF * HALF
            rises = [plates + (2 * trial + 1) * HALF for trial in range(BITS)]
            done = rises[-1] + HALF
            fall = reset_open + 0.2 * HALF
            self.clear += [(release, "{vdd}"), (release + EDGE, 0), (done, 0), (done + EDGE, "{vdd}")]
            self.reset_phase += [(release, 0), (release + EDGE, "{vdd}"), (reset_open, "{vdd}"),
                                 (reset_open + EDGE, 0)]
            self.signal_phase += [(reset_open, 0), (reset_open + EDGE, "{vdd}"), (signal_open, "{vdd}"),
                                  (signal_open + EDGE, 0)]
            self.bus += [(fall, reset), (fall + 5e-9, level), (done, level), (done + 5e-9, reset)]
            self.enable += [(signal_open, 0), (signal_open + EDGE, "{vdd}"), (done, "{vdd}"), (done + EDGE, 0)]
            for rise in rises:
                self.strobe += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + HALF, "{vdd}"), (rise + HALF + EDGE, 0)]
            self.plates.append(plates)
            self.decisions.append([rise + HALF + DECISION_DELAY for rise in rises])
            self.reads.append((reset_open - 1e-9, signal_open - 1e-9, rises[-1] - READ_BEFORE))
            time = done + EDGE
        self.stop = time + IDLE

    def trial_plate(self, code, index):
        """The top plate's step in the last trial of conversion INDEX, which gave CODE: its bits above
        b0, b0 and the level's shift."""
        trial = (int(code) & ~1) | 1
        return self.shifts[index] + float(sum(self.bit_steps[bit] for bit in range(BITS) if trial >> bit & 1))


# the levels of the run with the column's own bank and C_R: those that need no shift of the top plate
CALIBRATION_LEVELS = (0.55, 0.75, 0.9)
CELL_RESULTS = [f"{name}{index}" for index in range(len(CALIBRATION_LEVELS))
                for name in ("reset", "signal", "top", "inp", "plate", "code", "vref")]

SAMPLING_RESULTS = ["c_top_equivalent", "c_inp_equivalent"] + [
    f"{name}{index}" for index in range(len(SAMPLING_LEVELS))
    for name in ("reset", "signal", "top", "inp", "plate", "code")]


def sampling_control(schedule, cells=False):
    """The deck's successive approximation: at each decision it reads cmp, keeps or clears the bit, and
    sets the next trial, on the top plate's source of the equivalent capacitor or, with CELLS, on the
    bank's bit lines; at done both plates return to gnd."""
    lines = ["* the trials, the transient stopped at each plate event of the sequence",
             f"stop when time > {schedule.plates[0] - 1e-9:.6e}",
             f"tran 0.1n {schedule.stop:.6e} 0 {MAX_STEP * 1e9:g}n"]
    steps = schedule.bit_steps
    for index, (plates, decisions) in enumerate(zip(schedule.plates, schedule.decisions)):
        lines.append(f"* conversion {index} at {schedule.levels[index]} V, shifted by {schedule.shifts[index]} V")
        if cells:
            if schedule.shifts[index]:
                raise SimulationError(f"the level {schedule.levels[index]} V needs a shift of the top plate, "
                                      f"which the bank's own bits cannot make")
            lines += ["let code = 0", f"alter vb{BITS - 1} dc = $&logic_high", "alter vped dc = $&logic_high"]
        else:
            lines += ["let code = 0", f"let kept = {schedule.shifts[index]:.9e}",
                      f"let trial = kept + {steps[BITS - 1]:.9e}", "alter vp_top dc = $&trial",
                      f"alter vp_inp dc = {schedule.pedestal_step:.9e}"]
        for position, decided in enumerate(decisions):
            bit = BITS - 1 - position
            lines += ["delete all", f"stop when time > {decided:.6e}", "resume",
                      "let decision = v(cmp)[length(v(cmp)) - 1]"]
            if cells:
                if bit == 0:
                    lines.append("let plate_read = code + 1")
                lines += ["if decision > logic_high / 2", f"  let code = code + {2 ** bit}", "else",
                          f"  alter vb{bit} dc = 0", "end"]
                lines.append(f"alter vb{bit - 1} dc = $&logic_high" if bit else
                             "\n".join(f"alter vb{other} dc = 0" for other in range(BITS)))
                continue
            if bit == 0:
                lines.append("let plate_read = trial")
            lines += ["if decision > logic_high / 2", "  let kept = trial", f"  let code = code + {2 ** bit}", "end"]
            lines.append(f"let trial = kept + {steps[bit - 1]:.9e}" if bit else "let trial = 0")
            lines.append("alter vp_top dc = $&trial")
        lines.append("alter vped dc = 0" if cells else "alter vp_inp dc = 0")
        lines += [f"echo \"{spice.RESULT} plate{index} $&plate_read\"",
                  f"echo \"{spice.RESULT} code{index} $&code\""]
        if index + 1 < len(schedule.plates):
            lines += ["delete all", f"stop when time > {schedule.plates[index + 1] - 1e-9:.6e}", "resume"]
    lines += ["delete all", "resume"]
    return "\n".join(lines)


def sampling_deck(header, netlist, schedule, wires=None):
    """The core, the bias cell and kit buffers as in the column, between the pixel bench's bus and two
    cap_cmim about the size of the bank and C_R whose other plates sources step: one conversion of the
    column's own sequence at each signal level, its bits tried by the deck's own decisions, read before
    the last trial's strobe. With WIRES, (top, inp) in F, the column's own bank and C_R stand in place of
    the two cap_cmim, their bit and pedestal lines through kit buffers, with those wire loads."""
    cells = wires is not None
    measured = reads([item for index, (reset_at, signal_at, read_at) in enumerate(schedule.reads)
                      for item in ((f"reset{index}", "bus", reset_at), (f"signal{index}", "bus", signal_at),
                                   (f"top{index}", "top", read_at), (f"inp{index}", "inp", read_at))
                      + (((f"vref{index}", "vref", read_at),) if cells else ())])
    if cells:
        lines = ["* the column's own bank and C_R, each bit and the pedestal through a kit buffer as the",
                 "* sequencer drives them, and the column's wire loads",
                 f"xbank top {' '.join(f'b{bit}' for bit in range(BITS - 1, -1, -1))} vref vdd 0 bank",
                 "xcref inp ped vref vdd 0 cref"]
        for line in [f"b{bit}" for bit in range(BITS - 1, -1, -1)] + ["ped"]:
            lines += [f"v{line} {line}_s 0 dc 0", f"xk_{line} {line} {line}_s vdd 0 sg13g2_buf_1"]
        lines += [f"cw_{net} {net} 0 {value:.6e}" for net, value in zip(("top", "inp"), wires) if value > 0]
        capacitors_now = "\n".join(lines)
        measure_capacitors = "* the bank and C_R: their capacitances come from the capacitors deck"
    else:
        capacitors_now = f"""* the bank and C_R as one cap_cmim each, their other plates set by the trials through 100 Ohm
xc_top top plate_top cap_cmim w={EQUIVALENT_SIDE} l={EQUIVALENT_SIDE} m=1
xc_inp inp plate_inp cap_cmim w={EQUIVALENT_SIDE} l={EQUIVALENT_SIDE} m=1
rp_top plate_top plate_top_s 100
rp_inp plate_inp plate_inp_s 100
vp_top plate_top_s 0 dc 0 ac 1
vp_inp plate_inp_s 0 dc 0 ac 1"""
        measure_capacitors = f"""* the equivalent capacitors, with the clears holding both nodes at gnd
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_top_equivalent = -imag(i(vp_top)) / (2 * pi * {AC_HZ:g})
let c_inp_equivalent = -imag(i(vp_inp)) / (2 * pi * {AC_HZ:g})
echo "{spice.RESULT} c_top_equivalent $&c_top_equivalent"
echo "{spice.RESULT} c_inp_equivalent $&c_inp_equivalent\""""
    saved = "v(bus) v(top) v(inp) v(cmp)" + (" v(vref)" if cells else "")
    return f"""* hodsar model: the column's sampling and decision state at each signal level, through its bit trials
{includes(header, netlist, "benches/bench_supplies.spice")}
{SAMPLING_FIRST}
* bus: the pixel bench's 5 kOhm and 1 pF, at the reset level, then the signal once R has opened
vbus bus_s 0 {pwl(schedule.bus)}
rbus bus_s bus 5k
cbus bus 0 1p
* logic levels with 0.5 ns edges through kit buffers, as the sequencer drives the column
vclr clr 0 dc {{vdd}} {pwl(schedule.clear)}
vphi_r phi_r 0 dc 0 {pwl(schedule.reset_phase)}
vphi_s phi_s 0 dc 0 {pwl(schedule.signal_phase)}
vbias_en bias_en 0 dc 0 {pwl(schedule.enable)}
vstrobe strobe 0 dc 0 {pwl(schedule.strobe)}
xk_clr clr_r_k clr vdd 0 sg13g2_buf_1
xk_cls clr_s_k clr vdd 0 sg13g2_buf_1
xk_phr phi_r_k phi_r vdd 0 sg13g2_buf_1
xk_phs phi_s_k phi_s vdd 0 sg13g2_buf_1
xk_ben bias_en_k bias_en vdd 0 sg13g2_buf_1
xk_stb strobe_k strobe vdd 0 sg13g2_buf_1
xk_cmp cmp q vdd 0 sg13g2_buf_1
{capacitors_now}
.csparam logic_high={{vdd}}
* reltol 2e-4, trtol 25, vntol 10 uV and 40 ns steps: the charges as at reltol 1e-4 and 10 ns; at reltol
* 1e-3 decisions went wrong by up to 8 mV at ff_hot, and at 5e-4 one mismatch sample there stopped with
* 'timestep too small' in the bias cell. KLU, not with the column's own bank: it took 22 s a microsecond
* of the sequence at tt, the default solver 1.2 s
.option method=gear {SAMPLING_OPTIONS}{"" if cells else " klu"}

.control
set numdgt=12
{measure_capacitors}
save {saved}
{sampling_control(schedule, cells)}
{measured}
rusage time
.endc
.end
"""


def sampled_charges(values, schedule):
    """For each conversion of the sampling deck: (Vr, Vs, inp, top, charge left on top, charge left on
    inp), the charges being each capacitor's voltage less its plate's step in the last trial."""
    c_top, c_inp = values["c_top_equivalent"], values["c_inp_equivalent"]
    if not c_top > 0 or not c_inp > 0:
        raise SimulationError("an equivalent capacitor is not positive")
    rows = []
    for index in range(len(schedule.reads)):
        reset, signal = values[f"reset{index}"], values[f"signal{index}"]
        top, inp, plate, code = (values[f"{name}{index}"] for name in ("top", "inp", "plate", "code"))
        if abs(signal - schedule.levels[index]) > 0.01 or abs(reset - schedule.reset) > 0.01:
            raise SimulationError(f"the bus did not settle at {schedule.levels[index]} V in the sampling deck")
        if code != int(code) or not 0 <= code < 2 ** BITS:
            raise SimulationError(f"the sampling deck's code {code:g} is not a code")
        if abs(plate - schedule.trial_plate(code, index)) > 1e-6:
            raise SimulationError(f"the sampling deck's last trial {plate:.6f} V is not that of its code {code:g} "
                                  f"({schedule.trial_plate(code, index):.6f} V)")
        rows.append((reset, signal, inp, top, c_top * (top - signal - plate),
                     c_inp * (inp - reset - schedule.pedestal_step)))
    return np.array(rows)


def cell_charges(values, schedule, bits, c_top, c_inp, c_ped):
    """sampled_charges for the deck with the column's own bank and C_R: each top plate's charge since it
    sampled, less its bits' (or the pedestal group's) share at the vref read with the state. BITS,
    C_TOP, C_INP and C_PED are the capacitors deck's, C_TOP and C_INP with the wire loads."""
    bits = np.asarray(bits, dtype=float)
    rows = []
    for index in range(len(schedule.reads)):
        reset, signal, vref = values[f"reset{index}"], values[f"signal{index}"], values[f"vref{index}"]
        top, inp, trial, code = (values[f"{name}{index}"] for name in ("top", "inp", "plate", "code"))
        if abs(signal - schedule.levels[index]) > 0.01 or abs(reset - schedule.reset) > 0.01:
            raise SimulationError(f"the bus did not settle at {schedule.levels[index]} V in the sampling deck")
        if code != int(code) or not 0 <= code < 2 ** BITS:
            raise SimulationError(f"the sampling deck's code {code:g} is not a code")
        if trial != (int(code) & ~1) | 1:
            raise SimulationError(f"the sampling deck's last trial {trial:g} is not that of its code {code:g}")
        if not 0.5 < vref < 0.7:
            raise SimulationError(f"vref read {vref:g} V with the state at {schedule.levels[index]} V")
        kept = sum(bits[bit] for bit in range(BITS) if int(trial) >> bit & 1)
        rows.append((reset, signal, inp, top, c_top * (top - signal) - vref * kept,
                     c_inp * (inp - reset) - vref * c_ped))
    return np.array(rows)


def calibration(levels, equivalent, cells):
    """The charge that the column's own bank and C_R leave on an input less the equivalent capacitor's,
    at each of the equivalent run's LEVELS: (top, inp) arrays. EQUIVALENT and CELLS are (levels, top
    charges, inp charges) of the two runs, balanced; the cells run's levels must be some of the
    equivalent run's. Between them the difference is linear; beyond them, that of the nearest."""
    levels = np.asarray(levels, dtype=float)
    equivalent_levels, cell_levels = (np.asarray(run[0], dtype=float) for run in (equivalent, cells))
    if cell_levels.size < 2 or np.any(np.diff(cell_levels) <= 0):
        raise SimulationError("the calibration needs two or more rising levels of the cells run")
    where = [int(np.argmin(np.abs(equivalent_levels - level))) for level in cell_levels]
    if np.max(np.abs(equivalent_levels[where] - cell_levels)) > 0.01:
        raise SimulationError("a level of the cells run is not a level of the equivalent run")
    differences = []
    for side in (1, 2):
        difference = np.asarray(cells[side], dtype=float) - np.asarray(equivalent[side], dtype=float)[where]
        if not np.all(np.isfinite(difference)):
            raise SimulationError("a calibration difference is not finite")
        differences.append(np.interp(levels, cell_levels, difference))
    return differences[0], differences[1]


def balanced_charges(rows, common_mode, capacitances, offset):
    """Q_T and Q_I of each sampling conversion, moved by the comparator's input capacitances from the
    state read to the decision state at COMMON_MODE with the inputs balanced. The model then moves them
    to inp - top = OFFSET, so each state read must lie within the steps that the capacitances were
    measured with: its common mode within COMMON_STEP, its inp - top within DIFFERENCE_STEP of the offset."""
    top_per_common, inp_per_common, top_per_difference, inp_per_difference = capacitances
    signal, inp, top = rows[:, 1], rows[:, 2], rows[:, 3]
    common, difference = (inp + top) / 2 - common_mode, inp - top
    for level, moved_common, moved_difference in zip(signal, common, difference - offset):
        if abs(moved_common) > COMMON_STEP or abs(moved_difference) > DIFFERENCE_STEP:
            raise SimulationError(
                f"the sampling state at {level:.3f} V lies {moved_common * 1e3:+.2f} mV in common mode and "
                f"{moved_difference * 1e3:+.2f} mV in inp - top from the decision state, past the steps of "
                f"{COMMON_STEP * 1e3:g} and {DIFFERENCE_STEP * 1e3:g} mV that the input capacitances were "
                f"measured with")
    top_charge = rows[:, 4] + top_per_common * common + top_per_difference * difference
    inp_charge = rows[:, 5] + inp_per_common * common + inp_per_difference * difference
    return top_charge, inp_charge


# --- the column's own wire loads ----------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE value such as 10f, 2.5p or 1e-14."""
    lowered = text.lower()
    for suffix, scale in SUFFIXES.items():
        if lowered.endswith(suffix):
            return float(lowered[:-1]) * scale
    return float(lowered)


def wire_loads(path, subckt="column_analog", nets=("top", "inp")):
    """Capacitors to gnd on each net inside SUBCKT of a hand-written netlist: {net: farads}."""
    loads = {net: 0.0 for net in nets}
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1] == subckt
                continue
            if keyword == ".ends":
                inside = False
                continue
            if not inside or not keyword.startswith("c"):
                continue
            if len(fields) < 4:
                raise SimulationError(f"{path}: capacitor line {line.strip()!r} is garbled")
            pins = set(fields[1:3])
            for net in nets:
                if net in pins and pins - {net} and pins - {net} <= {"gnd", "0"}:
                    try:
                        loads[net] += spice_number(fields[3])
                    except ValueError:
                        raise SimulationError(f"{path}: capacitor value {fields[3]!r} is not a number") from None
    return loads


# --- all block runs ------------------------------------------------------------------------------

def run_blocks(folder, header, netlist, temperature_c, run=spice.run, root=None, cells=False):
    """Runs the four decks in FOLDER and returns the model's Parameters. RUN(deck, name, folder) gives
    a deck's log; ROOT holds the files that set the bench's values (the project's root). With CELLS, a
    fifth deck runs the sampling sequence with the column's own bank and C_R at CALIBRATION_LEVELS, and
    the charges of the equivalent capacitors are moved by the difference (nominal devices only: the
    bank's mismatch is drawn in another order there than in the capacitors deck)."""
    root = root or spice.project_root()

    def simulate(deck, name, expected):
        return spice.results(run(deck, name, folder), expected, f"{name}.log")

    vref = bench_vref(os.path.join(root, SUPPLIES))
    reset = bench_reset(os.path.join(root, STIMULUS))
    wires = wire_loads(os.path.join(root, COLUMN))
    c_top_wire, c_inp_wire = wires["top"], wires["inp"]

    values = simulate(capacitor_deck(header, netlist, vref), "capacitors", CAPACITOR_RESULTS)
    bits, c_bank, c_cref, c_ped = capacitors(values)
    c_top, c_inp = c_bank + c_top_wire, c_cref + c_inp_wire

    values = simulate(sampler_deck(header, netlist), "sampler", SAMPLER_RESULTS)
    sampler_levels, sampler_charge = sampler_charges(values)
    c_hold = values["c_hold"]

    # the trials move top and inp as the bank's bits and C_R's pedestal group do in the column
    schedule = Sampling(vref * bits / c_top, vref * c_ped / c_inp, reset)
    sampled = simulate(sampling_deck(header, netlist, schedule), "sampling", SAMPLING_RESULTS)
    rows = sampled_charges(sampled, schedule)
    signal, inp, top = rows[:, 1], rows[:, 2], rows[:, 3]
    common_mode = round(float(np.mean((inp + top) / 2)), 6)

    values = simulate(comparator_deck(header, netlist, Decision(common_mode), reset), "comparator",
                      COMPARATOR_RESULTS)
    offset = comparator_offset(values)
    noise = preamplifier_noise(values)
    capacitances = input_capacitances(values)
    top_charge, inp_charge = balanced_charges(rows, common_mode, capacitances, offset)
    top_per_common, inp_per_common, top_per_difference, inp_per_difference = capacitances
    calibrated = {}
    shunt_top = shunt_inp = 0.0
    if cells:
        with open(header) as handle:
            if "_mismatch" in handle.read():
                raise SimulationError(f"{header}: the cells run calibrates nominal devices only, not a "
                                      f"mismatch sample")
        cell_schedule = Sampling(schedule.bit_steps, schedule.pedestal_step, reset, levels=CALIBRATION_LEVELS)
        cell_values = simulate(sampling_deck(header, netlist, cell_schedule, wires=(c_top_wire, c_inp_wire)),
                               "sampling_cells", CELL_RESULTS)
        cell_rows = cell_charges(cell_values, cell_schedule, bits, c_top, c_inp, c_ped)
        cell_top, cell_inp = balanced_charges(cell_rows, common_mode, capacitances, offset)
        top_shift, inp_shift = calibration(signal, (signal, top_charge, inp_charge),
                                           (cell_rows[:, 1], cell_top, cell_inp))
        top_charge, inp_charge = top_charge + top_shift, inp_charge + inp_shift
        rshunt = deck_shunt(os.path.join(root, STAIRCASE))
        if rshunt is not None:
            shunt_top, shunt_inp = shunts(simulate(shunt_deck(header, netlist, vref, rshunt), "shunt",
                                                   SHUNT_RESULTS), rshunt)
        calibrated = {"rshunt": rshunt, "calibration_levels": cell_rows[:, 1].tolist(), "calibration_top": top_shift.tolist(),
                      "calibration_inp": inp_shift.tolist(),
                      "cells_difference": (cell_rows[:, 2] - cell_rows[:, 3]).tolist(),
                      "cells_codes": [int(cell_values[f"code{index}"]) for index in range(len(CALIBRATION_LEVELS))]}

    count = len(schedule.reads)
    return Parameters(
        vref=vref, c_bits=bits, c_top=c_top, c_inp=c_inp, c_ped=c_ped,
        signal_levels=signal, top_charge=top_charge, inp_charge=inp_charge, common_mode=common_mode,
        top_per_common=top_per_common, inp_per_common=inp_per_common,
        top_per_difference=top_per_difference, inp_per_difference=inp_per_difference,
        offset=offset, noise=noise, temperature=temperature_c + 273.15,
        sampler_levels=sampler_levels, sampler_charge=sampler_charge, shunt_top=shunt_top, shunt_inp=shunt_inp,
        notes={"gain": values["gain"], "c_hold": c_hold, "wire_top": c_top_wire, "wire_inp": c_inp_wire,
               "reset": reset, "c_top_equivalent": sampled["c_top_equivalent"],
               "c_inp_equivalent": sampled["c_inp_equivalent"], "sampled_difference": (inp - top).tolist(),
               "sampling_codes": [int(sampled[f"code{index}"]) for index in range(count)], **calibrated})
