hodsar: column SAR ADC for a CMOS image sensor, IHP SG13G2
==========================================================

One column of a column-parallel successive-approximation ADC. It converts the difference between a
pixel's reset level and its signal level, Vr - Vs, to 10 bits in 11.5 us at a 1 MHz clock (standard
mode), or to 8 bits in 1.27 us at 10 MHz (fast mode). It is a charge-redistribution converter with no
op-amp: the reset level is held on a reference capacitor C_R at the comparator's positive input, the
signal on the top plate of a binary capacitor bank at its negative input, and the bits are tried from
the largest capacitor down, so that the top plate climbs toward the reset level. The comparator (a
preamplifier and a StrongARM latch) draws bias only while it converts.

Where the figures come from
---------------------------
Every figure below names the command that made it and its source:

- *extracted*: the whole column on transistors, with the drawn samplers, preamplifier and latch
  simulated from the sign-off's extraction of their layout (``signoff extract signoff/core.toml``,
  parallel fingers merged by ``layout/extracted.py``), and the capacitor bank, C_R, the bias cell and
  the kit cells from their schematics and the kit's SPICE. The sign-off's own table marks these rows
  "on the schematic", because the column's configuration is of kind models.
- *schematic*: a block alone from its schematic.
- *model*: the Python model in ``model/``, its parameters from block runs at the same corner and seed.
- *flow*: the sequencer through the kit's stock OpenROAD flow.

The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -20 C, wcs passives) and ff_hot
(1.32 V, 3.6 V, 85 C, bcs passives). ``signoff run signoff/column.toml`` is the run that CI makes;
``signoff sim signoff/column.toml BENCH --corner CORNER`` runs one bench. The specification's limits
are in ``signoff/column.limits.toml``; ``signoff/pending`` lists what is not met, with the reason.

Functions
---------
- Correlated double sampling in the charge domain: the reset level is sampled onto C_R (sampler R),
  the signal level onto the bank's top plate (sampler S); their difference is converted.
- A pedestal: 48 of C_R's 1024 units are lifted from gnd to vref once the reset level is held (with b9
  in standard mode, while S samples in fast mode), so that a dark pixel (Vr - Vs = 0) reads about code
  59 and stays above code 0 with the offset at -3 sigma of the specification's 4 mV (rows dark_range
  and fast_dark_range).
- Standard mode: 10 bits, 1 MHz clock, bits tried on the falling edges, standard comparator tail (8 uA).
- Fast mode: 8 bits (b9 to b2), 10 MHz clock, fast tail (60 uA).
- Bias enable: the comparator's tail is off between conversions (idle current of the analog part and
  the kit cells between it and the sequencer 66 nA at ff_hot, read before it has settled; the
  sequencer's own logic, which a bank of columns shares, is not included) and is enabled by the
  sequencer only once both samples are held.
- Break-before-make: kit-cell interlocks hold each sampling switch off until the one before it has
  opened (clear of C_R, then switch R, then switch S).

Pins
----
.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``bus``
     - analog in
     - the pixel's column bus: reset level, then signal level (up to 0.5 V below a 0.95 V reset)
   * - ``clk``
     - in
     - conversion clock: 1 MHz standard, 10 MHz fast; both edges are used
   * - ``rst_n``
     - in
     - asynchronous reset of the sequencer, released on the second rising clk edge after it rises
   * - ``mode``
     - in
     - 0 standard, 1 fast; taken with the start
   * - ``start``
     - in
     - a high level at a rising clk edge, while idle, starts a conversion
   * - ``vref``
     - supply in
     - 0.6 V reference of the bank's and the pedestal's plate drivers
   * - ``ibias``
     - in
     - 4 uA reference current into the bias cell
   * - ``done``
     - out
     - rises when the code is valid; falls when the next start is taken (code holds until the next done)
   * - ``code[9:0]``
     - out
     - the result; fast mode fills code[9:2] and leaves code[1:0] at 0
   * - ``vdd``
     - supply
     - 1.2 V (1.08 to 1.32 V): logic, comparator, plate drivers
   * - ``vddh``
     - supply
     - 3.3 V (3.0 to 3.6 V): level shifters and the gates of the thick-oxide sampling switches
   * - ``gnd``
     - supply
     - ground

