Design notes
============

Failures met while designing the column, each with its cause and the fix that went in. Every figure
here comes from the schematic netlists. Those that name no command come from short block runs in
scratch decks, made while the cell was designed and not kept in the project; the others name their
``signoff`` command.

Fast sampling windows of unequal length
---------------------------------------
The first fast schedule sampled the reset level for 150 ns and the signal for 200 ns. The bench
pixel follower settles with a long tail onto the cleared 2.2 pF, so each sample is short of its level
by an amount that depends on the window: at tt, -30.2 mV after 150 ns against -14.2 mV after 200 ns
(block run of the sampler at tt, from the bus at 0.95 V). At zero signal inp - top came out about
16 mV low, which ate most of the 18.6 mV pedestal and put a dark pixel near code 5 instead of 33.
The fix is in the sequencer: phi_s now lasts 150 ns too ([3h, 6h) in fast mode), so the two errors
cancel at zero signal and what is left is a gain error. The standard windows were equal already.

Netlists with missing symbols
-----------------------------
The machine's environment sets ``PDK`` to another kit, and ``PDK ?= ihp-sg13g2`` in the Makefile
did not override it. xschem then wrote netlists in which every kit device was ``IS MISSING``, and the
check for the ``.subckt`` line still passed. The Makefile now sets the kit with ``:=`` and fails on
any ``IS MISSING`` line.

Wide PMOS fingers in the plate drivers
--------------------------------------
An lv PMOS finger wider than about 12 um loses current per um in the kit's model (W = 18u with one
finger gave 1.83 uA/um against 3.42 uA/um with narrower fingers, at ss_cold). The bank's MSB driver
first used one wide finger and settled slowly. Every finger is now 6 um or less, using ``ng``.

Kit inverters dominate the bank's idle current
----------------------------------------------
At ff_hot the bank drew 18.7 nA from vdd with every bit at 0, almost all of it the eleven
sg13g2_inv_1 interface cells of the bank and cref (about 1.7 nA each through the off NMOS). The
sampler avoids the kit cell for its own inverter: a thick-oxide NMOS with an lv PMOS leaks 0.05 nA.
With the drawn bias the column's idle current was 81.9 nA at ff_hot against the specification's 100
(``signoff sim signoff/column.toml idle --corner ff_hot``, extracted core and bias), a margin of 18 %.
Each plate driver's first stage is now the sampler's inverter (sg13_hv_nmos 0.5u/0.45u, sg13_lv_pmos
0.5u/0.13u), driven by the sequencer's bit line directly. In a scratch deck of one bit at ss_cold
(plate driver, 1024 units with the top plate floating, vref through 100 Ohm and 1 pF) bit 9's plate
came within 1/4 LSB (0.14 mV) of vref 14.6 ns after b9 rose, against 10.8 ns behind the kit cell, and
bit 5 in 20.7 against 20.4 ns, so every bit settles well inside the fast half-cycle of 50 ns; a 1u or
2u NMOS gained only 2 to 3 ns on bit 9 and was not kept. The idle current is now 66.6 nA at ff_hot
(the same command), and the project row ``idle_margin`` holds it to 75 nA. A copy of the idle deck with
a zero-volt source in each block's vdd gave, averaged over the idle window: the kit cells between logic
and analog 47.1 nA (six buf_1 at 5.1 to 6.4 nA each, two and2_1 at 5.3, two nor4_1 at 0.5 and 1.5),
the core 8.1, the bias 5.6, the bank 4.9 (its second stages) and C_R 0.3 nA, with 0.19 nA from vddh,
0.13 from vref and 0.48 from ibias. The kit buffers are what is left to replace for more margin.

The sequencer library in d_cosim
--------------------------------
Two things of ngspice's Verilator interface shape the benches. A missing library gives only a warning,
after which every output stays low, so the staircase measurement fails when ``done`` never rises.
And a second ``sequencer`` instance in one deck crashes ngspice, because the generated glue keeps its
output state in one shared variable: every bench has exactly one sequencer.

Preamplifier gain with a single input device
--------------------------------------------
A single NMOS of any length in the input pair gave a gm/gds of only 10 to 15 at the 0.2 V of Vds
that the pair has at a 1.0 V common mode on 1.08 V, so the gain topped out at 5.3. Each input is now a
self-cascode (40u/0.18u under 40u/0.5u with shared gates), which lifts gm/gds to about 90 and the gain
to 10.3 (standard) and 9.1 (fast) at tt.

The preamplifier's input charge on the top plate
------------------------------------------------
The first, larger input pair loaded the bank's top plate with a gate capacitance that changes with
voltage, enough for an estimated 2 LSB of INL over the staircase. The pair was made smaller and a
12 fF cap_cmim from each input to the opposite output cancels most of the Miller charge. The
estimate is now 0.4 to 0.8 LSB (tt to ff_hot), and the load still adds 4 to 6 % to C_top.

Bias turn-on kick in fast mode
------------------------------
Turning the tail on moves a floating C_R by -10 mV (standard) to -12.5 mV (fast) at tt, about twice
what the plan allowed, partly because the cross caps couple the drop of the output common mode onto
the inputs. The standard mode enables the bias during phi_r, while C_R is still driven, but the fast
mode enables it at 4h, after phi_r, where a 32-unit pedestal (18.6 mV) would have kept only about
6 mV. The pedestal group of C_R is now 64 units (about 37 mV). A dark pixel reads code 95 in standard
mode and code 8 in fast mode at tt (``signoff sim signoff/column.toml std_stair`` and ``fast_stair``,
schematic), and the range is checked at 3 sigma of offset on both staircases at every corner.

Bias mirror leakage and headroom
--------------------------------
Three versions of the switched mirror failed before the present one. A grounded-gate mirror leaked
39 nA at ff_hot, because long-L devices in this kit leak more than minimum-L ones; stacked source
switches cut it to about 5 nA. Switches in series with ibias starved the input branch at ss_cold
(4.5 uA of tail), so the diode connection is broken instead. A switch on the tail side dropped 90 to
125 mV at ss_cold, so the switches moved to the sources.

Latch offset that remembered the last decision
----------------------------------------------
A NAND set-reset latch driven straight from the StrongARM outputs loaded them unequally and gave an
offset above 10 mV that depended on the previous decision. Each StrongARM output now drives an equal
inverter, and the inverters drive a NOR set-reset latch.

Fast preamplifier gain at ff_hot
--------------------------------
The fast gain is 7.33 at ff_hot against the plan's budget of 8 (preamp bench). rppd spreads about
-17 % to +21 % over the corners, and the fast load cannot be raised without taking the pair out of
saturation at ss_cold with a 1.0 V common mode (7.1 there after a 14 % increase). The row
``preamp_gain_fast`` stays open; the specification's rows that depend on it are the fast staircase
and the offset at the fast setting.

Fast offset set by the bias turn-on kick
----------------------------------------
The offset bench at the fast setting gave a mean of +30 mV and a sigma of 4.6 mV over 30 samples at
tt, against 2.9 mV for the standard setting (``signoff sim signoff/column.toml offset --corner tt``,
schematic). In fast mode the bias turns on at 4h, after phi_r has opened, and with the top plate still
far below inp the whole tail current goes through the inp device: a nominal run shows inp falling
32 mV after the bias turns on. The size of that step follows the tail current, and the tail spreads
from 56 to 74 uA over eight mismatch samples of the bias cell alone (its 1 uA input branch is one
0.2u/1u unit). Making the input branch larger for matching slows the wake-up in proportion, since the
1 uA reference sets the diode's gm. The sequencer cannot enable the bias during phi_r in fast mode
without breaking the 300 ns wake-up limit. The row stays open with this analysis as its first attempt.

Bench reset level after raising the column current
--------------------------------------------------
When the bench pixel's column current went from 10 to 40 uA, its gate was set for 0.95 V at the
follower's source, but the 5 kOhm bus then drops 200 mV, so the column saw a reset level of 0.75 V and
signals down to 0.25 V. The standard staircase at tt went from 0.77 to 1.20 LSB with a bow (ends about
1.1 LSB low, middle about 0.9 LSB high) and 1.70 LSB at ff_hot. The gate is now set for 0.95 V on the
bus itself (2.316 V at tt, ``benches/stimulus.py``), as the specification's pixel has it.

Bench reset level at the slow and fast corners
----------------------------------------------
The pixel gate was fixed at the 2.316 V that gives 0.95 V on the bus at tt, so the column saw a reset
level of 0.906 V at ss_cold and 0.995 V at ff_hot, and the slow corner ran 45 mV easier than the
specification's pixel. Each column deck now sets the gate itself: the lead-in before the first
conversion stops the transient three times (0.4, 0.8 and 1.2 us), reads the bus and moves the gate by
a Newton step with the follower's gain, so the gate source is ``vgreset`` (a dc source that the deck
alters) with the signal steps in series. The staircases print the bus at every conversion's start as
``reset_v``, and the rows ``reset_level_std`` and ``reset_level_fast`` hold it to 0.95 V within 5 mV.
At tt the search leaves the gate at 2.31602 V and the bus 2 uV from 0.95 V (``signoff sim
signoff/column.toml fast_stair --corner tt``, schematic).

