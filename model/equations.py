"""The column's conversion as equations: the charge on the two comparator inputs, and the SAR's decisions.

R samples the reset level Vr onto C_R (inp), S the signal level Vs onto the bank's top plate. From then
on each input floats and keeps its charge. With the bits of the trial code c at vref and the pedestal
group of C_R at vref, in the decision state

    C_T (top - Vs) = vref sum(c_k C_k) + Q_T(Vs)
    C_I (inp - Vr) = vref C_ped + Q_I(Vs)

where Q_T and Q_I are the charge that the samplers and the comparator leave on each input: the sampler's
charge as it opens (q_S) and the comparator's input charge between sampling and the decision state, the
bias turn-on kick included. Both depend on the signal level, and both change with the decision state's
common mode and difference, which the comparator's own input capacitances give. A bit is kept when
inp - top is above the comparator's offset, so with the weights w_k = vref C_k / C_T a trial code is kept
when

    sum(c_k w_k) < u(Vr, Vs) = inp - offset - Vs - Q_T(Vs) / C_T

and the SAR's greedy decisions give the code.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

BITS = 10
CODES = 2 ** BITS
BOLTZMANN = 1.380649e-23


@dataclass
class Parameters:
    """Everything the equations need, in SI units (F, V, C, K)."""

    vref: float
    c_bits: np.ndarray           # C_k, bit 0 first
    c_top: float                 # C_T: the bank's whole capacitance and the column's wire load on top
    c_inp: float                 # C_I: C_R's whole capacitance and the column's wire load on inp
    c_ped: float                 # C_R's pedestal group
    signal_levels: np.ndarray    # Vs of the sampling runs
    top_charge: np.ndarray       # Q_T(Vs) and Q_I(Vs), in the decision state at common_mode, balanced
    inp_charge: np.ndarray
    common_mode: float
    top_per_common: float        # the comparator's input capacitances in the decision state: the charge
    inp_per_common: float        # that it draws from each input as the common mode rises,
    top_per_difference: float    # and as inp - top rises
    inp_per_difference: float
    offset: float                # the comparator's: inp - top at which its decision flips
    noise: float = 0.0           # the comparator's input-referred rms noise
    temperature: float = 300.15
    sampler_levels: np.ndarray = None   # q_S, the samplers' share of Q_T and Q_I
    sampler_charge: np.ndarray = None
    shunt_top: float = 0.0       # agree only: the staircase deck's conductance to gnd on each input (S),
    shunt_inp: float = 0.0       # its rshunt on every node that hangs on it
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.c_bits = np.asarray(self.c_bits, dtype=float)
        if self.c_bits.shape != (BITS,) or np.any(self.c_bits <= 0):
            raise ValueError("ten positive bit capacitances are needed")
        if not self.c_top > self.c_bits.sum() or not self.c_inp > self.c_ped > 0:
            raise ValueError("a top plate's capacitance must exceed its parts")
        self.signal_levels = np.asarray(self.signal_levels, dtype=float)
        self._top = ChargeTable(self.signal_levels, self.top_charge, "top charge")
        self._inp = ChargeTable(self.signal_levels, self.inp_charge, "inp charge")
        self.top_charge = self._top.y
        self.inp_charge = self._inp.y
        if self.sampler_levels is not None:
            self._sampler = ChargeTable(self.sampler_levels, self.sampler_charge, "sampler charge")
            self.sampler_levels, self.sampler_charge = self._sampler.x, self._sampler.y

    @property
    def weights(self):
        """w_k = vref C_k / C_T (V): the top plate's step for each bit."""
        return self.vref * self.c_bits / self.c_top

    def top_sampled(self, signal):
        return self._top.at(signal)

    def inp_sampled(self, signal):
        return self._inp.at(signal)

    def sampler(self, level):
        if self.sampler_levels is None:
            raise ValueError("no sampler charge in these parameters")
        return self._sampler.at(level)

    def decision_inputs(self, reset, signal):
        """(inp, top) in the decision state of a transition, where inp - top is the offset."""
        reset = np.asarray(reset, dtype=float)
        signal = np.asarray(signal, dtype=float)
        # C_I (inp - Vr) = vref C_ped + Q_I(Vs) - a_I (cm - cm0) - b_I offset, with cm = inp - offset / 2
        inp = (self.c_inp * reset + self.vref * self.c_ped + self.inp_sampled(signal)
               + self.inp_per_common * (self.common_mode + self.offset / 2)
               - self.inp_per_difference * self.offset) / (self.c_inp + self.inp_per_common)
        return inp, inp - self.offset

    def effective_input(self, reset, signal):
        """u(Vr, Vs): a trial code is kept when the sum of its weights is below u."""
        signal = np.asarray(signal, dtype=float)
        inp, top = self.decision_inputs(reset, signal)
        common = (inp + top) / 2
        top_charge = (self.top_sampled(signal) - self.top_per_common * (common - self.common_mode)
                      - self.top_per_difference * self.offset)
        return top - signal - top_charge / self.c_top

    def ktc_noise(self):
        """kT/C of both samples (V rms)."""
        return float(np.sqrt(BOLTZMANN * self.temperature * (1 / self.c_inp + 1 / self.c_top)))

    def total_noise(self):
        return float(np.hypot(self.noise, self.ktc_noise()))