Timing
------
The sequencer counts half-cycles h from the rising clk edge that takes the start (h = 500 ns in
standard mode, 50 ns in fast mode). Each bit is set at the start of its trial and held for two
half-cycles, the comparator is strobed in the second, and the bit keeps the comparator's decision at
the (falling) edge that ends the trial. From ``rtl/sar_seq.sv``; ``make logic`` checks every output
at every half-cycle against a reference model of this schedule (row logic_bench).

.. list-table::
   :header-rows: 1

   * - phase
     - standard (1 MHz)
     - fast (10 MHz)
   * - sample the reset level (phi_r)
     - 0 to 1 h (0.5 us)
     - 0 to 3 h (150 ns)
   * - sample the signal level (phi_s)
     - 1 to 2 h (0.5 us)
     - 3 to 6 h (150 ns)
   * - pedestal raised
     - 3 h, with b9
     - 4 h, while S samples
   * - bias enabled
     - 3 h, with b9
     - 7 h, fast tail
   * - first bit (b9) set
     - 3 h
     - 9 h
   * - wake-up: bias enable to first strobe
     - 500 ns (1 h)
     - 150 ns (3 h)
   * - strobes
     - 4, 6, ... 22 h (10 bits)
     - 10, 12, ... 24 h (8 bits)
   * - done, code valid
     - 23 h: 11.5 us
     - 25 h: 1.25 us

The bias cell brings the tail within 5 % of its final current 28 ns (standard) and 31 ns (fast) after
bias_en at tt (``signoff sim signoff/column.toml bias --corner tt``, extracted bias cell with the
extracted preamplifier as its load); the fast strobe follows 150 ns after bias_en.

.. image:: wake.png