Fast half-scale pair about the nominal half scale
-------------------------------------------------
The two conversions that show the comparator awake after 20 us of idle sat one 8-bit LSB either side
of a nominal half scale written into the stimulus, and at tt they were 0.4 and 1.5 LSB from the real
transition. The fast staircase now starts with two probe conversions, four LSB either side of the
nominal half scale, and stops after the first strobe of each to read inp - top at the comparator. A
secant through the two gives the MSB transition, and b9's step on the top plate divided by 128 gives
the LSB. The pair's levels are then set through ``vpair`` (a dc source that the deck alters, gated
by a window with 5 ns edges). The post script finds the transition again from the probes' sampled
inputs and prints where each of the pair sits, in LSB of the staircase's own fit, and whether it fell
on the right side of the MSB. At tt the pair sat at -1.01 and +1.15 LSB and both read right
(``signoff sim signoff/column.toml fast_stair --corner tt``, schematic). Two probes close together
were tried first: the second step of a Newton search was only 1.9 mV, and the probe-to-probe
difference in inp (1.2 mV, from the bias cell's history) made the slope meaningless, so the probes
are now fixed and 8.8 mV apart.

First fast conversion after a long idle
---------------------------------------
With the probes in front of the staircase, the first conversion of the fast run read 1.17 LSB low at
tt, and the old staircase had its worst point on its first conversion as well (the zero-signal level,
-0.93 LSB). A scratch run of four fast conversions at one level showed inp - top at the first strobe
1.75 mV lower in the first conversion than in the three after it, which all agreed within 2 uV. The
cause is the tail node, which floats while the bias is off. From the operating point it sits at
0.40 V, and after a conversion the mirror leaves it near 0.02 V. During phi_r the inp device pulls
it up, and it reached 0.91 V at bias enable in the first conversion against 0.88 V later, so the
turn-on step that the tail couples into the floating C_R differed by about 28 mV of tail swing. In
the field the tail would drift back over a long idle (such as a frame's blanking), so the first row
after it would convert low. The standard mode is not affected, because its bias turns on while C_R is
still driven. The bias cell now has a tail clamp (0.15u/4u, gate on the inverted enable) that holds
the tail near gnd while the bias is off, and in fast mode sinks the few microamps that the inp device
passes during phi_r. Every turn-on then starts from the same tail voltage. In the same scratch run
with the present cells, the first conversion's inp - top differed from the later ones by 75 uV without
the clamp and by 9 uV with it, and inp before b9 sat 5.6 mV higher, because the tail now falls less
at turn-on. The clamp costs about 5 uA for the 150 ns of a fast phi_r and nothing in idle, where both
inputs are cleared.

Break-before-make from the level shifters alone
-----------------------------------------------
phi_r falls and phi_s rises on one clock edge, and the clear of C_R opens on the edge where R starts to
close, so the order rested on the level shifter opening a switch faster than it closes one: R off to S
on was 0.336 ns at tt and 0.339 ns at ff_hot, and clear off to R on 0.55 to 0.60 ns (``bbm`` bench,
schematic). A mismatch of the level shifters could take that. The column now has an interlock of kit
cells: switch R's control is an and2_1 of phi_r with a nor4_1 of the clear, and switch S's an and2_1 of
phi_s with a nor4_1 of R's control. Each nor4_1 has its inputs tied and a 0.18 pF cap_cmim on its
output, so it blocks a switch at once and releases it late through four PMOS in series. The least gap
is now 1.97 ns at ff_hot, 3.07 ns at tt and 5.61 ns at ss_cold, 2.87 to 5.52 ns at the four crossings,
and 2.99 ns in a 30-sample mismatch run at tt (``signoff sim signoff/column.toml bbm``, schematic). An
inv_1 charging 0.3 pF gave only 1.03 ns at ff_hot, so the delay uses the slow pull-up of the nor4_1.
With all four inputs of the second nor4_1 on phi_r its output sat high in idle and leaked 6.0 nA at
ff_hot. Two of its inputs are on the clear, which holds it low in idle, and the interlock adds 0.8 nA
(cell-only leakage run at ff, 85 C, 1.32 V).

Pedestal on the edge where S opens
----------------------------------
In standard mode the pedestal rose at 2h, the edge where phi_s ends, so which came first depended on
the corner. The sequencer now raises it with b9 at 3h, a half-cycle after both samplers have opened;
fast mode keeps 4h. The ``bbm`` bench checks the order of the edges (clear R, R on, R off, S on, S off,
pedestal) at every corner, each at least 1 ns after the one before. The old column broke four of them
at every corner, and a pedestal moved back to 2h breaks one: its plate crosses 30 mV 0.11 ns before S's
gate falls through 1.6 V. The bench looks for the pedestal at 30 mV after R's phase has ended, because
at 30 mV from t = 0 it caught the 34 mV bump of the plate when R closes.

Fast offset set by the bias turn-on kick, second attempt
--------------------------------------------------------
The reference branch of the bias mirror is now four 0.2u/1u units at 4 uA (ratios 2 and 15), with
source switches scaled to match. The fast tail's spread fell from 8.8 % to 3.7 % sigma/mean over 30
samples at tt (``signoff sim signoff/column.toml bias --corner tt``, schematic), and the wake from
about 100 ns to 28 to 32 ns at the three corners. With the landed preamplifier the fast offset sigma
went from 4.22 to 3.35 mV and the standard from 3.32 to 3.48 mV (``offset``, 30 samples at tt,
schematic). A fit of the two runs, sigma squared = 3.14^2 + (31.5 mV x spread)^2, puts the 4 mV limit at a
spread of 7.9 %, so the row ``bias_spread_fast`` asks for 6 %. The diode switches of the reference
are 0.3 um wide: they carry no dc current, and this keeps the ibias leakage at ff_hot at 0.49 nA.

The offset bench counted the fast pedestal as offset
----------------------------------------------------
Once the pedestal was driven at its real edge, the bench removed inp's step only inside the b9 window.
That held the pedestal in standard mode, where it rises with b9, but not in fast mode, where it rises at
4h with the bias, so the fast figure kept the pedestal's 37 mV. inp's step is now read from just before
b9, in a run at the same input whose pedestal is still low there, to just before the strobe. The fast
turn-on kick, which lands before b9, stays in the offset. The bench also bisects in six steps (0.78 mV)
in place of ten, and a sample takes 48 s in place of 132 s.

Preamplifier out of saturation at the hot, low-supply crossings
---------------------------------------------------------------
With rppd loads alone, the fixed 0.40 V drop left the self-cascoded pair about 50 mV from tail to
output at 85 C and 1.08 V with 1.0 V in, because the pair's Vgs falls to 0.30 to 0.36 V there and the
tail rises to 0.62 to 0.68 V. The gain was 0.55 / 1.09 at ff_hot_low, 0.08 / 0.23 at ff_hot_low_wcs and
1.86 / 2.42 at ss_hot_low (standard / fast, preamp bench at 1.0 V in, ``signoff sim
crossings/crossings.toml preamp``, schematic). A fixed or bled drop cannot suit both ss_cold and
ff_hot_low, because the pair's Vgs moves by 0.16 V between them and rppd by 10 %.

A second design put a symmetric PMOS load beside the resistors: a 36u/0.3u diode on each output and an
equal cross-coupled device that cancels its conductance, so the output common mode sits a PMOS Vsg
below vdd (following the pair's Vgs) and the rppd alone sets the gain. It reached a gain of 9.35 or
more at all seven corners, both settings, at 0.987 V and 1.0 V in, and lowered the noise estimate
to 0.147 LSB at tt. But the whole column's standard staircase at tt went from 0.51 to 2.47 LSB with a
bow, ends low and middle high, and the dark code fell from 94 to 63 (``signoff sim
signoff/column.toml std_stair --corner tt`` on two copies that differ only in the preamplifier,
schematic). A scratch transient that swept the top plate showed why. The conducting output is held
by its PMOS diode and moves about 0.05 V, while the other rises 0.3 V to vdd. The 12 fF cross caps
then no longer cancel the upper device's Cgd, and the top plate's charge departs from a straight
line by 6.5 to 7.4 fC over the input range, against 2.6 to 3.1 fC for the landed design.

Preamplifier linearity with a PMOS load
---------------------------------------
The load that met the gain rows at every crossing broke the staircase (see the preamplifier notes
above), so the preamplifier was drawn a third time, with the pair, the output caps and the cross caps
kept. Each output now has a PMOS current source (120u/0.3u) whose gate sits at ``mid``, and the rppd
loads run from each output to ``mid``. The PMOS pair is then a diode for the common mode alone: the
output common mode sits a PMOS Vsg below vdd and follows the pair's Vgs, while the resistors carry no
bias current and set the differential gain. When the pair is steered, both outputs swing alike about
``mid``, so the cross caps cancel the Miller charge again. Three steps were needed (scratch copies of the
standard staircase deck with only the preamplifier changed, and ``signoff sim signoff/column.toml
std_stair --corner tt``, schematic):

#. With 12 fF cross caps the staircase was 1.31 LSB with a bow. With the pair steered, ``ap`` floated on
   leakage with a microsecond time constant, and its excursion coupled through M8's gate into the top
   plate: the top plate's charge departed from a line by 4.6 fC in a 20 us sweep and 3.6 fC in an
   80 us sweep, so it depended on history.
#. A 200 kOhm rppd between ``an`` and ``ap`` made the charge static (1.8 fC): 0.72 LSB, with the ends
   now high and the middle low.
#. 774 kOhm between ``an`` and ``ap`` and 14 fF cross caps: 0.654 LSB at tt. The gain is 9.33 or more at
   the seven corners and crossings of the preamp bench, the noise estimate 0.171 LSB at tt, and ten
   mismatch samples at ff_hot_low show no hysteresis.

What is left is a weak bow from the gates' own capacitance against voltage, and it grows at the cold
corner: the standard staircase at ss_cold reads 1.25 LSB, ends high and middle low (``signoff run
signoff/column.toml``, schematic). R5 is 774 kOhm of rppd, about 3 mm of resistor and 40 % of the
preamplifier's area; rhigh would make it about five times shorter.

Drawing the core
----------------
The core cells are drawn by ``layout/sampler.tcl``, ``preamp.tcl`` and ``latch.tcl`` (procedures shared in ``layout/draw.tcl``) with the kit's Magic generators. These points cost a DRC or LVS
run each (``signoff run signoff/core.toml --only drc,lvs,pex``):

- ``flatten -nolabels`` also drops the top cell's own port labels, so the ports are recorded while
  drawing and labelled after flattening.
- With a via1 on the drain or source of a 0.3 um thin NMOS, the generator's Metal1 comes 0.16 um from
  the gate contact (M1.b, 0.18 um); and on a thin 0.5 um PMOS its Metal2 gate pad comes 0.12 um from the
  drain stubs (M2.b). The script puts its own vias further out, and gates leave on Metal1.
- Drain strips of small devices, short Metal2 stubs and 0.3 um via landings are under the minimum
  areas (M1.d, M2.d to M4.d): stubs grow away from the gate, and landings between stacked vias are
  0.4 um square.
- With one gate contact the generator shifts a device off its origin, so the script reads every
  terminal's position from the generated cell's labels.
- Magic writes rppd without its EXTBlock layer, so the build copies each rppd cell's pSD onto 111/0 with a
  short KLayout step. A ``preamp.mag`` left in the build folder was reloaded under a new drawing and gave an
  empty GDS, so the script deletes it first.
- rppd strings are straight segments, and the kit's model counts each bend's heads. The segment lengths
  (10 x 60.90, 2 x 70.50 and 34 x 88.31 um) are chosen so that each string has the schematic's
  resistance; the extracted gain is within 0.001 of the schematic's.

Latch extraction decided one way only
-------------------------------------
The first drawn latch passed DRC and LVS, but its extracted netlist decided the same way for -30, +30
and -30 mV in (``signoff sim signoff/core.toml latch_decision --corner tt``). Its Metal3 tracks of the
cross-coupled nets ran the full width, so one side's track lay over the other side's devices, and the
clock ran up the axis beside xb's track: da-xa was 5.33 fF against db-xb 3.54 fF, clk-xb 0.85 fF against
clk-xa 0.21 fF, and net totals were up to 2.8 fF apart, which is tens of mV of offset at a few fF a
node. Each half's tracks now stay over that half at the heights of its mirror, the cross-coupled nets
change sides in crossings at the axis (each net once on Metal4 and once on Metal3), and the clock rises
at 0.9 um either side of the axis. Mirrored nets now agree within 0.014 fF and clk's coupling to xa
and xb within 0.002 fF. The one-finger tail device still couples 0.065 fF more to da than to db. The
decision at 1 mV on the extraction takes 1.68 ns at tt, 2.76 ns at ss_cold and 1.27 ns at ff_hot
(schematic 0.77 and 1.24 ns), and the latch's remaining offset is 0.1 to 0.3 mV at tt.

Column decks four times slower on the extracted core
----------------------------------------------------
The first sign-off of the column on the drawn core ran each deck on the sign-off's own extraction, and
every staircase ran past its 20-minute limit, where the schematic's took 8 to 12 CPU-minutes; an offset
sample took 3.3 CPU-minutes in place of 48 s (``signoff run signoff/column.toml``). The preamplifier's
extraction has 169 transistor instances, one for each drawn finger (the input pair and self-cascodes 16
fingers a device, the PMOS loads 40, and their dummies), against 15 instances with ng in the schematic,
and each is one PSP evaluation a time step. The column now simulates the sign-off's extraction
(``signoff extract signoff/core.toml``) with each transistor's parallel fingers merged into one
instance with m and the mean of the fingers' junction areas and perimeters (``make extract``,
``layout/extracted.py``): 83 instances, every coupling capacitor kept. Magic's own ``ext2spice merge``
was tried first and not kept: it sums the areas onto one finger, which m then multiplies again. The
merged preamplifier gives the same gains as the unmerged one to five digits at tt (14.665 and 14.940,
``preamp`` bench), and the kit's mismatch model scales each instance's threshold spread with
1/sqrt(m W L), so a merged device draws the spread of its fingers together. A standard staircase at tt
then takes 11 CPU-minutes.

The assembled core's decision remembered the conversion before
----------------------------------------------------------------
The first deck of the core alone (``benches/core/core_decision.sp``) kept its bench tail on throughout,
found the trip point by bisection over one-conversion runs and then converted d_trip + 0.27 mV, d_trip
- 0.27 mV and d_trip + 0.27 mV in one run: the third decision came out 0 (``signoff sim
signoff/core.toml core_decision --corner tt``, merged extraction). The trip point lay at d = -10.6 mV
of pixel difference, with inp - top 0.06 mV at the strobe, and the same d gave inp - top 0.53 mV
lower in the third conversion than in the first (a copy of the run folder's deck, inputs saved). With the
pair biased while S sampled, the top plate's rise pulled the tail and the floating C_R after it, and how
far depended on where the preamplifier's inner nodes stood when the clears opened: the tail node was at
51 mV and an at 125 mV from the operating point in the first conversion, 139 and 513 mV after one, since
they float with the pair off and do not return within the clear. Holding the bench mirror off until S has
opened, as the column's bias is, brought the trip point to d = -8.8 mV and the first-to-later difference
to 0.38 mV, still more than the half LSB. Every run of the deck now converts d = 0 first and judges only
the conversions after it, so the bisection and the decisions see the same history: q is right at all
three decisions, the 0.27 mV steps reach the comparator as +243 and -265 uV, and the deck takes 1.3
CPU-minutes. The column's first conversion of a run has the same start from the operating point.

Control lines of the core's deck
--------------------------------
In the same deck, ``let wrong = (q_1 < half) + ...`` left no figure: ngspice reads ``<`` and ``>`` on a
control line as redirection, outside ``if``. It now compares with ``lt`` and ``gt``. The trip point,
computed with ``let`` before the last ``tran``, was gone after it, since each ``tran`` makes a new plot;
it is carried in a ``set`` string, as the offset bench carries its results in the constant plot.

Probes into the flat core
-------------------------
Once the column simulated the core's flat extraction, the break-before-make bench's probes
``v(xana.xcore.xsr.gate)`` found no vector (ngspice on a copy of the run folder's deck): the sign-off
renames a drawn cell's inner nets (x1/n to x1_n) only in probes that start at the cell's instance, and
here the core sits inside ``column_analog``. The bench now probes ``xana.xcore.xsr_gate`` and
``xss_gate``, the extraction's names, and gives 3.17 ns at tt (``signoff sim signoff/column.toml bbm
--corner tt``). A deck that reaches the core through ``spice/column.spice`` needs no other change: the
sign-off takes a listed cell's ``.subckt`` out of a deck and what it includes, and simulates the cell's
own netlist. The model's command benches build their decks themselves, so they no longer include
``spice/core.spice``, and ``spice/column.spice`` no longer includes it either: ngspice keeps the first of
two definitions of a subcircuit without a word, so the agreement bench's staircase, which reads
``column.spice`` in after the sign-off's cells, would otherwise have rested on the order of the files.

The offset figure mixed the two settings
----------------------------------------
The offset bench gave, for each sample, whichever setting's offset was larger in magnitude. On the
extracted core at tt (30 samples) the standard setting's offset was -3.85 mV mean and 1.98 mV sigma
and the fast setting's +11.92 mV mean and 2.03 mV sigma, so in most samples the fast one was taken, in
a few the standard one, and the sigma of that mixture was 4.11 mV: the 15.8 mV between the two means,
not a spread. The specification's figure is now the fast setting's offset, the one with the bias
turn-on kick in it, and the standard setting keeps its own row (``offset_std_sigma``) under the same
limit. The fast setting's mean offset, +11.9 mV, is a systematic shift of the dark code, which the
rows ``fast_dark_range`` and ``fast_bright_range`` hold.

Idle current through the tail clamp
-----------------------------------
On the extracted core the idle row read 162.9 nA at ff_hot against 100 (``signoff run
signoff/column.toml``). A copy of the idle deck with a zero-volt source in each cell's vdd put 82.5 nA
in the preamplifier, 18.7 nA in the bank's kit inverters, 6.7 nA in the bias, 4.8 nA in the latch, 1.7 nA
in C_R's pedestal driver and the rest in the kit cells between logic and analog. In idle both inputs are
cleared to gnd and the tail clamp held the tail at 7.6 mV, so the input pair (80 um of 0.18 um NMOS
a side with its self-cascodes) sat at Vgs = -7.6 mV and passed its off current from the PMOS loads,
whose gates follow the outputs, through the clamp. The clamp now pulls the tail to gnd through a
diode-connected NMOS (0.15u/1u). In idle the tail then rests some 70 mV up, where the pair's leakage
equals the diode's, and the preamplifier draws 2.7 nA; a 0.15u/4u diode gave 1.6 nA. The column's idle
current is 82.0 nA at ff_hot (``signoff sim signoff/column.toml idle --corner ff_hot``, extracted core).
During fast phi_r the tail now sits a diode drop higher, and the fast setting's mean offset rose from
+11.9 to +14.9 mV and its sigma from 2.03 to 2.23 mV (``offset``, 30 samples at tt); the standard setting
moved from -3.85 to -4.05 mV and from 1.98 to 2.04 mV.

Sampling with the comparator on
-------------------------------
On the extracted core the standard staircase's zero-signal code was 82 at tt, 112 at ss_cold and 78 at
ff_hot, the 0.5 V code at ss_cold was 5.7 LSB short of the range's edge at 3 sigma of offset (row
``bright_range``), and the fast staircase at ss_cold read 1.10 LSB against 1 (``signoff run
signoff/column.toml``). A copy of the standard staircase deck at ss_cold, run by hand for one conversion
with the preamplifier's nodes saved, showed the cause. The standard bias came on with phi_r, while the top
plate was cleared to gnd, so the whole tail went through the inp device, whose drain fell to 0.31 V with
its source at 0.31 V: deep triode. When S then sampled and the top plate rose to 0.95 V, the tail rose by
190 mV and the drain by 240 mV, and the floating C_R rose 21.6 mV with them through the device's channel
capacitance. The step depends on how far into triode the device goes, so on the corner. The fast mode has
the same mechanism at its bias turn-on, which lands while S samples.

A first change, the tail clamp straight to gnd again in place of its diode, left the fast staircase at
ss_cold at 1.06 LSB (``signoff sim signoff/column.toml fast_stair --corner ss_cold`` on a scratch copy),
so the diode was not the cause. The sequencer now enables the bias only once both samplers have opened:
at 2h in standard mode, as S opens, and at 7h in fast mode, a half-cycle after S has opened. The turn-on
then lands on two floating inputs, and C_R is no longer held while the pair's state changes under it.
With the fast bias at 7h and b9 at 8h the comparator had 100 ns to wake; the fast conversion now takes
one half-cycle more, b9 at 9h and the first strobe at 10h, 150 ns after bias enable, and lasts 1.27 us
against the specification's 1.3 us. (The half-scale pair after 20 us of idle read one code wrong at
ss_cold with either wake; see "First fast decision after 20 us of idle".) On the scratch copy with bias at 2h and 7h (before the extra
half-cycle) the standard staircase read 0.47 LSB at tt and 0.71 LSB at ss_cold, zero-signal codes 75
and 74, and the fast one 0.63 LSB at ss_cold.

Operating point of the fast staircase at tt
-------------------------------------------
On the extracted core the fast staircase deck at tt failed its operating point (gmin and source
stepping both failed), and ngspice went on with a broken lead-in. An operating point of the same deck
converged with ``.option rshunt=1e12``, which both staircase decks now set: 1 TOhm from every node to gnd,
about 1 pA a node.

First fast decision after 20 us of idle
---------------------------------------
With the bias enabled after both samples, the fast half-scale pair at ss_cold read one code wrong: the
conversion one LSB below the MSB transition read 128 (``fast_half_pair``, ``signoff run
signoff/column.toml``, extracted core). Two things add up. The probe conversions place the pair from inp - top just
before the first strobe, which leaves out the comparator's own offset at that strobe, about 3 mV at
ss_cold, so the pair sat at -0.74 and +1.39 LSB about the transition of the staircase's best-fit line.
And the first decision after a long idle moves: a hand-run copy of the fast staircase deck at ss_cold with
the preamplifier's nodes saved shows the outputs' midpoint (the PMOS loads' gate) at 0.80 V just before
bias enable after 20 us of idle, against 0.77 V after the 150 ns gap of the staircase, because with the
bias off only the few microamps of the tail clamp set the outputs, and they drift for microseconds. The
first strobe, 150 ns later, finds the midpoint settled (0.632 V in every conversion), but the inputs have
taken the outputs' different swing through the pair's capacitances. Runs at ss_cold, 64-unit pedestal:

- bias at 4h, while S samples (the first design): pair right (-1.14 and +1.29 LSB), but the fast staircase
  at 1.10 LSB and the standard one 5.7 LSB short of its range (above);
- bias after both samples, at 7h with b9 at 8h (100 ns of wake): pair -0.75 and +1.39 LSB, one wrong;
- the same with b9 at 9h (150 ns of wake): -0.74 and +1.39 LSB, one wrong;
- that, with two more hard tail clamps (0.15u/4u) on while either sampler conducts, so that the pair
  passes a few microamps through its loads in every conversion: -1.66 and +0.96 LSB, one wrong the other
  way, and 1.66 LSB apart, past the 1.5 of ``fast_half_pair_near``; not kept.

With the pedestal at 48 units (next note) the pair reads right at all three corners, at -0.83 and +1.32
LSB at ss_cold. The movement after a long idle is still there, and the least gap, 0.83 LSB, is the
margin that is left. A bias that keeps the loads' midpoint at its working level in idle would remove it.

Pedestal of 48 units
--------------------
Once the bias came on after both samples, the kick no longer lowered the codes, and with the 64-unit
pedestal the zero-signal codes rose to 75 (standard) and 19 (fast); the fast 0.5 V code at ff_hot was
then 2.5 LSB from the top of the range at 3 sigma of offset (``fast_bright_range``), against 13.5 LSB at
the dark end. With 48 units (about 28 mV) both modes are centred: a dark pixel reads code 58 to 60 in
standard mode and 14 to 15 in fast mode, and the margins at 3 sigma of the specification's 4 mV are 36 to
38 LSB (dark) and 23 to 40 LSB (bright) in standard mode, 8.5 to 9.5 and 6.5 to 10.5 LSB in fast mode
(``signoff run signoff/column.toml``, extracted core). The preamplifier and noise benches now run at the
common mode that this gives, 0.978 V, and at 1.0 V, and the bias bench at 0.978 V.

CI's CPU-minutes read zero
--------------------------
``.ci/run`` printed "0.0 CPU-minutes" on a clean clone after 885 s of work on 8 cores: it ran the shell's
``times`` inside a command substitution, a subshell with no children of its own. It now writes ``times``
from its own shell to a file and parses that, and fails when the figure cannot be read or reads zero.

CI's CPU time on the edge of its budget
---------------------------------------
Four runs of ``.ci/run`` on clean clones of nearly the same commit gave the column's benches 109.9,
156.0, 150.1 and 146.8 CPU-minutes: the same deck (the standard staircase at tt) took 266 s in the first
and 398 s in the second, so the machine's speed moved by some 40 % between runs. Against the budget of
150 CPU-minutes for the whole of CI: the offset bench now bisects in five steps (1.56 mV, a rounding that
only widens the sigma: 2.14 to 2.18 mV at the fast setting), and the bench stops its clock in the fast
staircase's two 20 us idles through a kit and2 (the column's analog part sees no clock, and the codes
came out the same; 93 000 to 80 000 time points at tt). A largest time step of 10 ns in place of 5 ns
for the standard staircase saved no time and was not kept. The last run took 148.3 CPU-minutes and
1249 s; the model and agree benches, with their budget of 190, will need the offset bench's runs cut
further.

The offset bench's first run, at d = 0.29 V, only centred the bisection's 50 mV window, and its
estimate moved by less than 1 mV from sample to sample; the flip points of 30 samples lay between
240.8 and 250.6 mV at both settings. The bisection now starts from a fixed 25 mV window about 246 mV
and takes four steps to the same 1.56 mV, so a sample takes eight full runs in place of twelve: 34.1
CPU-minutes for the 30 samples against about 58 before (``signoff sim signoff/column.toml offset
--corner tt``, extracted core), with sigmas of 2.20 mV (fast) and 2.04 mV (standard) and every flip
7.8 mV or more inside the window (row ``offset_found``). A clean-clone ``.ci/run`` with the sequencer's
bench and flow added then took 93.6 CPU-minutes and 846 s (its standard staircase at tt took 346 s,
for comparison with the runs above). With the model and agree benches and the model's planted fault as well, a clean-clone
``.ci/run`` took 122.7 CPU-minutes and 1120 s (standard staircase at tt 318 s): offset 32.1, fast
staircase 28.4, agree 15.9, standard staircase 15.9, break-before-make 7.5, model 4.6 (and as much again
under its fault, in the faults check's 155 s), the rest 11.8, against the budget of 190. The next clean-clone run, on the commit that followed with the documents only changed, gave the
same figures in 116.8 CPU-minutes and 1067 s.

Sequencer benches
-----------------
Verilator's ``-Wall`` rejected the reference model for blocking assignments in its edge-triggered
process and for variables given a value at declaration and later assigned (BLKSEQ, PROCASSINIT),
which is how a behavioural model is written. Those two warnings are turned off in the model's file
alone, and the RTL and testbench compile under the full ``-Wall``. A loop temporary in the model's
output decoder was inferred as a latch, and it is now assigned first.

The RTL has no timescale, so Verilator warned about modules with and without one, and Icarus about a
module with no time unit. Verilator now gets ``--timescale 1ns/1ps`` and Icarus ``-Wno-timescale``.
The RTL is unchanged.

The first count of starts right after done came out as 977 of 1000 conversions, because done stays
high while idle and every start after a finished conversion counted. It now counts only a start taken
on the rising edge right after the edge where done rose (678).

The run length was first a local parameter, so the tests could not shorten it. The number of
conversions is now a parameter, and every least count scales with it.

Sequencer flow
--------------
* At 55 % utilization with 100 um between clock buffers, the tree's root buffer drove 16
  branches, one max fanout violation. The slack was met and routing was clean. At 40 % the same
  root drove exactly 8. The fix was CTS_BUF_DISTANCE of 60 um, which gives the tree one more
  level (three buffers from clk to every register, ahead of a falling-edge register's own
  inverter) and no violation.
* The first settings (40 % utilization) gave a die of 191.32 um square for the same 11082
  um\ :sup:`2` of cells, because the power rings' fixed margin of 17.5 um on each side dominates
  at this size. With 55 % the die shrank to 168.31 um and the CPU time fell by about 10 %.

Error and noise model
---------------------
**Sampling states held by sources.** The first model took Q_T and Q_I from the comparator alone, both
inputs held by sources, the top plate stepped through the signal levels with the bias off. It read one to
two codes high on the bright half of the staircase at tt (three of the eight levels two codes above the
transistors). A run of the column's analog part with all bits set at once showed the model 0.4 mV low
on top at a 0.45 V signal. Two things were missing: with the bias off the preamplifier's inner nodes
settle over hundreds of nanoseconds, so the state in which S opens depends on the column's own timing,
and a floating inp moves with the bus and the top plate while S samples, which a source on inp hides.
Holding the same devices by sources along the voltages that the floating run had gave the floating
run's charge to 0.01 fC, so the block run now floats both inputs on capacitors of the bank's and C_R's
size and goes through the column's own sequence at each level.

**Charge from integrated currents.** ``meas ... integ`` of a source's current read 0.35 % low against a
known capacitor, because it integrates by trapezoids what gear integration computed. The decks now feed
the current into a 0.1 pF meter capacitor, which the same integration method charges, and which read the
known capacitor exactly.

**Meters that broke the transient.** A 0 V source with a current-controlled meter on inp stopped with
"timestep too small" at the sampling edges; a 1 Ohm sense resistor took seven times the iterations. The
inputs are now held through 1 kOhm, whose current a voltage-controlled meter integrates.

**Offset bisection with short resets.** With 7 ns strobes and 13 ns of reset, the bisection landed up to
1 mV away from its value with 500 ns strobes, towards the last decisions. The strobes are now 20 ns high
every 60 ns, within 0.03 mV of the 1 us period.

**Memory in the transistor column.** The same 285 mV input converts to 583 as the first conversion of a
run and to 582 after a conversion at 214 mV (one-conversion copies of the staircase deck at tt, extracted
core). In the same copies, with the inputs saved, both comparator inputs sit 4 to 5 mV below the decision
state of the model's block run by the last decisions, after the first trials have steered the pair hard
for a microsecond each, and inp - top there is 0.1 mV (tt) and 0.2 mV (ff_hot) below the model's. The model
has neither effect, so the agreement figure carries them: at ff_hot seven of the eight model codes are one
above the transistors', and a second code of difference would fail the row.

Layout split into one script a block
------------------------------------
The drawn cells first came from one Magic script. Split into one script a cell, run one after the
other in ``build/layout``, the sampler's and the latch's generated devices took the same cell names
(``sg13_lv_pmos_HPG4Y6`` in both), because every script seeds Magic's name generator alike and each
writes its devices' ``.mag`` files beside it. ``make layout`` now runs each script in a folder of its
own (``build/layout/work/CELL``) and moves the cell's GDS up; the three GDS files are the same,
shape for shape, as before the split.

Reset race of the both-edge registers
-------------------------------------
The reset test could not see the race that the review found (a both-edge pair at (1, 1) pulses its
XOR while its two clears land): in RTL both clears land in the same instant, and on the routed
netlist with the slow corner's cell delays the old RTL gave no pulse either, because the XOR's delay
swallows a skew of a few picoseconds. The outputs are now gated by the synchronised reset after their
XOR, and the tests make the race in an RTL copy whose falling-edge flops clear 1 ns late: with
phi_r's gate removed the test counts phi_r's pulses, with the gates in place none
(``tests/test_logic.py``).

Delays of the routed netlist in Icarus
--------------------------------------
Icarus refused OpenSTA's SDF as written: it cannot place INTERCONNECT entries between the flow's
escaped instance names, reads no COND entry, and has no typical value in a min::max triple, and after
the first errors it annotated nothing. ``flow/gate_reset.py`` keeps each cell's unconditional IOPATH
delays with the corner's value as the typical one; the outputs then move 1.2 to 1.3 ns after their
clock edge, where with no SDF they moved in the same instant.

A failing command bench gives no value
--------------------------------------
With the bench and the reset test stopping with an error on a failure, the planted fault
``fast_bias_late`` was no longer caught: the sign-off took the command's error as a run that gave no
value (``signoff run`` on a configuration with the logic bench and the fault alone: "1 of 1 runs gave
no value"), and a fault must move a row from pass to fail. The sign-off now runs ``make -s logic
LOGIC_FLAGS=+figures``, with which the benches print their figures and leave them to the rows, while
``make logic`` by hand stops with an error; a run that could not finish stops either way.

Bias layout
-----------
**The kit's gate bar on narrow fingers.** The bias cell's mirror units are 0.2u/1u fingers. With the
generator's ``conn_gates 1`` their Metal1 gate bar runs 0.16 um from the source and drain contacts'
Metal1, and KLayout's deck counted 96 violations of M1.b (0.18 um), one at each strip
(``signoff run signoff/core.toml --only drc,lvs``); the 0.3u fingers of the switches leave 0.21 um and
passed. Each mirror finger now keeps its own gate contact, and a Metal1 tab takes it 0.45 um out to a
gate line beside the row; at 0.35 um the contacts' own Metal1, wider than the tab, left a 0.17 um notch
against the line.

**Stacked switches drawn finger by finger.** The source switches of each mirror device are two
stacked devices (M12 over M22, M13 over M23, M14 over M24). They were first drawn with each
finger's middle strip joined straight to the finger above, which LVS read as 64 separate series
pairs, each with its own middle node, in place of two parallel devices in series: 77 NMOS against
19 in the schematic. A Metal2 track now joins the middle strips of each pair, as the schematic's t1,
t8 and t9 nets.

Planted bias fault once the bias was drawn
------------------------------------------
The planted fault ``bias_fast_on_en`` patched only the bias schematic (the fast switches' gates on en
in place of hien). Once the column simulated the bias's extraction, the patched schematic no longer
matched the layout (LVS: port en lacks 2 gates, hien unmatched), so ``make extract`` stopped; with the
old build of ``make netlist`` the column would have simulated the unpatched extraction and the
standard tail stayed at 8.45 uA, not caught. The patch now makes the same slip in the layout script
(the pair's gate vertical rises to the en track: one entry of its list of switch gates) and is built
with ``make netlist layout extract``: LVS matches and the bias bench reads a standard tail of 62.4 uA
at tt against the row's 6.8 to 9.2 (``signoff sim signoff/column.toml bias --corner tt --samples 0``
on a copy with the patch, extracted bias).

Standard staircase after the drawn core and bias
------------------------------------------------
With the drawn core, the drawn bias cell, the own plate-driver inverters and the standard bias at 3h
together, the standard staircase's worst error rose from 0.47/0.79/0.64 LSB to 0.76/0.79/1.08 LSB
(tt/ss_cold/ff_hot, ``.ci/run`` on a clean clone), although the drawn core alone gave 0.21 LSB at tt
and the own inverters alone 0.47 LSB. At tt the codes are those of before but for three that moved by
one (970 to 969, 842 to 841, 452 to 451), and one integer code moved by one moves the worst distance
from the best-fit line by about half an LSB. The bias's move from 2h to 3h does not cause it: the same
column with the bias at 2h read the same eight codes and 0.759 LSB (``signoff sim signoff/column.toml
std_stair --corner tt`` on a copy). The row's limit of 1.5 LSB holds with 0.42 LSB to spare at ff_hot;
the cause was not looked for further. The bias at 3h saves 5.2 pJ a standard conversion (124.6 against
129.9 pJ at tt), and the standard offset's mean moved from -1.2 to -4.8 mV, because the turn-on kick
now lands with both samples held, as in fast mode.

The model's sampling run still enables the bias as S opens (2h), where the column now enables it with
b9 (3h). A copy of the model with its bias at 3h gave an agreement residual of 0.470 LSB against 0.449
at tt (``signoff sim signoff/column.toml model agree --corner tt``), no closer, so the run was left as it
is; its schedule and the column's differ in that one edge.

CI's time with the drawn core and the repairs
---------------------------------------------
The clean-clone ``.ci/run`` with the drawn core and bias cell, the six-step offset bisection and the
staircase's three mismatch samples passed (SIGNOFF PASS on both configurations) in 203.4 CPU-minutes
and 2341 s of wall time, against the 150 CPU-minutes and 20 minutes aimed at. Another full column run
shared the machine's 8 cores for much of it, and every bench's CPU time rose with it: the standard
staircase took 6.7 to 9.0 CPU-minutes a run against the 5.1 that the same deck took alone, and the
offset bench 2.4 a sample against 1.35 in a run beside lighter load. The budget is not shown to hold.

Preamplifier drawn as its own mirror image
------------------------------------------
**Unshielded, unmirrored tracks.** The preamplifier's inp and inn tracks (Metal2) ran side by side over
the cell's 64 um at 0.25 um, and its columns (A B B A A B B A) and tracks were not mirror images, with
R3/R4, the switch and the mid risers on one side. The core's extraction put 12.93 fF between inp and
top, and mirror couplings differed by up to 95 % (outn-ap 8.08 fF against outp-an 0.43 fF, tail-an
11.60 against tail-ap 5.37 fF; RV33, RV34). A version of the cell was drawn as the mirror image of
itself with the two sides' nets exchanged (it is not in the design: see "The mirrored preamplifier and
the first conversion after an idle" below): columns D A B B A | B A A B D in the pair rows and A B B A | B A A B in the loads,
the halves 0.8 um apart at the axis; each pair's tracks cross there (one net jogs on Metal2, the other
goes over on Metal3, the roles alternating between the rows so that each net has one of each); a gnd
track runs between inp and inn, with inp over the axis on Metal3 and inn under it on Metal1; R1 and R2
are one 20-segment string with mid tapped at the axis (no current flows in them while outn equals outp,
so their match sets no offset), R3 and R4 stand at the two ends of the row and the switch at the axis.
From layout/couplings.py on the core's merged extraction (``signoff sim signoff/core.toml couplings
--corner tt``, extracted layout): inp-top 12.93 to 0.75 fF; the worst mirror-coupling difference 94.7
to 2.97 % (an and ap to the resistor strings' inner nodes, 0.238 against 0.245 fF); outn and outp
carry 55.97 and 56.01 fF of wiring, against 66.65 and 57.75. DRC and LVS clean, areas as before.

**The gate straps.** With the gnd track in, inp-top still read 0.91 fF: each column's gate strap
(Metal1, 0.5 um wide), which joins its two rows, passes under the other input's track. Straps and input
tracks 0.2 um wide took it to 0.75 fF.

**Magic's couplings of a mirror image.** On the mirrored core, bus-an read 0.140 fF and bus-ap 0.151
fF. The core flipped about its axis in KLayout and extracted again (``signoff extract signoff/core.toml
-D core_netlist= core``) gave the same figures to the same nets: the 0.011 fF difference follows the
nets in Magic's extraction, not the drawing. The measurement compares couplings whose larger side is
0.2 fF or more (where 5 % is 0.01 fF), and each pair's totals.

**What the column's benches saw.** At tt on the merged extraction, before and after: the preamp bench
(a DC sweep) read the same gains to five digits, 14.649 (standard) and 14.905 V/V (fast), 13.503 and
12.168 at 1.08 V (``signoff sim signoff/column.toml preamp --corner tt``); the polarity bench's b9 step
on top rose from 277.61 to 278.12 mV, its ratio to the whole step from 0.49977 to 0.50001, and the
comparator's decisions stayed right (``signoff sim signoff/column.toml polarity --corner tt``).

Fill keep-outs over the comparator
----------------------------------
The kit's per-layer keep-outs (datatype 23 of Activ, GatPoly, Metal1 to Metal5 and TopMetal1 and 2),
written into the GDS by KLayout after Magic over the preamplifier, latch and samplers, broke the
sign-off's extraction. With Activ's, LVS lost every rppd (``signoff run signoff/core.toml --only
drc,lvs``): Magic reads 1/23 onto its active plane, where it replaces poly and rppd. With the device
layers cut out of it LVS passed, but the couplings fell: inp-top 0.75 to 0.08 fF with all the layers,
0.69 fF with Activ's alone, and the imbalance 2.97 to 2.02 % with GatPoly's alone, since Magic takes
the keep-outs for material of its planes. Magic cannot paint them either: its obstruction types give
way to the metal, and over diffusion or poly they replace the device. The cells now carry Magic's
fillblock type, which it writes as the kit's NoMetFiller (160/0): the kit's filler leaves Metal1 to
Metal5 and TopMetal1 and 2 empty under it, and the extraction's figures are those without it. Activ
and GatPoly fill are not kept out (signoff/pending).

Antenna deck as a command bench
-------------------------------
The kit's KLayout antenna deck (layout/antenna.py, one thread, 14 s for the five cells) reads 0 on the
samplers, preamplifier, latch, bias cell and core; a 0.13 x 0.5 um gate on a 20 um Metal1 plate,
drawn by its test, reads 7 (the cumulative rule of each metal). As a command bench of the core's
configuration it first failed to run ("bench antenna needs cell"), then with the cells listed gave no
value ("the command of bench antenna never read $SIGNOFF_NETLIST"). The script now takes the cells it
judges from the subcircuits of $SIGNOFF_NETLIST, and a listed cell with no GDS is an error.

Break-before-make from the sequencer
------------------------------------
The ``bbm`` deck drove the column's analog part from PWL copies of the schedule, so the gap between S
opening and the bias starting held whatever the copy said: with the standard bias put back on the
edge where S opens in the RTL and in the reference model alike, ``make logic`` and the edge order both
read 0 (RV31). The deck now runs the whole column, its sequencer's RTL in d_cosim driven by a bench
clock, reset and start through the bench's kit buffers, fast then standard mode up to b9. The reset
is released before the clock's first edge and the start taken at its third, with the lead-in's two
cycles at the fast rate in both modes, since nothing in the column moves under reset. A run of both
modes first took 31 to 37 CPU-seconds at tt against about 20 for the PWL deck (2076 accepted and 730
rejected time points in fast mode, 1650 and 510 in standard): ngspice had lowered trtol from 7 to 1
for the whole circuit because it holds XSPICE devices. With ``set xtrtol=7`` a run takes 21
CPU-seconds and every gap moves by 0.007 ns or less. A 2 ns largest step in fast mode gave the same
gaps as 1 ns within 0.001 ns.

A switch's off edge was taken at 1.6 V on its gate for every switch, while S holds about 0.66 V and
conducts down to about 1.3 V. Each switch edge is now taken at a threshold above the level the switch
holds: three copies of the switch in the deck (4u/0.45u hv NMOS, body at gnd, 50 mV across), their
gates ramped down over the run, give the gate voltage at which each carries 100 nA W/L with its source
at the reset level, at the signal level and at gnd. At tt the thresholds are 0.80 V (R holding 0.95
V), 0.75 V (S holding 0.66 V) and 0.61 V (from a cleared plate); 0.90, 0.85 and 0.71 V at ss_cold;
0.70, 0.65 and 0.50 V at ff_hot. The least gap is then 3.17 ns at tt, 5.86 at ss_cold and 1.96 at
ff_hot (``signoff sim signoff/column.toml bbm --corner tt,ss_cold,ff_hot --samples 0``, extracted core
and bias), and 3.07 ns over 30 mismatch samples at tt. S off to bias_en at the bias cell: 499.7 ns
(standard) and 49.7 ns (fast) at tt. With the standard bias moved to 2h in the RTL, the same deck read
the tail starting 0.31 ns before S was off, and edge_order 1 (a copy, not committed).

Reset test's watch after release
--------------------------------
The reset test stopped watching at each release and ran six edges unchecked, so a copy that closes
sampler R for one clock at every release read no pulse (RV32). The watch now runs from each release
to the next start. The first attempt followed each of the 50 resets with a conversion of known
decisions, and the test that plants a 1 ns late clear with phi_r's gate removed then passed: a whole
conversion leaves phi_r's both-edge pair at (1, 1), the next start turns it to (0, 1) and then (0, 0),
and a pair at (0, 0) cannot pulse when its clears race. The 50 resets now run twice, the first round
as before (pairs left at (0, 0) by the release meet the reset at (1, 1)) and the second with a
conversion of known decisions after each release.

CI's time: the offset bench and the staircases
----------------------------------------------
The offset bench ran thirteen transients a sample from t = 0: six steps of a bisection of d at each
setting, each a whole phase sequence to the first strobe, and one run with the pedestal held low. It
now samples once a setting and lets the comparator decide trials as a conversion does: b9 alone at the
first strobe, then b5 to b0 one a clock period, each kept on q = 1 and cleared with the next trial's
edge on q = 0, over a window of 63 LSB (34 mV) below d = 261 mV. A second transient is the fine step:
d moved by half the last interval toward its other end, b9 alone at the first strobe and the last
trial's bits at the second, so the last step is half an LSB (0.22 to 0.33 mV over the 30 samples).
Priced at tt without mismatch (``rusage`` in a copy of the deck): the successive approximation's
8.55 us of standard mode took 14.8 CPU-seconds (1.7 a microsecond), the fine step's 2.55 us 6.6; fast
mode, whose largest step is 2 ns, 15.4 s for 1.25 us and 7.8 s for 0.65 us; the run with the pedestal
held low 7.0 s; 52 s a sample in all, where the bisection took 104 s. A largest step of 25 ns
(standard) and 5 ns (fast) saved a tenth of the iterations and moved the offsets by 0.02 mV: not kept.
On the same 30 samples at tt (``signoff sim signoff/column.toml offset --corner tt --samples 30``,
old and new deck, two at a time): standard mean -4.836 and sigma 2.527 mV before, -4.702 and 2.502
now; fast 8.533 and 2.581 before, 8.742 and 2.535 now; every sample's flip 8.6 mV or more inside the
window; 29.6 CPU-minutes against 51.2. The per-sample differences have a spread of 0.14 mV, the two
benches' roundings together, about a mean of +0.13 mV (standard) and +0.21 mV (fast), at most 0.36 and
0.46 mV. That mean is the first strobe's lower threshold: the bisection decided everything at the first
strobe, the new bench decides at the second and later ones, as a conversion decides all its bits but
b9. A sampled d 9.5 mV lower (251.5 mV, the bits then making up less of the window) moved the offsets
by 0.02 and 0.03 mV (tt without mismatch), so the level is not the cause. A first version took the
fine step at the first strobe: it fell below the middle of the interval in 13 of 18 samples, against 31
of 60 at the second strobe, so every decision of the interval is now taken at the second strobe or
later.

The bisection's deck carried a latent fault: ``let ped_early[$mode] = t_ped_now < t_look_before``.
In ngspice's control language ``<`` and ``>`` on a ``let`` line redirect (the log said
"t_look_before: No such file or directory"), so the line did nothing, and ``ped_early`` kept the
values 0 and 1 that ``vector(2)`` starts with, by chance the right ones. The new deck writes ``lt`` and
``gt``, and starts its vectors at zero (``vector(n) * 0``); a known-answer test
(``tests/test_offset_deck.py``) runs the deck on an ideal stand-in of the column with unequal offsets
of opposite sign at the two settings and a 5 mV pedestal, which the run with the pedestal held low must
remove in fast mode. In the stand-in, a comparator B-source with ``{fast ? off_fast : off_std}`` in its
expression read inp - top as zero inside the subcircuit; a parameter computed at the top level serves.

A PWL source altered while a transient is paused keeps the breakpoints it had: a trial bit's new
falling edge was then crossed in one 10 ns step, not 0.5 ns. Each bit's source is given its falling
edge's times from the start, at the level it holds, and the decision sets only the level after it.

The staircases hold the sequencer in XSPICE (d_cosim and its bridges), and ngspice then lowers trtol
from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). ``set xtrtol=7`` in
the probe keeps the default: the standard staircase at tt took 234.5 s of analysis against 343.4 with
the same codes (59, 969, 190, 841, 321, 712, 451, 582) and worst error (0.7589 against 0.7591 LSB).
In the fast staircase with trtol at 7 the two 20 us idles still cost 53 and 38 s of its 364 s: the
bench's clock gate held the column's clock low, but the clock source's own edges every 50 ns are
breakpoints, and the simulator stepped at about 2.2 ns through the idle (``rusage`` at stops in a copy
of the deck). The stimulus now gives the clock source no edge
from the gate's stop to its restart (benches/stimulus.py). With both, the fast staircase at tt took
296.9 s against 691.5, with the same twelve codes, worst error 0.3672 against 0.3662 LSB and the
half-scale pair at -1.270 and +0.839 LSB against -1.268 and +0.840 (``signoff sim
signoff/column.toml fast_stair --corner tt``). At ff_hot the fast staircase took 324.3 s against 559.4 with the
same twelve codes, worst error 0.629 against 0.617 LSB (the sampled inputs moved by about 0.03 mV) and
the pair at -0.993 and +1.070 LSB against -0.985 and +1.075 (the old deck from a copy, ``signoff sim
... --corner ff_hot``); at ss_cold it took 278.5 s with worst error 0.589 LSB. The standard staircase
took 245.5 s at ss_cold and 229.3 s at ff_hot with worst errors 0.79 and 1.08 LSB, and the idle bench
read 66.28 nA at ff_hot, the figures of the last clean-clone CI run.

