Design review
=============

The plan of the column was reviewed before design work started, by reading the specification and the
plan and working concrete cases through them, and a second reading added five more cases. Nothing was
simulated in the review. Each finding below is a case that failed on paper, with the fix now in the design
and the test or run that would fail if the fault came back. The state column says what the last run showed
(``signoff run signoff/column.toml``: the samplers, preamplifier and latch from the sign-off's extraction of
their layout, the bank, C_R and bias from their schematics); a state of *pending* means the covering row is
on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR1 (2nd-2)
     - One fixed rppd load per side cannot give a gain of 8 at both tails: 4 uA a side needs about
       67 kOhm, which would drop 2 V at 30 uA. Sized for the fast tail, the standard gain falls to
       about 2.5 and the latch offset refers to 6 to 9 mV at the input.
     - high
     - The preamplifier has a ``hi`` pin that switches a second rppd leg in on each side, so I·R stays
       about 0.3 V at both tails.
     - ``preamp`` bench, rows ``preamp_gain_std`` and ``preamp_gain_fast`` at every corner; ``offset``
       bench at both settings, the worse reported.
     - met: standard gain 11.4 to 18.1, fast 12.2 to 16.9 at the three corners (worse of 0.978 V and 1.0 V in); offset sigma 2.04 mV (standard) and 2.20 mV (fast), 30 samples at tt
   * - DR2
     - The first fast strobe came 450 ns after bias enable, and both conversion times sat on their limits.
     - high
     - Half-cycle schedule: standard 23 half-cycles (11.5 us), fast 25 half-cycles (1.27 us) with bias
       enable 150 ns before the first strobe (250 ns until the bias moved after both samples, see the
       design notes).
     - ``fast_stair.wake_ns``, ``std_stair.conv_us``, ``fast_stair.conv_us`` at every corner.
     - met at tt, ss_cold, ff_hot: wake 150 ns, 11.54 us, 1.27 us
   * - DR3
     - One-stage vref drivers put idle plates at vref, and cmp came through an inverter: every code 0.
     - high
     - Two-stage plate drivers (plate at vref when the bit is 1), cmp = q through a buffer, outp rises
       with inp.
     - ``polarity`` bench, rows ``polarity_b9`` and ``polarity_cmp`` at every corner.
     - met at tt, ss_cold, ff_hot
   * - DR4
     - One cap_cmim instance per bit breaks the binary ratios through the perimeter term: codes 510
       and 511 missing.
     - high
     - Bit k is 2^k unit instances, each on its own line with no m, plus a dummy unit.
     - The bank's netlist (1024 unit lines); ``model_dnl`` over 10 samples at each corner (``model``
       bench, bit weights from an ac run of the bank with mismatch); planted fault ``bank_bit8_unit``
       (bit 8 one unit short) caught by ``model_dnl_nominal`` (the model's DNL of the nominal bank at
       tt, one run).
     - met: model DNL 0.17 to 0.55 LSB at the three corners (stretch 0.5 missed in 3 of 30 samples),
       INL 0.71 to 1.08 LSB; the fault is caught
   * - DR5
     - The bench pixel and mirrors on the column's supplies would add about 400 pJ and 10 uA to the
       column's figures.
     - high
     - The pixel, its current sink and the ibias source have their own bench supplies; only vdd, vddh,
       vref and ibias are metered, and a missing current trace fails the measurement.
     - ``tests/test_stair.py`` (known power, missing trace); rows ``energy_std``, ``energy_fast``, ``idle``.
     - tests pass; energy 129.8 / 74.3 pJ at tt, idle 81.4 nA met
   * - DR6 (2nd-1)
     - A column with a negative offset reads code 0 for dark pixels: a dead zone of up to 15 LSB.
     - high
     - C_R has a pedestal group that goes to vref after phi_r (32 units in the plan, 48 now), so a dark
       pixel reads about code 50 in standard mode and 14 in fast mode.
     - Project rows ``dark_range`` and ``bright_range`` on the standard staircase at every corner (the
       zero and 0.5 V codes with 3 sigma of the specification's 4 mV offset).
     - met at all three corners: standard 36 to 38 LSB (dark) and 23 to 40 LSB (bright), fast 8.5 to 9.5 and 6.5 to 10.5 LSB (rows ``fast_dark_range``, ``fast_bright_range``)
   * - DR7 (2nd-3)
     - A bright pixel after a dark one in fast mode: the bus falls on 10 uA alone, and the sample keeps
       about 6 LSB of the previous pixel. A rising staircase hides it.
     - high
     - Each sampler clears its capacitor to gnd before its phase, so the follower only charges upward.
       The bench pixel's column current is 40 uA, as the second reading suggested, and both fast
       sampling windows are 150 ns long, so their settling errors cancel at zero signal.
     - Both staircases visit their levels as 0, 7, 1, 6, 2, 5, 3, 4 of 7 steps.
     - in both staircases, both met at all three corners (0.47 to 0.79 and 0.38 to 0.63 LSB)
   * - DR8
     - The preamplifier's noise in its natural bandwidth gives 0.49 LSB with kT/C, against 0.4.
     - medium
     - A cap_cmim of about 30 fF at each preamplifier output.
     - ``noise`` row at every corner (an estimate from .noise plus kT/C).
     - met: 0.140 to 0.192 LSB
   * - DR9 (2nd-4)
     - A sampler opening late while b9 moves, or phi_r still open while the bank dumps, shifts the
       sample by up to 20 mV with supply and temperature.
     - high
     - Break-before-make everywhere: a clear opens on the edge where its switch's slower level shifter
       starts to close, phi_r opens on the edge where phi_s starts, and phi_s ends a half-cycle (standard)
       or two (fast) before b9.
     - ``offset`` bench with the real phase sequence; project row ``break_before_make`` (``bbm``
       bench) at every corner, from the switches' gate voltages.
     - met: 2.04 ns least gap (ff_hot), 3.09 ns over 30 mismatch samples at tt
   * - DR10 (2nd-5)
     - Nothing shows the comparator awake at the first fast strobe: no staircase level sits near half
       scale.
     - medium
     - ``fast_stair`` adds, after 20 us of idle each, conversions one 8-bit LSB either side of the MSB
       transition that two probe conversions find in the same run (RV7).
     - Rows ``fast_half_pair``, ``fast_half_pair_near``, ``fast_half_pair_apart`` at every corner.
     - met at all three corners: the pair at -0.83 to -1.23 and +0.87 to +1.32 LSB about the transition
   * - DR11
     - The idle budget left out the kit cells, which can leak 50 to 100 nA at ff_hot.
     - medium
     - The fewest and smallest kit cells.
     - ``idle`` row at ff_hot, from a transient.
     - met: 81.4 nA at ff_hot, above the 50 nA budget
   * - DR12
     - CI time at risk from long offset ramps and many whole-column runs.
     - low
     - Offset by bisection (four runs a setting in a fixed window); one standard staircase a corner.
     - CI prints its own time.
     - CI took 116.8 CPU-minutes and 1067 s of wall time on a clean clone with the model, agree, logic and flow benches (RV8)

Review of the first landing
---------------------------

The first landing (schematic, three corners) was reviewed by reading its netlists, sequencer, benches,
measurements and configuration, and by running the whole sign-off, one standard conversion with the
comparator's nodes saved, and both staircases on other pixel levels at tt and at four crossings of the
specification's ranges. Each finding below failed in one of those runs or on paper.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - RV1
     - The pixel gate was fixed for 0.95 V on the bus at tt, so the reset level was 0.906 V at ss_cold and
       0.995 V at ff_hot: the slow corner ran 45 mV easier than the specification's pixel.
     - high
     - Each column deck sets the gate for 0.95 V on the bus in its lead-in, by three Newton steps.
     - Rows ``reset_level_std`` and ``reset_level_fast`` (bus at every start, 0.95 V within 5 mV) at every
       corner.
     - met at all three corners: within 0.004 mV (standard) and 0.20 mV (fast) of 0.95 V
   * - RV2
     - The fast offset was set by the bias turn-on kick: +30 mV mean and 4.6 mV sigma from a tail current
       that spread about 11 % (one 0.2u/1u reference unit).
     - high
     - A reference of four units at 4 uA (ratios 2 and 15), which halves the spread and speeds the wake,
       and a tail clamp while the bias is off, which lowers the kick and makes it the same in every
       conversion.
     - ``bias`` bench with 30 samples (row ``bias_spread_fast``); ``offset`` at both settings as two rows
       (``offset_std_sigma``, ``offset_fast_sigma``) and the specification's row on the worse, with the
       pedestal at its real edge.
     - met: fast tail spread 0.037 (sigma/mean, 30 samples); offset sigma 2.04 mV standard and 2.20 mV fast over 30 samples at tt, the stretch of 2 mV missed; the bias now comes on after both samples (design notes, "Sampling with the comparator on")
   * - RV3
     - The R to S break-before-make rested on a 0.34 ns race of the level shifters on one clock edge; an
       overlap shorts the held C_R to the cleared bank through the bus.
     - high
     - An interlock of kit cells: each switch's control is gated by a slow-release nor4_1 of the one
       before it.
     - Row ``break_before_make`` (1 ns or more, every corner) and ``break_before_make_mismatch`` (``bbm``
       bench, 30 samples at tt).
     - met: least gap 2.04 ns (ff_hot), 3.16 ns (tt), 5.76 ns (ss_cold), 5.56 ns at ss_cold with vddh 3.6 V; 3.09 ns least over 30 samples
   * - RV4
     - The fast preamplifier gain was 7.35 at ff_hot, and at the hot, low-supply crossings the pair left
       saturation and the gain fell below 1.
     - high
     - PMOS current-source loads whose gates sit at the outputs' midpoint through the rppd loads, so the
       output common mode follows the pair's Vgs and the resistors set the gain.
     - Rows ``preamp_gain_std`` and ``preamp_gain_fast`` at every corner, at the common mode and at 1.0 V in;
       ``make crossings``.
     - met: standard 11.4 to 18.1, fast 12.2 to 16.9; at ff_hot with 1.08 V and 3.0 V, 10.05 and 9.33
   * - RV5
     - Linearity failed at crossings of the ranges: the standard staircase at ss, -20 C, low supplies with
       bcs passives (1.53 LSB) and the fast one at ff, 85 C, low supplies (1.32 LSB).
     - high
     - Found by block runs: a first fast conversion after a long idle read low (the floating tail, now
       clamped), and the preamplifier left saturation hot at low supply (RV4).
     - ``make crossings`` (each block's shortest bench and both staircases at four crossings, figures in
       ``doc/crossings.rst``); the short benches' supply crossings as rows with ``at`` in CI
       (``preamp_gain_std_low_supply``, ``preamp_gain_fast_low_supply``, ``break_before_make_vddh_high``).
     - run once: every row met at the four crossings, standard staircase 0.67 to 0.93 LSB, fast 0.52 to 0.86 LSB (``doc/crossings.rst``, with the earlier misses)
   * - RV6
     - Standard mode raised the pedestal on the edge where phi_s opens, so its order against S's opening
       depended on the corner.
     - medium
     - The pedestal rises with b9 at 3h in standard mode; fast mode keeps 4h. The offset bench drives the
       pedestal at its real edge.
     - Row ``edge_order`` (``bbm`` bench) at every corner.
     - met: no edge out of order at the three corners and the four crossings
   * - RV7
     - The fast half-scale pair sat about the nominal half scale, 0.4 and 1.5 LSB from the real transition.
     - medium
     - Two probe conversions find the MSB transition in the same run; the pair is set from it.
     - Rows ``fast_half_pair``, ``fast_half_pair_near`` and ``fast_half_pair_apart``.
     - met at all three corners, least gap 0.83 LSB (ss_cold); the first decision after 20 us of idle still moves (design notes)
   * - RV8
     - CI's cost: 124 CPU-minutes, near the 120 minutes that a 2-core machine allows, before the drawn core
       and the model.
     - medium
     - The offset bench bisects in four steps in a fixed 25 mV window (eight runs a sample); the model
       runs in about 10 CPU-seconds a sample; ``.ci/run`` prints minutes for each bench and CPU-minutes
       in all; the crossings run in ``make crossings``.
     - ``.ci/run``'s printed figures.
     - ``.ci/run`` on a clean clone with the model in: 116.8 CPU-minutes in all and 1067 s of wall time on 8 cores (the column's benches 110.4: offset 28.7, fast_stair 25.4, agree 15.7, std_stair 15.4, bbm 8.2, model 4.6, the rest 12.4; 122.7 CPU-minutes in a run before it), against 190; the machine's speed has moved by some 40 % between runs (design notes), which would still leave it under 190
   * - RV9
     - A circuit fault planted in a cell that will be drawn tests LVS, not the circuit.
     - medium
     - Both circuit faults are in cells that stay schematic: the fast tail's switches on en in the bias
       cell, and bit 8 of the bank one unit short, which moves a figure of the model.
     - ``[[fault]] bias_fast_on_en``, caught by ``bias_tail_std``; ``[[fault]] bank_bit8_unit``, caught
       by ``model_dnl_nominal``.
     - met: both faults' copies fail their rows (faults check passed)
   * - RV10
     - The preamplifier's gain rows ran at 0.95 V, the column at about 0.99 V.
     - medium
     - The preamp and noise benches run at the column's common mode (0.978 V, 0.987 V before the pedestal went to 48 units) and at 1.0 V, each row on
       the worse.
     - Rows ``preamp_gain_std``, ``preamp_gain_fast`` and ``noise`` at every corner.
     - met: gains at the column's common mode (0.978 V with the 48-unit pedestal) and at 1.0 V, the worse at every corner; noise 0.14 to 0.19 LSB

Review of the signed-off column
-------------------------------

The signed-off column (drawn core, model, sequencer, flow) was reviewed by reading its netlists, layout
script, model and tests, sequencer, benches, flow script, SDC, CI script and configurations, and by
running ``.ci/run`` on a clean clone, two standard conversions with the comparator's nodes saved, both
staircases on pixel levels that no bench uses at tt and four crossings (with four mismatch samples at
two of them), the sequencer's bench with four slips planted in a copy, ``make flow``, and the model's
tests against fourteen mutants of the model. RV26 to RV28 came from one more reading of the plan of
the next steps against this table; RV29 and RV30 belong to the bank of columns and are not listed
here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - RV11
     - The drawn core was three unconnected cells: inp, top, outp, outn, tail and q between the samplers,
       preamplifier and latch were estimated loads, and no coupling to the comparator's floating inputs
       was extracted.
     - high
     - ``core`` is drawn as one cell (``layout/core.tcl``): samplers R and S (one cell, mirrored), the
       preamplifier and the latch, wired by the script; inp and top on mirror-image paths shielded by
       gnd, outp and outn a mirrored pair to the latch. ``spice/core.spice`` lost its estimated loads and
       is the core's LVS reference; every column deck simulates the core's merged extraction.
     - DRC and LVS of ``core`` (``signoff run signoff/core.toml``); row ``core_decision`` on the core
       alone; every column row (the run folders' ``cells.spice`` name the core's extraction).
     - met: ``core`` DRC 0 and LVS match, 21769 um\ :sup:`2`; ``core_decision`` 0 wrong at tt (trip point found by bisection, decisions at +0.27, -0.27 and +0.27 mV about it); every column row met on the core's extraction
   * - RV12
     - Standard mode enabled the bias on the edge where S opens: bias_en reaches the bias through one
       buffer, phi_s the switch through an and2, a level shifter and the hv switch, so the tail started
       while S still conducted.
     - medium
     - The standard bias is enabled at 3h, with b9, 500 ns before the first strobe (``rtl/sar_seq.sv``
       and the reference model).
     - Row ``edge_order`` (``bbm`` bench) now also needs S off 1 ns or more before bias_en reaches the
       bias cell, both modes, every corner; ``logic_bench``.
     - met: ``edge_order`` 0 at tt, ss_cold and ff_hot; S off to bias_en at the bias cell 499.7 ns (standard) and 49.7 ns (fast) at tt
   * - RV13
     - ``set_output_delay -min 0`` without ``-add_delay`` dropped the falling-edge max delay, so
       outputs launched on the rising edge were checked against 54.8 ns instead of 5 ns.
     - high
     - ``-add_delay`` on every output delay after the first (``flow/constraint.sdc``).
     - Row ``flow_output_delays``: the delays missing from the SDC that the flow writes for the routed
       block, four a port (``flow/figures.py``, ``tests/test_flow.py``); ``flow_setup_slack``.
     - met: 0 delays missing of 116 (29 output bits, four each); worst setup slack 2.112 ns with all four in force
   * - RV14
     - The sequencer's bench and reset test exited 0 when they failed, and the tests required exit 0
       in the faulty cases.
     - medium
     - Each prints its figures, then stops with an error when one is not zero; the sign-off runs them
       with ``+figures``, which leaves the figures to its rows (a command that stops with an error
       gives the sign-off no value, so a planted fault would not be caught). CI installs ``patch``.
     - ``tests/test_logic.py``: the faulty copies stop with an error, and with ``+figures`` print
       their figure; the faults check names ``spec:logic_bench``.
     - met: the tests pass; the faults check caught ``fast_bias_late`` by ``spec:logic_bench``
   * - RV15
     - Reset cleared both flops of a pair at once, and a pair at (1, 1) pulses its XOR while the two
       clears race; no gate stood behind the outputs.
     - medium
     - Every output is gated by the synchronised reset after its XOR.
     - Reset test with a reset at every half-cycle of a conversion, both modes (50 resets), counting
       any output move under reset other than one to the idle value: on the RTL (``logic_reset_pulses``)
       and on the routed netlist with the slow corner's cell delays (``flow_gate_reset_pulses``,
       ``flow_gate_reset_unknowns``); tests with a 1 ns late clear in an RTL copy.
     - met: 0 pulses and 0 unknown bits on the RTL and on the routed netlist
   * - RV16
     - "Routed with no violation" counted the router's reports only; the kit's DRC and LVS were not
       run, and both corners were timed on one nominal RC extraction.
     - medium
     - The kit's KLayout DRC (main and extra rules, no density) runs on the routed GDS in the flow
       bench and counts in ``flow.violations``. LVS, density and RC corners are not run, and say so.
     - ``flow_violations``; ``signoff/pending`` rows ``flow_lvs``, ``flow_density``,
       ``flow_rc_corners``; the flow's comment in ``signoff/column.toml``.
     - partly: kit DRC of the routed GDS 0 (in ``flow_violations``); LVS, density and RC corners not run, on ``signoff/pending``
   * - RV17
     - The model's tests did not pin its comparator and block-assembly terms: twelve of fourteen mutants
       survived (signs of the comparator-capacitance terms, the common mode, the charge correction, the
       wire load, the offset's sign, best-fit against end-point LSB).
     - medium
     - Known-answer tests: the effective input against a direct 2x2 charge solve with non-zero input
       capacitances, each comparator term moving the input its way, bowed transitions where the
       best-fit and end-point LSBs differ, and the block runs assembled from canned outputs
       (``tests/cases/model``).
     - ``tests/test_model.py``.
     - met: repairs in the model (``model/``, ``tests/test_model.py`` with the canned block runs in ``tests/cases/model``); model_dnl 0.17 to 0.55 LSB and model_inl 0.76 to 1.00 LSB over 10 samples at each corner, agree_residual 0.07, 0.15 and 0.24 LSB at tt, ss_cold and ff_hot (``signoff run signoff/column.toml``); see RV38 and the design notes
   * - RV18
     - Hard-coded operating points (pedestal, kick, loads, vref, common mode) fed an unbounded
       extrapolation of the leftover inp - top.
     - medium
     - vref, the reset level and the wire loads are read from the files that set them; the sampling
       run supplies the kick; a state more than 20 mV of common mode or 3 mV of difference from the
       decision state (the steps its capacitances were measured with) fails the run.
     - ``tests/test_model.py`` (values read from their files; a state past the steps fails).
     - met: repairs in the model (``model/``, ``tests/test_model.py`` with the canned block runs in ``tests/cases/model``); model_dnl 0.17 to 0.55 LSB and model_inl 0.76 to 1.00 LSB over 10 samples at each corner, agree_residual 0.07, 0.15 and 0.24 LSB at tt, ss_cold and ff_hot (``signoff run signoff/column.toml``); see RV38 and the design notes
   * - RV19
     - Model and transistors agreed only at the integer limit, one-sided: the decision state's history
       was not in the sampling block run.
     - high
     - The sampling run tries the ten bits by its own decisions on the column's standard schedule and
       reads the state before the last strobe; agree prints the signed mean difference and the
       residual of the model's real-valued position outside the transistor code.
     - Project row ``agree_residual`` (0.5 LSB or less, every corner) beside the locked ``agree``.
     - met: repairs in the model (``model/``, ``tests/test_model.py`` with the canned block runs in ``tests/cases/model``); model_dnl 0.17 to 0.55 LSB and model_inl 0.76 to 1.00 LSB over 10 samples at each corner, agree_residual 0.07, 0.15 and 0.24 LSB at tt, ss_cold and ff_hot (``signoff run signoff/column.toml``); see RV38 and the design notes
   * - RV20
     - The agree bench could read a stale waveform, and printed two figures before the rest were
       computed.
     - low
     - The old waveform is removed before the run and the new one checked; every figure is computed
       before any is printed.
     - ``tests/test_model.py`` (a stale waveform is refused; no figure when one cannot be computed).
     - met: repairs in the model (``model/``, ``tests/test_model.py`` with the canned block runs in ``tests/cases/model``); model_dnl 0.17 to 0.55 LSB and model_inl 0.76 to 1.00 LSB over 10 samples at each corner, agree_residual 0.07, 0.15 and 0.24 LSB at tt, ss_cold and ff_hot (``signoff run signoff/column.toml``); see RV38 and the design notes
   * - RV21
     - The model's noise counted its own 1 kOhm sense resistors, and its name did not say estimate.
     - low
     - Noiseless sense resistors in the comparator run; the figure is ``noise_estimate_lsb``.
     - ``tests/test_model.py`` (the comparator deck senses without noise); the model's estimate against
       the ``noise`` bench's.
     - met: repairs in the model (``model/``, ``tests/test_model.py`` with the canned block runs in ``tests/cases/model``); model_dnl 0.17 to 0.55 LSB and model_inl 0.76 to 1.00 LSB over 10 samples at each corner, agree_residual 0.07, 0.15 and 0.24 LSB at tt, ss_cold and ff_hot (``signoff run signoff/column.toml``); see RV38 and the design notes
   * - RV22
     - The offset bisection's last step, 1.56 mV, added about 0.45 mV rms of rounding to a sigma near
       the stretch's 2 mV.
     - low
     - Six steps in the 25 mV window: 0.39 mV at the end.
     - Rows ``offset_sigma``, ``offset_std_sigma``, ``offset_fast_sigma``, ``offset_found``, and the
       stretch ``offset_sigma_stretch``; CI's printed minutes.
     - met: offset sigma 2.58 mV (fast) and 2.53 mV (standard), 30 samples at tt, every flip 7.0 mV or more inside the window; the stretch of 2 mV missed
   * - RV23
     - Staircase rows saw no mismatch: four samples raised the standard staircase's worst error from
       0.53 to 0.86 LSB at tt.
     - medium
     - A fixed-seed mismatch run of the whole column's standard staircase at tt.
     - Row ``std_stair_mismatch``: every one of three samples within 1.5 LSB.
     - met: 0.87, 0.71 and 0.48 LSB over the three samples
   * - RV24
     - Idle current had the least margin of any limit: 81.4 nA of 100 at ff_hot, the plate drivers'
       kit inverters dominating.
     - medium
     - Own plate-driver inverters in the bank and C_R (thick-oxide NMOS, lv PMOS) in place of the kit's
       sg13g2_inv_1.
     - Project row ``idle_margin``: 75 nA or less at ff_hot, 1.32 V, from a transient.
     - met: 66.3 nA at ff_hot (row ``idle_margin``), the mean 5 to 10 us after a fast conversion, before the current has settled; it is still rising there
   * - RV25
     - One layout file drew three blocks and would pass 2,000 lines with the bias and the core.
     - low
     - One script a drawn cell (``layout/sampler.tcl``, ``preamp.tcl``, ``latch.tcl``, ``bias.tcl``,
       ``core.tcl``) and the shared procedures in ``layout/draw.tcl``; each runs in a folder of its own.
     - ``make layout``; the planted layout slip (now in ``layout/latch.tcl``) caught by LVS.
     - met: ``make layout`` builds the five cells; ``layout_slip`` caught by LVS
   * - RV26
     - Drawing the bias strands the circuit fault ``bias_fast_on_en``: once the column simulates the
       bias's extraction, a patch of its schematic moves no figure.
     - medium
     - The patch makes the same slip in the schematic and in ``layout/bias.tcl``, built with ``make
       netlist layout extract``, so LVS matches and the tail is wrong.
     - ``[[fault]] bias_fast_on_en``, caught by ``bias_tail_std``.
     - met: the faults check caught ``bias_fast_on_en`` by ``bias_tail_std`` (62.4 uA at tt against 6.8 to 9.2)
   * - RV27
     - The three planned steps together would overrun CI (about 245 CPU-minutes and 38 minutes of wall
       time).
     - medium
     - In this step: the core's row at tt only, the staircase's mismatch run at three samples, the
       bias's row a short deck; the bank of columns is planned as one four-column run.
     - ``.ci/run``'s printed CPU-minutes and wall time.
     - met for this step: a clean-clone ``.ci/run`` with nothing else running took 1119 s of wall time and 123.7 CPU-minutes (see RV36); the bank of columns and the drawn array are still to come
   * - RV28
     - A decision at ±0.27 mV about zero fails at nominal, because the core's offset means are -1.2 and
       +9.3 mV.
     - medium
     - The core's deck finds its own trip point by bisection first, then decides half an LSB either
       side of it, at tt, on the merged extraction (``signoff run signoff/core.toml``).
     - Row ``core_decision``.
     - met (see RV11)

Review of the core drawn as one cell
------------------------------------
The core drawn as one cell, the drawn bias cell and the repairs of the sequencer and benches were
reviewed by reading the layout scripts, ``spice/core.spice``, the sequencer and its bench and reset
test, the break-before-make and idle decks, the configurations, the pending list and this table, and by
running ``.ci/run`` on a clean clone on an otherwise idle machine, the core's extraction read for every
coupling onto inp and top, the sequencer's bench and reset test with two slips planted in copies, and
pixel levels that no bench uses at tt and four crossings. RV38 came from one more reading of the next
steps against this table. RV37 (the column's pitch) and RV39 to RV42 belong to the bank of columns and
the drawn array and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - RV31
     - The bias-after-S order was checked only against numbers that the RTL copies: the ``bbm`` deck
       drove the column from its own PWL, and the sequencer's bench compared the RTL with a reference
       model holding the same half-cycles, so the bias put back on the edge where S opens in both would
       pass. S's off edge was taken at 1.6 V on its gate, while S holds 0.66 V and conducts down to
       about 1.3 V.
     - high
     - The bench checks the order from the design's outputs alone: bias_en rises only at a half-cycle
       after the one where phi_s fell, never with phi_s high, both modes. The ``bbm`` deck runs the
       whole column driven by the sequencer's RTL in d_cosim, and takes each switch's edges at a
       threshold above the level it holds (copies of the switch in the deck, 100 nA W/L).
     - ``tests/test_logic.py``: the bias on S's edge in the RTL and the model alike fails ``make logic``
       (order check only, no mismatch), the fast bias inside phi_s fails the bench; row ``edge_order``
       with the S-off to bias gap from the RTL-driven run, every corner.
     - met: 0 of 485 standard and 558 fast bias enables out of order (``make logic``); ``edge_order`` 0 at every corner, S off to bias_en at the bias cell 499.7 ns (standard) and 49.7 ns (fast) at tt; least break-before-make gap 3.16, 5.85 and 1.96 ns at tt, ss_cold and ff_hot, 3.07 ns over 30 samples; with the standard bias on S's edge in the RTL, the same deck read the tail 0.31 ns before S was off (a copy)
   * - RV32
     - The reset test stopped watching at reset release: a copy that closes sampler R for one clock at
       every release read no pulse, and on the routed netlist this test is the only simulation.
     - medium
     - The test watches every output from each release to the next start, and runs its 50 resets a
       second time with a conversion of known decisions after each release, whose code it checks.
     - Rows ``logic_reset_pulses`` and ``logic_reset_code`` (RTL), ``flow_gate_reset_pulses`` and
       ``flow_gate_reset_code`` (routed netlist with the slow corner's delays); ``tests/test_logic.py``
       with the release pulse and with inverted decisions planted in copies.
     - met: 0 pulses and 0 wrong codes of 50 on the RTL and on the routed netlist; the planted copies give over 200 pulses and 50 wrong codes
   * - RV33
     - The preamplifier's inp and inn tracks ran side by side for 64 um with no shield: 12.91 of the
       core's 12.93 fF between inp and top, so 0.54 % of every move of top reached the floating inp.
     - high
     - Drawn, not in the design: a gnd track between inp and inn, the gate straps and input tracks
       0.2 um wide, in the mirrored preamplifier of RV34.
     - The core's bench ``couplings`` (``layout/couplings.py`` on the core's merged extraction, with
       ``tests/test_couplings.py``), by ``signoff sim signoff/core.toml couplings``; the row
       ``core_input_coupling`` (1 fF) comes with the drawing that meets it.
     - open: the mirrored preamplifier (RV34) with a gnd track between the inputs read 0.75 fF, but is not in the design, because with it the fast staircase read 1.058 LSB at ss_cold against the specification's 1 (its first conversion after the operating point 0.72 LSB low); the design has 12.93 fF; ``signoff/pending`` ``core_input_coupling``, ``first_conversion_after_idle``
   * - RV34
     - The preamplifier's tracks were not mirrored: outn 66.65 fF of wiring against outp 57.75, tail-an
       11.60 against tail-ap 5.37 fF, outn-ap 8.08 against outp-an 0.43 fF.
     - medium
     - Drawn, not in the design: the preamplifier as its own mirror image with the two sides' nets
       exchanged, each pair's tracks crossing at the axis, R1 and R2 one string tapped at the axis.
     - The same bench: each pair's mirror couplings (0.2 fF or more) and totals; the row
       ``core_pair_imbalance`` (5 %) comes with the drawing that meets it.
     - open: the mirrored drawing read 2.97 % and is not in the design (see RV33); the design has 94.7 %; ``signoff/pending`` ``core_pair_imbalance``
   * - RV35
     - "DRC 0" of the drawn cells left out density and antenna rules and no document said so; no fill
       keep-out was drawn, so a chip's fill would land beside the floating inputs, the rppd strings and
       the pair.
     - medium
     - Magic's fillblock (the kit's NoMetFiller, 160/0) over the samplers, preamplifier, latch and the
       inp and top paths; the kit's KLayout antenna deck on every drawn cell; the README says what the
       DRC leaves out.
     - Row ``antenna_violations`` (the core's bench ``antenna``, ``layout/antenna.py``); pending rows
       ``core_antenna`` ('tool:', the sign-off runs no antenna rules), ``core_density`` and
       ``core_feol_keepout`` ('tool:', Magic reads the kit's Activ and GatPoly keep-outs as material).
     - partly: NoMetFiller over the samplers, preamplifier, latch and the inp and top paths (DRC and LVS as before); ``antenna_violations`` 0 on the five drawn cells; density and the Activ and GatPoly keep-outs pending
   * - RV36
     - CI took 36.5 minutes and 220.6 CPU-minutes on an idle machine: the offset bench ran thirteen
       transients a sample, and the staircases ran with trtol at 1.
     - high
     - The offset's sample in two transients a setting (the column's own successive approximation over
       a 63 LSB window, then a fine step of half an LSB); trtol kept at 7 in every deck that holds the
       sequencer's XSPICE devices; no clock edges in the fast staircase's idles; the core's and the
       column's sign-offs at once; the planted bank fault aimed at a one-run row.
     - ``.ci/run``'s printed wall time and CPU-minutes, 30 minutes and 165 CPU-minutes at most.
     - met: 1119 s of wall time and 123.7 CPU-minutes on a clean clone, nothing else running on the 8 cores (offset 28.2, std_stair 23.8, fast_stair 16.9, model 11.7, agree 14.8, bbm 12.4 bench-minutes)
   * - RV38
     - Real capacitors in every model run would break CI's budget: the sampling run goes from 5 to 8 s to
       58 s with the real bank and C_R, and runs 63 times.
     - medium
     - The cause of the equivalent capacitors' gap was found (ngspice loses about 3 fC an input on the
       1024 real units, a numerical error that follows the kit's 55 mOhm series resistor), so the model
       keeps its equivalent capacitors; ``agree`` alone runs the real cells, once a corner, to carry the
       staircase's loss into the model it compares; ``bank_bit8_unit`` fails the one-run row
       ``model_dnl_nominal``.
     - Rows ``agree_residual``, ``model_agreement``, ``model_dnl``, ``model_inl``, ``model_dnl_nominal``;
       the faults check; CI's printed minutes for ``model`` and ``agree``.
     - met: agree_residual 0.07, 0.15 and 0.24 LSB, worst code difference 1 at every corner; model and agree 26.5 bench-minutes together; ``bank_bit8_unit`` caught by ``model_dnl_nominal`` (1.00 LSB patched, 0.0094 LSB as designed), one run in place of 30
