Error and noise model
=====================

The model (``model/``) is the column's conversion written as charge on the two comparator inputs, with
every parameter taken from short block runs at the corner and mismatch seed that the sign-off gives.
It reproduces the transistor column's codes to one code at each corner, and it gives DNL and INL over
all 1024 codes, which no transistor run in CI can afford.

Equations
---------

R samples the reset level Vr onto C_R (``inp``) and S the signal level Vs onto the bank's top plate
(``top``). Once each sampler has opened, its input floats and keeps its charge, so in the decision state

.. math::

   C_T\,(v_{top} - V_s) = v_{ref} \sum_k c_k C_k + Q_T(V_s), \qquad
   C_I\,(v_{inp} - V_r) = v_{ref}\, C_{ped} + Q_I(V_s)

where c is the trial code, C_T the top plate's linear capacitance (the bank and the column's wire load),
C_I that of C_R, and Q_T and Q_I the charge that the samplers and the comparator leave on each input
between sampling and the decision: the sampler's charge as it opens, the bias turn-on kick and the
preamplifier's input charge, which depends on the state of the pair. Both depend on the signal level,
and both change with the decision state's common mode and with inp - top through the comparator's input
capacitances. A bit is kept when inp - top is above the comparator's offset, so with the weights
w_k = vref C_k / C_T a trial is kept when

.. math::

   \sum_k c_k w_k < u(V_r, V_s) = v_{inp} - V_{os} - V_s - Q_T(V_s) / C_T

and the greedy search from the MSB gives the code. The code transitions in u follow from the weights
alone (``equations.transitions``); with Vr held at the specification's 0.95 V, each is mapped back to an
input Vr - Vs, and DNL and INL are taken against the best-fit line through all 1023 transitions, whose
slope is the LSB. The noise is not in the transitions: it is printed as an estimate
(``noise_estimate_lsb``), the comparator's .noise referred to its input plus kT/C of both samples.
``bench.linearity_from_log`` gives the DNL and INL arrays from the parameters that every run prints on
its ``model_parameters`` line.

For a conversion the model also gives a real-valued position (``equations.positions``): its code plus
how far u lies across that code's width between its two transitions. The agreement bench compares it
with the transistor code c: the residual of a conversion is how far the position lies outside [c, c + 1),
zero when the two codes agree.

Parameters and their block runs
-------------------------------

Each run includes the sign-off's header and cells, so the samplers, preamplifier and latch come from the
extraction of their layout and the bank, C_R and the bias cell from their schematics. The bench's own
values come from the files that set them: vref from the source ``vs_vref`` in
``benches/bench_supplies.spice``, the reset level from ``reset_v`` in the standard staircase's stimulus,
and the wire loads of top and inp from the column's analog subcircuit in ``spice/column.spice``.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - deck
     - cells
     - gives
   * - ``capacitors``
     - bank, cref
     - C_k, C_bank, C_R and C_ped by ac at 100 kHz, one plate at a time moved by vref while the top
       plate is held; the mismatch of every unit capacitor is in them
   * - ``sampler``
     - sampler
     - the charge that the sampler leaves as it opens, at five bus levels, onto a cap_cmim of the bank's
       size (printed as the samplers' share of Q_T and Q_I)
   * - ``sampling``
     - core, bias
     - Q_T and Q_I at six signal levels: the column's own standard sequence (idle, R, S, bias on as S
       opens, pedestal and b9 a half-cycle later) between the pixel bench's bus and two cap_cmim of the
       bank's and C_R's size, whose plates the deck steps by vref C_k / C_T and vref C_ped / C_I. The
       deck tries the ten bits itself, one a microsecond, each strobed in its second half, keeping a bit
       when cmp is high, and reads both inputs 1 ns before the last trial's strobe. A level outside the
       middle of the bank's range gets a shift of its top plate that brings it to half scale, so every
       state read lies near balance.
   * - ``comparator``
     - core, bias
     - the comparator's input capacitances (charge meters on both inputs, each held through a noiseless
       1 kOhm), its offset, and its noise by .noise, all at the sampling run's mean common mode. The
       offset is bisected in eleven steps across 20 mV each side of that sample's own preamplifier
       balance, one 60 ns strobe every 120 ns, after two warm-up strobes whose decisions are not read
   * - ``sampling_cells``
     - core, bias, bank, cref
     - agree only: the ``sampling`` sequence again at 0.55, 0.75 and 0.9 V (the levels that need no
       shift of the top plate), with the column's own bank and C_R, each bit and the pedestal through a
       kit buffer, and the column's wire loads; the default solver, not KLU