With trtol at 7, a largest step of 10 ns in place of 5 ns took the standard staircase at tt from
234.5 to 179.8 s, but moved one code (190 to 189) and the worst error from 0.759 to 0.709 LSB: 5 ns
stays, the step at which the codes hold. The fast staircase's lead-in with its three stops for the
reset level (8 s at tt) and its two probe conversions for the MSB transition (about 40 s) serve the
rows reset_level_fast and fast_half_pair and stay.

The planted faults' builds cost little: on a copy, ``make layout`` took 7 s and ``make extract`` (the
layout again, then the sign-off's extraction of the five drawn cells and the merge) 14 s, and the bias
bench that ``bias_fast_on_en`` reruns took 21 s at its three corners (``signoff sim
signoff/column.toml bias --corner tt,ss_cold,ff_hot --samples 0``). The core's sign-off took 2.5
minutes on one core with its fault ``layout_slip`` in 9 s (``signoff run signoff/core.toml -j 1``),
and wrote nothing outside build/signoff/core, so CI now runs it beside the column's sign-off; a make
target a cell would save some 10 s a fault and is left for the array, whose extraction is to be
measured first.

Model repairs after the review
------------------------------
**The trial history in the sampling run.** The sampling run now tries the bits itself on the column's
standard schedule (one trial a microsecond, strobed in its second half) and reads the state before the
last strobe. Against the earlier run, which stepped the plates once to a balance estimated from constants
and never strobed, the charge on inp - top moved by 0.06 mV at most over the six levels at tt (-0.004 to
+0.063 mV). The history is therefore not what makes the model read one code high (see "The equivalent
capacitors" below).

**Fast trials that lost the balance.** Trials at the offset bisection's pace (a plate, 40 ns, a 20 ns
strobe) took 15 s and ended 11 mV from balance at 0.35 V and at code 511 for both dark levels: after the
first steps of 0.3 to 0.6 V the preamplifier had not recovered within 40 ns. The trials take the column's
own microsecond.

