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
- A pedestal: 48 of C_R's 1024 units are lifted from gnd to vref once both samples are held, so that a
  dark pixel (Vr - Vs = 0) reads about code 59 and the comparator offset cannot push it below code 0.
- Standard mode: 10 bits, 1 MHz clock, bits tried on the falling edges, standard comparator tail (8 uA).
- Fast mode: 8 bits (b9 to b2), 10 MHz clock, fast tail (60 uA).
- Bias enable: the comparator's tail is off between conversions (idle current 81 nA at ff_hot) and is
  enabled by the sequencer only once both samples are held.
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
     - 2 h
     - 7 h, fast tail
   * - first bit (b9) set
     - 3 h
     - 9 h
   * - wake-up: bias enable to first strobe
     - 1 us (2 h)
     - 150 ns (3 h)
   * - strobes
     - 4, 6, ... 22 h (10 bits)
     - 10, 12, ... 24 h (8 bits)
   * - done, code valid
     - 23 h: 11.5 us
     - 25 h: 1.25 us

The bias cell brings the tail within 5 % of its final current 23 ns (standard) and 28 ns (fast) after
bias_en at tt (``signoff sim signoff/column.toml bias --corner tt``, schematic bias cell with the
extracted preamplifier as its load); the fast strobe follows 150 ns after bias_en.

.. image:: wake.png

Results
-------
RESULTS_TABLE

.. image:: staircase.png

Model
-----
MODEL_SECTION

Area
----
.. list-table::
   :header-rows: 1

   * - part
     - area
     - source
   * - sampler, two cells (R and S)
     - 2 x 132.05 = 264.1 um\ :sup:`2`
     - drawn; ``signoff run signoff/core.toml`` (the sign-off's own measure of each cell)
   * - preamplifier
     - 13087 um\ :sup:`2`
     - drawn; the same run
   * - latch
     - 334.78 um\ :sup:`2`
     - drawn; the same run
   * - capacitor bank, 1024 units
     - about 6660 um\ :sup:`2`
     - estimate: unit count x pitch\ :sup:`2`
   * - C_R, 1024 units
     - about 6660 um\ :sup:`2`
     - estimate: unit count x pitch\ :sup:`2`
   * - sequencer ``sar_seq``
     - 10785 um\ :sup:`2` of cells (731 cells, 94 registers) in a 168.31 um square die
     - flow: ``make flow`` (``flow/run.sh``, the kit's stock OpenROAD flow), cell area without fill
   * - column, analog and sequencer
     - about 37800 um\ :sup:`2`
     - the sum of the rows above

The unit pitch of the bank and C_R is 2.55 um: a 1.14 um square MIM (the kit's least width, rule
MIM.a), 0.60 um of Metal5 around it (rule MIM.c) and 0.21 um to the next unit's Metal5 (the Metal2 to
Metal5 spacing), so 6.50 um\ :sup:`2` a unit. Not counted, because they are not drawn and no estimate
was made: the bias cell, the bank's and C_R's plate drivers (eleven kit inverters and eleven inverters
on vref), the kit cells between the sequencer and the analog part, the interlock's two 11 um square
MIM capacitors (242 um\ :sup:`2` of MIM) and the wiring between blocks. In a bank of columns the
sequencer is shared, so a column's own share is the analog part alone, about 27000 um\ :sup:`2`.

.. image:: layout_core.png

Plots
-----
``staircase.png``, ``wake.png`` and ``model_dnl_inl.png`` are generated files: ``make curves`` draws
them with ``hodsar/plots.py`` from the run folders that ``signoff run signoff/column.toml`` leaves in
``build/signoff/column``. ``layout_*.png`` are drawn by ``make plots`` (``layout/plot.py``) from the GDS
that ``layout/core.tcl`` writes.