class ChargeTable:
    """A charge against a level, by cubic spline, asked only inside its levels."""

    def __init__(self, levels, values, what):
        self.x = np.asarray(levels, dtype=float)
        self.y = np.asarray(values, dtype=float)
        self.what = what
        if self.x.size < 3 or self.x.shape != self.y.shape or np.any(np.diff(self.x) <= 0):
            raise ValueError(f"{what}: three or more rising levels are needed, one value each")
        if not np.all(np.isfinite(self.y)):
            raise ValueError(f"{what}: a value is not finite")
        self.spline = CubicSpline(self.x, self.y)

    def at(self, level):
        level = np.asarray(level, dtype=float)
        if np.any(level < self.x[0]) or np.any(level > self.x[-1]):
            raise ValueError(f"{self.what} asked at {np.min(level):.4f} to {np.max(level):.4f} V, outside its "
                             f"levels, {self.x[0]:.4f} to {self.x[-1]:.4f} V")
        return self.spline(level)


# --- the SAR ----------------------------------------------------------------------------------

def sar_code(target, weights):
    """Greedy SAR: from the MSB down, keep a bit when the kept weights with it stay below the target."""
    target = np.asarray(target, dtype=float)
    kept = np.zeros_like(target)
    code = np.zeros(target.shape, dtype=int)
    for bit in range(len(weights) - 1, -1, -1):
        keep = kept + weights[bit] < target
        kept = np.where(keep, kept + weights[bit], kept)
        code |= keep.astype(int) << bit
    return code


def transitions(weights):
    """T(c), c = 1..2^N - 1: the least target that gives code c or more.

    Along code c's path the trial of bit k compares the target with t_k, c's kept weights above k plus
    w_k. Taken from the LSB up: where c has bit k, the target must also pass t_k; where it has not,
    passing t_k alone already gives a larger code."""
    weights = np.asarray(weights, dtype=float)
    bits = len(weights)
    codes = np.arange(2 ** bits)
    trials = np.empty((bits, codes.size))
    above = np.zeros(codes.size)
    for bit in range(bits - 1, -1, -1):
        trials[bit] = above + weights[bit]
        above = above + np.where(codes >> bit & 1, weights[bit], 0.0)
    threshold = np.full(codes.size, -np.inf)
    for bit in range(bits):
        has = (codes >> bit & 1).astype(bool)
        threshold = np.where(has, np.maximum(trials[bit], threshold), np.minimum(trials[bit], threshold))
    return threshold[1:]


# --- the column -------------------------------------------------------------------------------

def codes(parameters, reset, signal, shift=0.0):
    """The codes of conversions whose samples were Vr = RESET and Vs = SIGNAL (V), the effective input
    moved by SHIFT (V)."""
    return sar_code(parameters.effective_input(reset, signal) + shift, parameters.weights)