**Decisions at the sampling run's tolerance.** At reltol 1e-3 the deck's comparator decided 0 at
+0.32 mV and 1 at -0.47 mV at tt (the offset -0.016 mV), and at ff_hot its last states lay 2 to 8 mV
from the offset, past the 3 mV step of the input capacitances, so every run there failed (``signoff sim
signoff/column.toml model agree --corner ff_hot``). The charge itself, moved to balance, differed by
0.07 mV at most from a run at reltol 1e-4. At reltol 5e-4 with trtol 25, vntol 10 uV and 40 ns steps,
every state at ff_hot lay within 0.6 mV of the offset, as at reltol 1e-4 and 10 ns steps, in a third of
their time (12 s against 41 s, scratch copies of the deck).

**Two comparators in one model.** The leftover check (inp - top within 3 mV of the offset) failed at
five of ten mismatch samples at tt: with offsets of +3.1 mV and -3.1 mV, the sampling runs balanced
4.5 mV below and 6.2 mV above them (``signoff sim signoff/column.toml model --corner tt``). The kit's
mismatch is drawn device by device in the order of the netlist, and the two decks had different kit
buffers before the core, so each drew another comparator for the same seed, and the model had combined
the offset of one with the charges of another in every mismatch run. The bias cell and the core are now
the first devices of both decks; in five samples every state then lay within 1.7 mV of its offset.

