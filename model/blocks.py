"""Block runs that give the model its parameters, at the sign-off's corner and seed.

Four short ngspice decks, each including $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST
(the cells). Each reports its values as 'model_result NAME VALUE' lines in its log.

| deck | cells | gives |
|---|---|---|
| capacitors | bank, cref | C_k, C_bank, C_R, C_ped, by ac |
| sampler | sampler | the sampler's charge at each level, onto a cap_cmim of the bank's size |
| comparator | core, bias | input capacitances, offset (bisection) and noise in the decision state |
| sampling | core, bias | the charge that sampling and the comparator leave on each input, per signal level |
"""

import os

import numpy as np

from . import spice
from .equations import Parameters
from .spice import SimulationError

BITS = 10

# bench values of the column's decks (benches/bench_supplies.spice, benches/column_bench.spice)
VREF = 0.6
RESET_V = 0.95

# ac of the capacitors: one frequency, far above any leakage corner and far below the drivers' poles
AC_HZ = 1e5

# the decision state: both inputs near the column's common mode, the reset level plus the pedestal
COMMON_MODE = 0.978
COMMON_STEP = 0.02
DIFFERENCE_STEP = 0.003

EDGE = 0.5e-9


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


def capacitor_deck(header, netlist):
    """Bank and C_R by ac: each bit's capacitance, the pedestal group's, and each top plate's total."""
    bits = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(BITS))
    return f"""* hodsar model: bank and reference capacitor by ac at {AC_HZ:g} Hz
{includes(header, netlist)}
vs_vdd vdd 0 {{vdd}}
* plates to vref through their drivers; each top plate held by a 0 V source whose current is read
vs_vref vref 0 dc {VREF} ac 0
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
# offset: bisection about the preamplifier's balance, one strobe every 60 ns. With 13 ns of reset
# between 7 ns strobes, the bisection landed up to 1 mV off, in the direction of the last decisions.
OFFSET_WINDOW = 0.002
OFFSET_STEPS = 7
STROBE_PERIOD = 60e-9
STROBE_HIGH = 20e-9
STROBE_READ = 18e-9
# charge meters: the current into each input, through 1 kOhm, into 0.1 pF that 1 GOhm discharges (1 Ohm
# in its place took the transient seven times the iterations)
SENSE_OHM = 1e3
METER_F = 1e-13
METER_OHM = 1e9


class Decision:
    """Source points and read times of the comparator deck: from the decision state at the common mode
    (the operating point), top lowered by a small difference, then both inputs at a higher common mode,
    then back, with strobes for the offset's bisection."""

    def __init__(self, common=COMMON_MODE):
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
        self.strobes = [time + index * STROBE_PERIOD for index in range(OFFSET_STEPS)]
        self.strobe = [(0, 0)]
        for start in self.strobes:
            self.strobe += [(start, 0), (start + EDGE, "{vdd}"), (start + STROBE_HIGH, "{vdd}"),
                            (start + STROBE_HIGH + EDGE, 0)]
        self.stop = self.strobes[-1] + STROBE_PERIOD


COMPARATOR_RESULTS = ["offset_lower", "offset_upper", "balance", "gain", "noise_out_v"] + [
    f"q_{side}_{state}" for side in ("top", "inp") for state in ("decision", "difference", "common")]