Results
-------
From ``signoff run signoff/column.toml`` in ``.ci/run`` on a clean clone; each figure's bench is
named, and one bench at one corner is ``signoff sim signoff/column.toml BENCH --corner CORNER``.
Column rows are from the whole column or its analog part with the extracted core and bias cell
(*extracted*, see above); block rows name their source.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 13 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
     - bench, source
   * - standard staircase, worst code error from the best-fit line
     - 0.76 LSB
     - 0.79 LSB
     - 1.08 LSB
     - 1.5 LSB
     - ``std_stair``, extracted
   * - the same, three fixed-seed mismatch samples at tt: worst
     - 0.87 LSB
     -
     -
     - 1.5 LSB
     - ``std_stair``, extracted
   * - standard conversion time, start to done
     - 11.54 us
     - 11.54 us
     - 11.54 us
     - 12 us
     - ``std_stair``, extracted
   * - standard energy per conversion of the analog part and the kit cells between it and the
       sequencer (the sequencer's own logic, which a bank of columns shares, is not included), wake-up
       included: power into vdd, vddh, vref and ibias, each at its pin's voltage
     - 124.6 pJ
     -
     -
     - 300 pJ
     - ``std_stair``, extracted
   * - fast staircase, eight levels back to back, worst 8-bit code error
     - 0.37 LSB
     - 0.59 LSB
     - 0.62 LSB
     - 1 LSB
     - ``fast_stair``, extracted
   * - fast conversion time
     - 1.27 us
     - 1.27 us
     - 1.27 us
     - 1.3 us
     - ``fast_stair``, extracted
   * - fast wake-up, bias enable to first strobe
     - 150 ns
     - 150 ns
     - 150 ns
     - 300 ns
     - ``fast_stair``, extracted
   * - fast energy per conversion of the analog part and the kit cells between it and the sequencer
       (the sequencer's own logic, which a bank of columns shares, is not included), wake-up included:
       power into vdd, vddh, vref and ibias, each at its pin's voltage
     - 74.1 pJ
     -
     -
     - 250 pJ
     - ``fast_stair``, extracted
   * - fast half-scale pair after 20 us idle: wrong decisions; least and greatest gap to the measured MSB transition
     - 0; 0.84, 1.27 LSB
     - 0; 0.83, 1.33 LSB
     - 0; 0.99, 1.08 LSB
     - 0; 0.5 to 1.5 LSB
     - ``fast_stair``, extracted
   * - dark pixel above code 0, and 0.5 V below full code, with a -3 / +3 sigma (12 mV) offset: least margin, standard
     - 37.0, 32.0 LSB
     - 36.1, 40.1 LSB
     - 38.8, 23.8 LSB
     - 0
     - ``std_stair``, extracted
   * - the same, fast (8-bit LSB)
     - 9.5, 8.5 LSB
     - 8.5, 10.5 LSB
     - 9.5, 6.5 LSB
     - 0
     - ``fast_stair``, extracted
   * - offset sigma, fast setting (the specification's figure), 30 samples
     - 2.53 mV
     -
     -
     - 4 mV (stretch 2)
     - ``offset``, extracted
   * - offset sigma, standard setting, 30 samples
     - 2.50 mV
     -
     -
     - 4 mV
     - ``offset``, extracted
   * - input-referred noise, standard: an estimate from .noise of the preamplifier plus kT/C of both samples
     - 0.16 LSB
     - 0.14 LSB
     - 0.19 LSB
     - 0.4 LSB
     - ``noise``, extracted preamplifier
   * - idle current of the analog part and the kit cells between it and the sequencer (the
       sequencer's own logic, which a bank of columns shares, is not included), bias disabled, all
       their supply and bias pins: mean 5 to 10 us after a fast conversion, before the current has
       settled; it is still rising there
     -
     -
     - 66.3 nA
     - 100 nA (own row 75 nA)
     - ``idle``, extracted
   * - preamplifier gain, standard / fast (worse of 0.978 V and 1.0 V in)
     - 14.6 / 14.9
     - 18.1 / 16.9
     - 11.4 / 12.2
     - 8
     - ``preamp``, extracted preamplifier, latch and bias cell
   * - bias: tail current standard / fast
     - 8.45 / 62.4 uA
     - 7.99 / 59.1 uA
     - 8.89 / 65.6 uA
     - 8 / 60 uA within 15 %
     - ``bias``, extracted bias cell
   * - bias: within 5 % of final, standard / fast
     - 27.9 / 31.3 ns
     - 29.1 / 33.1 ns
     - 29.3 / 33.6 ns
     - 150 / 100 ns
     - ``bias``, extracted bias cell
   * - break-before-make of the samplers, least gap (the column driven by the sequencer's RTL; each
       switch's edge at a threshold above the level it holds)
     - 3.16 ns
     - 5.85 ns
     - 1.96 ns
     - 1 ns
     - ``bbm``, extracted core
   * - model: worst \|DNL\| over all codes, 10 samples
     - 0.55 LSB
     - 0.55 LSB
     - 0.55 LSB
     - 0.9 LSB (stretch 0.5)
     - ``model``, model
   * - model: worst \|INL\| over all codes, 10 samples
     - 0.93 LSB
     - 0.99 LSB
     - 1.00 LSB
     - 1.5 LSB
     - ``model``, model
   * - model against transistors, standard staircase: worst code difference
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - ``agree``, model and extracted
   * - model against transistors: the model's real-valued position outside the transistor code, worst
     - 0.07 LSB
     - 0.15 LSB
     - 0.24 LSB
     - 0.5 LSB (own row)
     - ``agree``, model and extracted
   * - sequencer: failed checks of the self-checking bench (the bias order included); unknown outputs after reset; output pulses under reset or from release to start; wrong codes after release
     - 0; 0; 0; 0
     -
     -
     - 0; 0; 0; 0
     - ``logic`` (Verilator, Icarus)
   * - sequencer routed: violations (the kit's DRC without density included); worst setup and hold slack over the slow and fast corners, 5 % derate
     - 0; 2.112 ns, 0.141 ns
     -
     -
     - 0; 0 ns, 0 ns
     - ``flow``, flow
   * - sequencer routed: output delays missing; reset test on the routed netlist, pulses, unknown bits and wrong codes
     - 0; 0, 0, 0
     -
     -
     - 0; 0, 0, 0
     - ``flow``, flow and Icarus

The standard staircase reads codes 59, 969, 190, 841, 321, 712, 451 and 582 at tt for 0, 496, 72, 426,
143, 356, 214 and 285 mV of Vr - Vs (full scale about 0.56 V, an LSB about 0.545 mV). Logic and flow
figures come from one run each: their tools bear no transistor corner (the flow times the kit's slow
and fast Liberty corners itself). A conversion after an idle samples low (``signoff/pending``,
first_conversion_after_idle), so a staircase with an idle inside it reads a larger error.

.. image:: staircase.png

Model
-----
The model (``model/``, described in ``doc/model.rst``) writes the conversion as the charge on the two
comparator inputs: bit weights w_k = vref C_k / C_T and the pedestal from an ac run of the bank and
C_R with their mismatch, the charge that the samplers and the comparator leave on each input from a
run of the column's own sampling sequence at six signal levels, and the comparator's offset (by
bisection), input capacitances and noise (.noise) from a run of the preamplifier and latch. Each run
takes these from the sign-off's header and cells at the corner and mismatch seed it is given, then
computes all 1023 code transitions. The ``model`` bench gives the DNL and INL rows over 10 samples at
each corner (about 27 CPU-seconds a sample on a shared machine, the model's description, section
"Cost"); the ``agree`` bench runs the same block runs, the sampling sequence again with the column's own
bank and C_R at three levels, whose charges calibrate those of the sampling run's two equivalent
capacitors, and the standard staircase on transistors in one command, and compares the model's codes
and real-valued positions for the staircase's sampled inputs with the transistors' codes, with no fit to
those codes.

.. image:: model_dnl_inl.png

The INL's largest part is at the dark end, the first transitions: the charge that sampling and the
comparator leave on the top plate changes its slope with the signal level. The noise figure is not in
the transitions; the model prints it as an estimate (.noise plus kT/C), as the ``noise`` bench does.

Area
----
.. list-table::
   :header-rows: 1

   * - part
     - area
     - source
   * - core: samplers R and S, preamplifier and latch, placed and wired
     - 21769 um\ :sup:`2`
     - drawn; ``signoff run signoff/core.toml`` (the sign-off's own measure of each cell)
   * - in it: sampler, two cells (R and S)
     - 2 x 132.05 = 264.1 um\ :sup:`2`
     - drawn; the same run
   * - in it: preamplifier
     - 13087 um\ :sup:`2`
     - drawn; the same run
   * - in it: latch
     - 334.78 um\ :sup:`2`
     - drawn; the same run
   * - bias cell
     - 1805.4 um\ :sup:`2`
     - drawn; the same run
   * - capacitor bank, 1024 units
     - about 6660 um\ :sup:`2`
     - estimate: unit count x pitch\ :sup:`2`
   * - C_R, 1024 units
     - about 6660 um\ :sup:`2`
     - estimate: unit count x pitch\ :sup:`2`
   * - sequencer ``sar_seq``
     - 11465 um\ :sup:`2` of cells (796 cells) in a 173.70 um square die
     - flow: ``make flow`` (``flow/run.sh``, the kit's stock OpenROAD flow), cell area without fill
   * - column, analog and sequencer
     - about 48400 um\ :sup:`2`
     - the core, the bias cell, the bank, C_R and the sequencer

The unit pitch of the bank and C_R is 2.55 um: a 1.14 um square MIM (the kit's least width, rule
MIM.a), 0.60 um of Metal5 around it (rule MIM.c) and 0.21 um to the next unit's Metal5 (the Metal2 to
Metal5 spacing), so 6.50 um\ :sup:`2` a unit. Not counted, because they are not drawn and no estimate
was made: the bank's and C_R's plate drivers (eleven own inverters on vdd and eleven inverters on
vref), the kit cells between the sequencer and the analog part, the interlock's two 11 um square
MIM capacitors (242 um\ :sup:`2` of MIM) and the wiring between the core, the bias cell and the other
blocks. The core's bounding box holds the preamplifier's tall resistor block and the samplers and
latch beside and above it, so most of the 8083 um\ :sup:`2` beyond its blocks is empty. In a bank of
columns the sequencer is shared, so a column's own share is the analog part alone, about
36900 um\ :sup:`2`.

The assembled core as drawn (``make plots``, from ``build/layout/core.gds``):

.. image:: layout_core.png

Plots
-----
``staircase.png``, ``wake.png`` and ``model_dnl_inl.png`` are generated files: ``make curves`` draws
them with ``hodsar/plots.py`` from the run folders that ``signoff run signoff/column.toml`` leaves in
``build/signoff/column``; those committed were drawn from the folders of the clean-clone CI run whose
figures are in the table above. ``layout_*.png`` are drawn by ``make plots`` (``layout/plot.py``) from the GDS
that the layout scripts (``layout/CELL.tcl``) write.