**The equivalent capacitors.** The one-sided code difference comes from the sampling run's two cap_cmim
of the bank's and C_R's size. Scratch copies of that run at 0.75 V on tt, at reltol 1e-4, with the
column's own bank, C_R, wire loads and switch interlock in their place, gave the column's own inp - top
to 0.005 mV; with the equivalent capacitors (through 100 Ohm) it was 0.18 mV higher, and with their plates
through 1 Ohm 0.22 mV higher. The real cells take about 3 fC more from each input than the single
capacitors (-2.8 fC on top, -3.2 fC on inp), and the difference of the two is 0.16 mV, 0.3 LSB. Part of it
appears as each sampler opens: 500 ns after R opened, inp on C_R sat 0.27 mV below inp on its equivalent
capacitor, and 300 ns after S opened, top on the bank 0.14 mV below. A sampler opening onto 1024 unit cap_cmim and onto one
of the bank's size left the same charge to 2 uV, so the cause lies in the floating inputs with the
comparator attached, and it is not found yet. The real cells would make the sampling run ten times
slower (58 s at tt), so the run keeps the equivalent capacitors, the agreement bench prints the mean of
the model's position against the transistor code's middle (``position_mean_lsb``, about +0.4 LSB) and the
signed mean code difference, and the row ``agree_residual`` holds the model within half an LSB of every
transistor code.