def comparator_deck(header, netlist, schedule=None):
    """The core (samplers open, clears off), the bias cell and the kit cells around them as in the column,
    both inputs held through 1 kOhm by sources whose currents a charge meter integrates; the offset by
    bisection; .noise of the preamplifier in the decision state."""
    schedule = schedule or Decision()
    first_read = schedule.strobes[0] + STROBE_READ
    charges = "\n".join(
        f"meas tran q_{side}_{state} find v(q_{side}) at={schedule.reads[state]:.6e}\n"
        f"let q_{side}_{state} = (q_{side}_{state} - v(q_{side})[0]) * {METER_F:g}\n"
        f"echo \"{spice.RESULT} q_{side}_{state} $&q_{side}_{state}\""
        for side in ("top", "inp") for state in ("decision", "difference", "common"))
    return f"""* hodsar model: the comparator in the decision state: input capacitances, offset and noise
{includes(header, netlist, "benches/bench_supplies.spice")}
* samplers open, clears off, standard tail, enabled
vphi_r phi_r 0 0
vclr_r clr_r 0 0
vphi_s phi_s 0 0
vclr_s clr_s 0 0
vbias_en bias_en 0 {{vdd}}
xk_stb strobe_k strobe vdd 0 sg13g2_buf_1
xk_ben bias_en_k bias_en vdd 0 sg13g2_buf_1
xbias ibias bias_en_k 0 tail vdd 0 bias
xcore bus inp top phi_r clr_r phi_s clr_s tail 0 strobe_k q qb vdd vddh 0 core
xk_cmp cmp q vdd 0 sg13g2_buf_1
vbus bus_s 0 {RESET_V}
rbus bus_s bus 5k
cbus bus 0 1p
* input sources through 1 kOhm, whose current the meters integrate; the dc values are the decision state,
* for the operating point and .noise; vdelta moves top in the bisection
vtop top_s 0 dc {COMMON_MODE} ac 1 {pwl(schedule.top)}
vdelta top_d top_s dc 0
rsense_top top_d top {SENSE_OHM:g}
gq_top 0 q_top top_d top {1 / SENSE_OHM:g}
cq_top q_top 0 {METER_F:g}
rq_top q_top 0 {METER_OHM:g}
vinp inp_s 0 dc {COMMON_MODE} {pwl(schedule.inp)}
rsense_inp inp_s inp {SENSE_OHM:g}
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

* bisection: q = 1 (keep the bit) when inp - top is above the offset. Each decision is read while the
* strobe is high, then top moves for the next one.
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

# signal levels on the bus when S samples; a first conversion at the last level sets the history
SAMPLING_LEVELS = (0.35, 0.55, 0.75, 0.9, 1.0, 1.05)
HALF = 500e-9
IDLE = 500e-9
PLATE_DELAY = 100e-9
DECISION_READ = 300e-9
CONVERSION = IDLE + 2 * HALF + PLATE_DELAY + DECISION_READ
# the bank and C_R as one cap_cmim each, about their size
EQUIVALENT_SIDE = "38.1u"
# plate steps that bring the inputs near balance: inp gets the pedestal, top the signal less the
# pedestal, both scaled for the comparator's load on each input and the kick it gives top
NOMINAL_PEDESTAL = 0.028
NOMINAL_KICK = 0.0065
NOMINAL_LOAD = 1.07


class Sampling:
    """Source points and read times of the sampling deck: one conversion for each level, each the column's
    own standard sequence: idle (both inputs cleared, bias off), R samples (the bus at the reset level),
    the bus falls to the level, S samples, the bias comes on as S opens, then the plates step and the
    decision state is read."""

    def __init__(self, levels=SAMPLING_LEVELS, reset=RESET_V):
        self.levels = (levels[-1],) + tuple(levels)
        self.bus, self.clear, self.reset_phase, self.signal_phase = [(0, reset)], [(0, "{vdd}")], [(0, 0)], [(0, 0)]
        self.enable, self.top_plate, self.inp_plate = [(0, 0)], [(0, 0.0)], [(0, 0.0)]
        self.reads, self.steps = [], []
        inp_step = NOMINAL_PEDESTAL * NOMINAL_LOAD
        for index, level in enumerate(self.levels):
            start = index * CONVERSION
            release = start + IDLE
            reset_open = release + HALF
            signal_open = reset_open + HALF
            plates = signal_open + PLATE_DELAY
            done = plates + DECISION_READ
            top_step = (reset - level + NOMINAL_PEDESTAL + NOMINAL_KICK) * NOMINAL_LOAD
            fall = reset_open + 0.2 * HALF
            self.clear += [(release, "{vdd}"), (release + EDGE, 0), (done, 0), (done + EDGE, "{vdd}")]
            self.reset_phase += [(release, 0), (release + EDGE, "{vdd}"), (reset_open, "{vdd}"),
                                 (reset_open + EDGE, 0)]
            self.signal_phase += [(reset_open, 0), (reset_open + EDGE, "{vdd}"), (signal_open, "{vdd}"),
                                  (signal_open + EDGE, 0)]
            self.bus += [(fall, reset), (fall + 5e-9, level), (done, level), (done + 5e-9, reset)]
            self.enable += [(signal_open, 0), (signal_open + EDGE, "{vdd}"), (done, "{vdd}"), (done + EDGE, 0)]
            self.top_plate += [(plates, 0.0), (plates + 2e-9, top_step), (done, top_step), (done + 2e-9, 0.0)]
            self.inp_plate += [(plates, 0.0), (plates + 2e-9, inp_step), (done, inp_step), (done + 2e-9, 0.0)]
            if index:
                self.reads.append((reset_open - 1e-9, signal_open - 1e-9, done - 1e-9))
                self.steps.append((top_step, inp_step))
        self.stop = len(self.levels) * CONVERSION


SAMPLING_RESULTS = ["c_top_equivalent", "c_inp_equivalent"] + [
    f"{name}{index}" for index in range(len(SAMPLING_LEVELS)) for name in ("reset", "signal", "top", "inp")]


def sampling_deck(header, netlist, schedule=None):
    """The core, the bias cell and kit buffers as in the column, between the pixel bench's bus and two
    cap_cmim about the size of the bank and C_R whose other plates sources step: one conversion of the
    column's own sequence at each signal level, read in the decision state."""
    schedule = schedule or Sampling()
    measured = reads([item for index, (reset_at, signal_at, decision_at) in enumerate(schedule.reads)
                      for item in ((f"reset{index}", "bus", reset_at), (f"signal{index}", "bus", signal_at),
                                   (f"top{index}", "top", decision_at), (f"inp{index}", "inp", decision_at))])
    return f"""* hodsar model: the column's sampling and decision state at each signal level
{includes(header, netlist, "benches/bench_supplies.spice")}
* bus: the pixel bench's 5 kOhm and 1 pF, at the reset level, then the signal once R has opened
vbus bus_s 0 {pwl(schedule.bus)}
rbus bus_s bus 5k
cbus bus 0 1p
* logic levels with 0.5 ns edges through kit buffers, as the sequencer drives the column
vclr clr 0 dc {{vdd}} {pwl(schedule.clear)}
vphi_r phi_r 0 dc 0 {pwl(schedule.reset_phase)}
vphi_s phi_s 0 dc 0 {pwl(schedule.signal_phase)}
vbias_en bias_en 0 dc 0 {pwl(schedule.enable)}
xk_clr clr_r_k clr vdd 0 sg13g2_buf_1
xk_cls clr_s_k clr vdd 0 sg13g2_buf_1
xk_phr phi_r_k phi_r vdd 0 sg13g2_buf_1
xk_phs phi_s_k phi_s vdd 0 sg13g2_buf_1
xk_ben bias_en_k bias_en vdd 0 sg13g2_buf_1
xbias ibias bias_en_k 0 tail vdd 0 bias
xcore bus inp top phi_r_k clr_r_k phi_s_k clr_s_k tail 0 0 q qb vdd vddh 0 core
xk_cmp cmp q vdd 0 sg13g2_buf_1
* the bank and C_R as one cap_cmim each, their other plates stepped through 100 Ohm
xc_top top plate_top cap_cmim w={EQUIVALENT_SIDE} l={EQUIVALENT_SIDE} m=1
xc_inp inp plate_inp cap_cmim w={EQUIVALENT_SIDE} l={EQUIVALENT_SIDE} m=1
rp_top plate_top plate_top_s 100
rp_inp plate_inp plate_inp_s 100
vp_top plate_top_s 0 dc 0 ac 1 {pwl(schedule.top_plate)}
vp_inp plate_inp_s 0 dc 0 ac 1 {pwl(schedule.inp_plate)}
* reltol 1e-3 with trtol 25: the charges moved by 0.05 fC or less against reltol 1e-4, in 40 % of the time
.option method=gear reltol=1e-3 trtol=25 klu

.control
set numdgt=12
* the equivalent capacitors, with the clears holding both nodes at gnd
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_top_equivalent = -imag(i(vp_top)) / (2 * pi * {AC_HZ:g})
let c_inp_equivalent = -imag(i(vp_inp)) / (2 * pi * {AC_HZ:g})
echo "{spice.RESULT} c_top_equivalent $&c_top_equivalent"
echo "{spice.RESULT} c_inp_equivalent $&c_inp_equivalent"
save v(bus) v(top) v(inp)
tran 0.1n {schedule.stop:.6e} 0 10n
{measured}
rusage time
.endc
.end
"""