def positions(parameters, reset, signal, shift=0.0):
    """The real-valued code of conversions whose samples were Vr = RESET and Vs = SIGNAL: the code, plus
    how far the effective input (moved by SHIFT) lies across that code's width between its two
    transitions (the end codes take the mean width). Its integer part is the code."""
    target = np.atleast_1d(np.asarray(parameters.effective_input(reset, signal) + shift, dtype=float))
    threshold = transitions(parameters.weights)
    width = (threshold[-1] - threshold[0]) / (threshold.size - 1)
    edges = np.concatenate(([threshold[0] - width], threshold, [threshold[-1] + width]))
    code = np.searchsorted(threshold, target, side="right")
    lower, upper = edges[code], edges[code + 1]
    return code + (target - lower) / (upper - lower)


def shunt_shift(parameters, reset, signal, times):
    """How far a conductance to gnd on each floating input (shunt_top, shunt_inp) moves the effective
    input by the last trial's strobe (V), along the conversion's own trials. TIMES (s) are those of the
    standard sequence: R opens, S opens, the first trial's plates, its strobe, and each trial's length.
    inp floats from R's opening at Vr, then at its decision state; top floats from S's opening at Vs,
    then at each trial at inp - offset - u + the trial's weights, which the greedy search without the
    leak gives."""
    reset = np.atleast_1d(np.asarray(reset, dtype=float))
    signal = np.atleast_1d(np.asarray(signal, dtype=float))
    reset_open, signal_open, first_plates, first_strobe, period = times
    if not reset_open < signal_open < first_plates < first_strobe or not period > 0:
        raise ValueError("the sequence's times are not in order")
    if parameters.shunt_top == 0 and parameters.shunt_inp == 0:
        return np.zeros(reset.shape)
    target = np.atleast_1d(parameters.effective_input(reset, signal))
    inp, _ = parameters.decision_inputs(reset, signal)
    inp = np.atleast_1d(inp)
    weights = parameters.weights
    kept = np.zeros(target.shape)
    top_area = signal * (first_plates - signal_open)
    for bit in range(BITS - 1, -1, -1):
        trial = kept + weights[bit]
        top = inp - parameters.offset - target + trial
        # the last trial until its strobe, the others for a whole period
        top_area = top_area + top * (first_strobe - first_plates if bit == 0 else period)
        kept = np.where(trial < target, trial, kept)
    last_strobe = first_strobe + (BITS - 1) * period
    inp_area = reset * (first_plates - reset_open) + inp * (last_strobe - first_plates)
    charge_inp = -parameters.shunt_inp * inp_area
    charge_top = -parameters.shunt_top * top_area
    return charge_inp / parameters.c_inp - charge_top / parameters.c_top


def input_transitions(parameters, reset, points=20001):
    """Vr - Vs at each code transition 1..1023, the reset level held at RESET."""
    signal = np.linspace(parameters.signal_levels[0], parameters.signal_levels[-1], points)
    target = parameters.effective_input(np.full(signal.shape, reset), signal)
    if np.any(np.diff(target) >= 0):
        raise ValueError("the effective input does not fall as the signal level rises")
    threshold = transitions(parameters.weights)
    if threshold.min() <= target[-1] or threshold.max() >= target[0]:
        raise ValueError("a code transition lies outside the signal levels of the sampling runs")
    return reset - np.interp(threshold, target[::-1], signal[::-1])


def linearity(parameters, reset):
    """(DNL, INL) over all codes, in LSB of the best-fit line, the reset level held at RESET."""
    return linearity_of_transitions(input_transitions(parameters, reset))


def linearity_of_transitions(levels):
    """DNL of codes 1..2^N - 2 and INL of transitions 1..2^N - 1, in LSB of the best-fit line through the
    transitions' input levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("transition levels must be finite, three or more")
    index = np.arange(1, levels.size + 1)
    slope, intercept = np.polyfit(index, levels, 1)
    if not slope > 0:
        raise ValueError("the transitions do not rise with the code")
    dnl = np.diff(levels) / slope - 1
    inl = (levels - (intercept + slope * index)) / slope
    return dnl, inl


def lsb(parameters, reset):
    """The LSB (V): the slope of the best-fit line through the transitions."""
    levels = input_transitions(parameters, reset)
    return float(np.polyfit(np.arange(1, levels.size + 1), levels, 1)[0])