**Sense resistors in the noise.** The comparator deck held both inputs through 1 kOhm that the column
does not have, and .noise counted them: 0.0663 mV of input-referred preamplifier noise at tt against
0.0645 mV with the resistors noiseless (``noisy=0``), against 0.0641 mV from the ``noise`` bench, which
drives the preamplifier through noiseless controlled sources.

**An old waveform.** The agreement bench read ``column.dat`` from its folder without removing an earlier
copy, so a staircase run that wrote nothing would have been judged on the last one. It now removes the
file before the run and fails unless the run wrote it anew.

**ngspice's control language.** ``compose v values 0 -0.32 -0.37`` made a vector of five, reading
"0 -0.32" as a difference, and vectors made before a transient belong to the plot of the analysis before
it, so the sampling run's loop found none of them once the transient had started. The deck now writes
each value of the trials itself.

The model with the drawn core and bias at every corner
------------------------------------------------------
**The offset bisection's first strobe and window.** With the repairs merged on the drawn core and bias,
5 of 10 mismatch samples at ff_hot stopped with the comparator's offset outside the bisection's 2 mV
window (``signoff sim signoff/column.toml model --corner ff_hot``). Once the window was 20 mV each side,
two samples still ended within one step of the preamplifier's balance (sample 6: -4.957 to -4.938 mV
about a balance of -4.938 mV), while their sampling runs balanced 3 to 4 mV away. A scratch copy of
sample 6's comparator deck, strobed at set inputs, gave the cause: the first strobe after the operating
point decides wrong (1 at the balance, where every later strobe decides 0 up to 3.0 mV above it), and the
bisection's first step is that strobe. At the bisection's pace (20 ns strobes every 60 ns) the decision
also kept a memory of about 1 mV (0 at 4.4 mV above the balance after a run of zeros, 1 at 3.0 mV after
a run of ones); with 60 ns strobes every 120 ns it flips at +3.2 mV to within 0.1 mV from either side, as
with the column's own 500 ns strobes every microsecond. The bisection now follows two warm-up strobes,
takes one strobe every 120 ns, and searches 20 mV each side of that sample's own balance in eleven steps
(an interval of 20 uV); a flip at the window's edge still fails the run. Nine of the ten samples at
ff_hot then passed; the tenth is the next note.