def sampled_charges(values, schedule):
    """For each conversion of the sampling deck: (Vr, Vs, inp, top, charge left on top, charge left on
    inp), the charges being each capacitor's voltage less its share of the plate's step."""
    c_top, c_inp = values["c_top_equivalent"], values["c_inp_equivalent"]
    if not c_top > 0 or not c_inp > 0:
        raise SimulationError("an equivalent capacitor is not positive")
    rows = []
    for index, (top_step, inp_step) in enumerate(schedule.steps):
        reset, signal = values[f"reset{index}"], values[f"signal{index}"]
        top, inp = values[f"top{index}"], values[f"inp{index}"]
        if abs(signal - schedule.levels[index + 1]) > 0.01 or abs(reset - RESET_V) > 0.01:
            raise SimulationError(f"the bus did not settle at {schedule.levels[index + 1]} V in the sampling deck")
        rows.append((reset, signal, inp, top, c_top * (top - signal - top_step), c_inp * (inp - reset - inp_step)))
    return np.array(rows)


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

def run_blocks(folder, header, netlist, temperature_c):
    """Runs the four decks in FOLDER and returns the model's Parameters."""
    def run(deck, name, expected):
        return spice.results(spice.run(deck, name, folder), expected, f"{name}.log")

    values = run(capacitor_deck(header, netlist), "capacitors", CAPACITOR_RESULTS)
    bits, c_bank, c_cref, c_ped = capacitors(values)
    wires = wire_loads(os.path.join(spice.project_root(), "spice", "column.spice"))

    values = run(sampler_deck(header, netlist), "sampler", SAMPLER_RESULTS)
    sampler_levels, sampler_charge = sampler_charges(values)
    c_hold = values["c_hold"]

    values = run(comparator_deck(header, netlist), "comparator", COMPARATOR_RESULTS)
    offset = comparator_offset(values)
    noise = preamplifier_noise(values)
    gain = values["gain"]
    top_per_common, inp_per_common, top_per_difference, inp_per_difference = input_capacitances(values)

    schedule = Sampling()
    values = run(sampling_deck(header, netlist, schedule), "sampling", SAMPLING_RESULTS)
    rows = sampled_charges(values, schedule)
    signal, inp, top = rows[:, 1], rows[:, 2], rows[:, 3]
    # each conversion's decision state, moved to the common mode and balance
    common, difference = (inp + top) / 2 - COMMON_MODE, inp - top
    top_charge = rows[:, 4] + top_per_common * common + top_per_difference * difference
    inp_charge = rows[:, 5] + inp_per_common * common + inp_per_difference * difference

    return Parameters(
        vref=VREF, c_bits=bits, c_top=c_bank + wires["top"], c_inp=c_cref + wires["inp"], c_ped=c_ped,
        signal_levels=signal, top_charge=top_charge, inp_charge=inp_charge, common_mode=COMMON_MODE,
        top_per_common=top_per_common, inp_per_common=inp_per_common,
        top_per_difference=top_per_difference, inp_per_difference=inp_per_difference,
        offset=offset, noise=noise, temperature=temperature_c + 273.15,
        sampler_levels=sampler_levels, sampler_charge=sampler_charge,
        notes={"gain": gain, "c_hold": c_hold, "wire_top": wires["top"], "wire_inp": wires["inp"],
               "c_top_equivalent": values["c_top_equivalent"], "c_inp_equivalent": values["c_inp_equivalent"],
               "sampled_difference": difference.tolist()})