The charge of each sampling state is moved to the comparator's decision state by its input
capacitances; a state whose common mode lies more than 20 mV from it, or whose inp - top lies more than
3 mV from the offset (the steps those capacitances were measured with), fails the run. The bias cell and
the core are the first devices of both the comparator and the sampling deck, so that both draw the same
comparator for a mismatch seed.

The agreement bench moves the ``sampling`` run's charges by the difference between the ``sampling_cells``
run's charges and its own at the same levels (linear between them, the nearest one's beyond) before it
computes the model's codes. The kit's cap_cmim holds 55 mOhm in series with each capacitor, and on a
floating top plate of 1024 such units ngspice loses about 3 fC from each input over a conversion; the
single equivalent capacitor does not. The transistor staircase loses the same charge, so the model that
agree compares is calibrated to carry it, while the ``model`` bench's DNL and INL are taken without it
(design notes, "The model with the drawn core and bias at every corner"). The calibration runs with
nominal devices only: the cells run would draw the bank's mismatch in another order than the capacitors
deck.

Cost
----

A model run takes 9 to 12 CPU-seconds on average at the three corners (16 s at most in thirty runs):
about 0.9 s for the capacitors, 0.6 s for the sampler, 2.5 s for the comparator, 4 to 6 s for the sampling
deck and 1 s of Python. The row runs it ten times at each of the
three corners, and the planted fault as often again, so the model adds about 11 CPU-minutes to CI.
The agree bench runs the same block runs and then ``benches/std_stair.sp`` as it is: 4.8 to 5.7 CPU-minutes
at each corner in two runs each, of which the staircase's analysis is 276 to 333 s.

Figures
-------

From the model, ten mismatch samples at each corner
(``signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot --samples 10``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - worst \|DNL\|, LSB
     - 0.17 to 0.55
     - 0.17 to 0.55
     - 0.17 to 0.55
     - 0.9 (stretch 0.5)
   * - worst \|INL\|, LSB
     - 0.71 to 1.05
     - 0.72 to 1.08
     - 0.76 to 1.07
     - 1.5
   * - LSB, mV
     - 0.544
     - 0.547
     - 0.541
     -
   * - noise estimate, LSB rms
     - 0.17
     - 0.14
     - 0.20
     -

The bank's unit capacitors draw the same mismatch for a seed at every corner, so the DNL of a sample
hardly moves from corner to corner; the worst DNL is at code 511 in 21 of the 30 samples. Without
mismatch the INL is 0.84 LSB at tt, all of it from the charge that sampling and the comparator leave on
the top plate, whose slope falls from 159 fF/V below 0.8 V of signal level to 121 fF/V between 1.0 and 1.05 V, so
the first transitions, the darkest pixels, bend away from the line. The worst INL is at transitions 1 to
4 in every sample.

Model against transistors (``signoff sim signoff/column.toml agree --corner C``, nominal devices, the
staircase on the column with the extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - transistor codes
     - model codes
     - worst difference
   * - tt
     - 59 970 190 842 321 712 452 582
     - 59 971 190 842 321 713 452 583
     - 1
   * - ss_cold
     - 58 961 187 834 317 706 447 577
     - 58 962 188 834 318 706 448 577
     - 1
   * - ff_hot
     - 60 978 192 849 325 719 456 588
     - 61 979 193 850 325 720 457 589
     - 1

The model's LSB (0.5442, 0.5472 and 0.5406 mV) is within 0.06 % of the staircase's best-fit LSB on
transistors (0.5445, 0.5475 and 0.5408 mV), with no fit of the model to the staircase.

The failures met while writing the model are in the design notes, section "Error and noise model".