**A sampling run that stopped at ff_hot.** Sample 8 at ff_hot then stopped with 'timestep too small' in
the bias cell 39.5 us into the sampling run, at reltol 5e-4. At reltol 2e-4 (or trtol 7) it runs. On
sample 6 at ff_hot, reltol 2e-4 against 5e-4 moved the six charges left on top by 0.04 to 0.12 fC and the
decision states by about 1 mV (their codes by one or two), for 21 % more time (22.6 against 18.7 s,
run side by side). The sampling run is now at reltol 2e-4. With both repairs all 30 samples pass at the
three corners (``signoff sim signoff/column.toml model --corner tt,ss_cold,ff_hot``: worst DNL 0.17 to
0.55 LSB, worst INL 0.76 to 1.00 LSB, model figures), and the agreement bench, calibrated as below, holds
its residual to 0.22, 0.23 and 0.27 LSB at tt, ss_cold and ff_hot with a worst code difference of one
(``signoff sim signoff/column.toml agree --corner tt,ss_cold,ff_hot``).

**The equivalent capacitors' charge, three attempts.** The sampling run's two cap_cmim in place of the
bank and C_R left the model 0.17 to 0.19 mV (0.3 LSB) above the column at 0.75 V on tt, and the
agreement residual read 0.59 LSB at ff_hot against 0.5. Each attempt ran one conversion at 0.75 V on tt
with nominal devices, from scratch copies of the sampling deck of ``signoff sim signoff/column.toml
model --corner tt --samples 0``; each figure is the charge left on top and on inp, moved to the same
decision state, and the effective input that they give (model, with the column's cells where named):

1. The plate drivers' impedance. With the equivalent capacitors' plates through 100 Ohm, 1 kOhm and
   10 kOhm: top -47.71, -45.78 and -44.80 fC, inp -2.74, -1.28 and -0.57 fC; with the column's own bank
   and C_R, -50.79 and -6.21 fC. At 1 kOhm the effective input came within 0.03 mV of the column's cells,
   but only because two errors of 5 fC cancelled: a higher plate impedance moves both charges away from
   the cells'. Not the cause.
2. The plate drivers themselves. The bank's and C_R's own 1024 unit capacitors, each bit's plate driven
   through 100 Ohm by an ideal copy of its logic line scaled to vref (a scratch deck, no driver): top
   -50.90 fC, inp -6.18 fC, as with the drivers (-50.79 and -6.21). The drivers are not the cause; the
   units are. The same 1024 units all on one plate, under KLU: top -47.53, inp -3.94 fC; the units on
   their bit plates under KLU: -49.64 and -4.64 fC, against -50.90 and -6.18 fC with the default solver.
   The charge moved with the solver.
3. The kit's series resistor. The kit's cap_cmim puts 55 mOhm in series with each capacitor, so each top
   plate hangs on 1024 resistors of 18 S each. The same units with that resistor left out, or made 1 Ohm:
   top -48.17 and -48.28 fC, inp -3.27 and -3.39 fC, within 0.5 fC of the single equivalent capacitor
   (-47.71 and -2.74 fC), and their effective input within 0.04 mV of it. A resistor with a time
   constant of 1e-16 s cannot change a charge that settles over microseconds: the 3 fC that each input
   of the column loses at tt is ngspice's, on a floating node held by 1024 stiff branches, at reltol 2e-4 and at
   reltol 1e-4 with abstol 1e-12 alike (-50.41 and -5.75 fC). The transistor staircase has the same
   bank and C_R and loses the same charge: the earlier scratch runs ("The equivalent capacitors" under
   "Model repairs after the review") put the column's own inp - top within 0.005 mV of the cells run's.

The model's sampling run keeps its two equivalent capacitors, which hold the charge, so its DNL and INL
are those of the circuit. The agreement bench, which judges the model against the transistor staircase,
runs the sampling sequence a second time at 0.55, 0.75 and 0.9 V with the column's own bank and C_R and
moves the equivalent run's charges by the difference (linear between those levels, the nearest one's
beyond), so that the model it compares carries the staircase's numerical charge loss too (-3.0 to -3.5 fC
at tt, -0.7 to -1.1 fC at ss_cold, -3.9 to -4.6 fC at ff_hot). That run takes 31 to 33 s of analysis at
the three corners with the default solver; under KLU it took 22 s for each microsecond of the sequence
against 1.2 s, so it runs without KLU. The staircase benches carry the same loss against the circuit.

