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

Each run includes the sign-off's header and cells, so the core (samplers, preamplifier and latch) and
the bias cell come from the extractions of their layouts and the bank and C_R from their schematics (the
``cells.spice`` of each run folder). The bench's own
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
   * - ``shunt``
     - bank, cref
     - agree only: the conductance to gnd that the staircase deck's ``.option rshunt`` (read from
       ``benches/std_stair.sp``) puts on top and on inp, by the current into each top plate held at 1 V
       by an operating point, every plate at gnd

The charge of each sampling state is moved to the comparator's decision state by its input
capacitances; a state whose common mode lies more than 20 mV from it, or whose inp - top lies more than
3 mV from the offset (the steps those capacitances were measured with), fails the run. The bias cell and
the core are the first devices of both the comparator and the sampling deck, so that both draw the same
comparator for a mismatch seed.

The agreement bench moves the ``sampling`` run's charges by the difference between the ``sampling_cells``
run's charges and its own at the same levels (linear between them, the nearest one's beyond) before it
computes the model's codes. The kit's cap_cmim holds 55 mOhm in series with each capacitor, and on a
floating top plate of 1024 such units ngspice loses about 3 fC from each input over a conversion at tt; the
single equivalent capacitor does not. The transistor staircase loses the same charge, so the model that
agree compares is calibrated to carry it, while the ``model`` bench's DNL and INL are taken without it
(design notes, "The model with the drawn core and bias at every corner"). The calibration runs with
nominal devices only: the cells run would draw the bank's mismatch in another order than the capacitors
deck.

The staircase deck also puts 1 TOhm (``.option rshunt=1e12``) from every node to gnd, and each of the
kit's cap_cmim units has a node of its own behind its series resistor, so the units of the bank and of
C_R hang 0.87 nS on top and 0.82 nS on inp (the ``shunt`` run, the same at every corner). While the inputs float they
lose charge through it, about 8 fC each over a conversion, and top loses it along its own trials: its
level from S's opening to the first plates is Vs, and in each trial inp - offset - u plus that trial's
weights, so a bright conversion, whose top sits low through its first trials, loses less from top than a
dark one. For agree the model follows each conversion's trials without the leak
(``equations.shunt_shift``), takes the charge that each conductance draws at those levels from R's
opening (inp, at Vr and then at its decision state) and from S's opening (top) to the last trial's strobe,
on the sampling run's standard schedule, and moves the effective input by the charge on inp over C_I less
the charge on top over C_T before it computes codes and positions (+0.19 mV at the darkest conversion to
-0.21 mV at the brightest, ss_cold). The ``model`` bench's DNL and INL are taken without it.

Cost
----

From ``signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot`` (ten mismatch samples at each
corner, three at a time on a shared machine), timed by ``python3 .ci/bench_minutes.py`` on its run
folder: 13.5 CPU-minutes for the 30 samples, 27 s a run on average (26, 25 and 31 s at tt, ss_cold and
ff_hot), 36 s at most. A nominal run at tt alone took 33.5 CPU-seconds, of which the sampling deck 21.3 s,
the comparator 4.6 s, the capacitors and the sampler 0.65 s each. The sampling deck is at reltol 2e-4,
which took 10 % longer than 5e-4 on the same deck. The planted bank fault reruns the nominal row
``model_dnl_nominal`` alone, one run at tt.

The agree bench runs the same block runs, the ``sampling_cells`` calibration (29 to 31 s of analysis at
the three corners), the ``shunt`` run (0.6 s) and then ``benches/std_stair.sp`` as it is (252 to 265 s of
analysis): 17.5 CPU-minutes for the three corners (``signoff sim signoff/column.toml agree --corner
tt,ss_cold,ff_hot`` with the preamplifier drawn as its own mirror image, timed the same way; 14.8
bench-minutes for the three corners in the clean-clone ``.ci/run``).

Figures
-------

From the model, ten mismatch samples at each corner
(``signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot``):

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
     - 0.76 to 0.93
     - 0.76 to 0.99
     - 0.81 to 1.00
     - 1.5
   * - LSB, mV
     - 0.5446 to 0.5450
     - 0.5476 to 0.5480
     - 0.5411 to 0.5415
     -
   * - comparator offset, mV
     - -4.0 to +5.4
     - -4.9 to +5.7
     - -4.5 to +5.4
     -
   * - noise estimate, LSB rms
     - 0.16
     - 0.14 to 0.15
     - 0.19 to 0.20
     -

The stretch DNL of 0.5 LSB is missed in 3 of the 30 samples. The bank's unit capacitors draw the same
mismatch for a seed at every corner, so the DNL of a sample hardly moves from corner to corner; the worst
DNL is at code 511 in 21 of the 30 samples. With nominal devices (the same command's nominal runs, and row
``model_dnl_nominal``) the worst DNL is 0.010, 0.011 and 0.009 LSB and the INL 0.83, 0.87 and 0.89 LSB at
tt, ss_cold and ff_hot, all of it from the charge that sampling and the comparator leave on the top
plate, whose slope falls from 157 fF/V between 0.35 and 0.75 V of signal level to 117 fF/V between 1.0
and 1.05 V at tt, so the first transitions, the darkest pixels, bend away from the line. The worst INL is
at transitions 1 to 4 in every run.

Model against transistors (``signoff run signoff/column.toml`` in a clean-clone ``.ci/run``, nominal
devices, the staircase on the column with the extracted core, the model calibrated by its
``sampling_cells`` run and carrying the staircase deck's shunt):

.. list-table::
   :header-rows: 1

   * - corner
     - transistor codes
     - model codes
     - worst difference
     - mean difference
     - residual, LSB
     - calibration at 0.75 V, mV
     - shunt, darkest and brightest, mV
   * - tt
     - 59 969 190 841 321 712 451 582
     - 59 969 190 841 321 712 452 582
     - 1
     - +0.125
     - 0.07
     - -0.17
     - +0.19, -0.23
   * - ss_cold
     - 58 961 187 833 317 705 447 576
     - 58 961 187 834 317 705 447 577
     - 1
     - +0.25
     - 0.15
     - -0.10
     - +0.18, -0.20
   * - ff_hot
     - 61 977 192 849 324 718 456 588
     - 61 977 193 849 325 719 456 588
     - 1
     - +0.375
     - 0.24
     - -0.25
     - +0.20, -0.27

The residual is how far the model's real-valued position lies outside the transistor code, at most 0.5
LSB in row ``agree_residual``; the calibration is how far the ``sampling_cells`` run moved the model's
effective input, and the shunt how far the staircase deck's rshunt moved it at the darkest (0 mV) and the
brightest (495 mV) conversion. The charges that the calibration moved were -3.0 to -3.1 fC on top and
-3.2 to -3.5 fC on inp at tt, -0.7 to -0.9 and -0.7 to -1.1 fC at ss_cold, -3.9 to -4.2 and -4.3 to
-4.6 fC at ff_hot. The model's LSB in these runs is 0.5446, 0.5477 and 0.5412 mV. With the preamplifier
drawn as its own mirror image, which is not in the design (design notes), the same bench gave 0.04,
0.18 and 0.27 LSB, and 0.20, 0.54 and 0.31 LSB without the shunt.

The failures met while writing the model are in the design notes, sections "Error and noise model",
"Model repairs after the review", "The model with the drawn core and bias at every corner" and "The
model against the staircase after the preamplifier's mirrored layout".