The mirrored preamplifier and the first conversion after an idle
-----------------------------------------------------------------
With the preamplifier drawn as its own mirror image, the clean-clone ``.ci/run`` missed the
specification's fast linearity at ss_cold: 1.058 LSB against 1 (``signoff run signoff/column.toml``,
extracted core). The same build with the preamplifier as drawn before read 0.589 LSB, and the trtol
setting made no difference (1.062 LSB without ``set xtrtol=7``), so the drawing moved it. The fast
offset's mean moved too, from about 8.5 to 12.8 mV at tt and to 23.4 mV at ss_cold with nominal devices
(``signoff sim signoff/column.toml offset --corner tt,ss_cold --samples 0``), since the tail now couples
alike to both sides, and the staircase's codes moved with it.

The worst point is the run's first conversion, the probe that reads 127 at 255.33 mV. A copy of the fast
staircase deck at ss_cold that also wrote inp - top shows its MSB decision taken 0.08 mV below balance,
which is right, and its residue after b2 leaves it at 127.86 in real value. Fitted by the same line,
the real-valued positions of the other staircase conversions lie within 0.3 LSB of it, the half-scale
pair after its 20 us idle 0.36 LSB below it, and the first conversion 0.72 LSB below it. The first
conversion after the operating point, and less so the first after 20 us of idle, therefore samples
about 1.6 mV (0.7 LSB) low at ss_cold: the preamplifier's nodes that drift while its bias is off
change the kick that the bias turn-on leaves on the floating inputs. With the earlier drawing the same
conversion is 0.52 LSB low in codes, where the probe level happens to fall inside its code. Setting
b9 one half-cycle earlier in fast mode (8h, so the MSB settles for 100 ns) left every code as it was
(a copy of the RTL and the stimulus, ``signoff sim signoff/column.toml fast_stair --corner
tt,ss_cold,ff_hot``).

The mirrored preamplifier is not in the design: the preamplifier is back to its earlier drawing with
its metal-fill keep-out, and RV33 and RV34 stay open in ``signoff/pending`` (the core's bench
``couplings`` prints 12.93 fF and 94.7 %). The first conversion after an idle has to be mended before
the mirrored drawing can land, for example by holding the preamplifier's outputs and midpoint at their
working levels while the bias is off.

The model against the staircase after the preamplifier's mirrored layout
--------------------------------------------------------------------------
The mirrored preamplifier is not in the design (note above), but the correction found here is kept,
since the leak it models is there with either drawing. With the preamplifier drawn as its own mirror
image, a clean-clone CI run read the agreement residual at
0.20, 0.54 and 0.31 LSB at tt, ss_cold and ff_hot (row ``agree_residual``, at most 0.5). At ss_cold the
worst was the brightest conversion (495 mV): transistor code 950, model position 951.54, and the
residuals grew with the code, as a gain difference of about 0.15 % would.

**What the layout changed in the model.** Every block run sees the drawn core through the sign-off's
cells: the capacitors by ac on the schematic bank and C_R, the sampler, and the sampling and comparator
runs on the extracted core. The one constant, the 10 fF wire load on top, is read from
``spice/column.spice``, which the staircase runs too. Against the same block runs on the earlier layout
(ss_cold), the slope of the charge left on top between 0.35 and 0.75 V fell from 156.8 to 151.5 fF/V
(top's wiring fell from 34.7 to 29.6 fF), the charge left on inp went from -4.1 to -4.6 fC to -15.3 to
-15.9 fC, and the model's LSB went from 0.54767 to 0.54870 mV; the transistor codes fell by 9 to 11.
The model followed the layout; the gain difference lay elsewhere.

**The staircase deck's shunt.** A scratch copy of the agreement's staircase deck at ss_cold (the CI run's
header and cells, inp and top written out) gave the transistors' decision state at each conversion's
last trial. Both inputs sat about 5 mV below the model's (12 fC on each), and both fell by 0.47 mV/us
through every trial, while the sampling run's inputs held to 10 uV over a trial. The deck's
``.option rshunt=1e12`` (the fast staircase's operating point at tt needed it) puts 1 TOhm on every node,
and each of the bank's and C_R's cap_cmim units has a node of its own behind its 55 mOhm. In a scratch
deck of the bank and C_R alone, both plates held at 1 V draw 0.87 and 0.82 nA with rshunt; floated from
1 V, they lose 4.56 mV in 9 us with rshunt (1.21 nS) and 1.32 mV without it (0.35 nS: the numerical
loss of the note above, which is in proportion to the level as well, 0.66 mV from 0.5 V). Top loses
charge at its own levels through the trials, which depend on the code: integrated over the staircase's
own waveforms from each input's opening to the last strobe with the held conductances, the leak moves
the effective input by +0.17 mV at the darkest conversion and -0.19 mV at the brightest, and the
difference of the model's effective input from the one that the transistors' decision states give falls
from -0.17 to +0.34 mV over the eight conversions to a near constant, -0.01 to +0.17 mV. The
trend was there with the earlier layout too (the same correction takes its residual at ss_cold from
0.225 to 0.148 LSB); on the new one the brightest conversion's transistor position lies at 950.96 (from
its decision state), near the top of its code, and the model's 0.58 LSB above it crossed the edge.

The fix: for agree, a block run (``shunt``) measures the conductance that the staircase deck's rshunt,
read from ``benches/std_stair.sp``, hangs on each plate, with both plates held at 1 V (0.8706 nS on top,
0.8196 nS on inp, every corner), and the model follows each conversion's trials, takes the charge each
conductance draws at those levels on the standard schedule, and moves the effective input by it
(``equations.shunt_shift``). The held conductance is the one taken: the floating plates' 1.21 nS holds
the numerical loss as well, which the ``sampling_cells`` calibration already carries in part (with 1.2
nS on both plates the residual at ss_cold was 0.15 LSB, but the model's positions lay 0.29 LSB below the
transistors' decision-state positions on average, and 0.24 above with the held values).

1. Bias enabled with b9. The sampling run turns the bias on as S opens (2h), while the sequencer turns
   it on with b9 and the pedestal (3h). A scratch copy of the block runs at ss_cold with the bias at 3h:
   LSB 0.54862 against 0.54870 mV, charges within 0.2 fC; residual 0.649 LSB without the shunt (0.538
   with 2h) and 0.288 with it (0.177). Not the cause, not taken; the sampling run's sequence still
   differs from the column's there.
2. The shunt, as above: ``signoff sim signoff/column.toml agree --corner ss_cold``, residual 0.177 LSB
   (model 951.18 against code 950), worst code difference 1. At the three corners (``signoff sim
   signoff/column.toml agree --corner tt,ss_cold,ff_hot``): 0.044, 0.177 and 0.268 LSB, worst code
   difference 1 at each, the worst at ff_hot now the darkest conversion (51.27 against 50); 17.5
   CPU-minutes for the three, the shunt run 0.6 s of them. The ``model`` bench does not run it:
   ``signoff sim signoff/column.toml model --corner tt --samples 0`` gave DNL 0.0094 and INL 0.775 LSB,
   LSB 0.54588 mV (model, extracted core).

What is left: the model's effective input lies about 0.12 mV (0.2 LSB) above the one of the
transistors' decision states at ss_cold, nearly the same at every conversion (the staircase's numerical
loss under its own options against the ``sampling_cells`` run's, not measured apart), and the bias's
half-cycle in the sampling run.

CI's time after the repairs
---------------------------
The clean-clone ``.ci/run`` with the model's repairs, the offset bench's successive approximation, trtol
kept at 7 beside the sequencer's XSPICE devices, the sequencer-driven break-before-make deck and the two
sign-offs at once took 1119 s of wall time and 123.7 CPU-minutes (SIGNOFF PASS on both configurations),
with nothing else running on the machine's 8 cores. By bench, in minutes from each run's first file to
its last (``.ci/bench_minutes.py``): offset 28.2, standard staircase 23.8 (six runs), fast staircase
16.9, agree 14.8, bbm 12.4, model 11.7, the rest 13.6. A run of the code before the model's shunt
correction, with one more simulation beside it for part of the time, took 1396 s and 136.2 CPU-minutes, and the standard staircase's nominal
runs took 420 to 431 s of analysis there against 257 to 264 s here, so the figures move with the
machine's load by a third or more. The three mismatch samples of the standard staircase start last,
which sets the wall time.
