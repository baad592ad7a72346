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
At ff_hot the bank draws 18.7 nA from vdd with every bit at 0, almost all of it the eleven
sg13g2_inv_1 interface cells of the bank and cref (about 1.7 nA each through the off NMOS). The
sampler avoids the kit cell for its own inverter: a thick-oxide NMOS with an lv PMOS leaks 0.05 nA.
The bank keeps the kit cells as the interface from logic for now, and the ``idle`` row shows what the
whole column draws.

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
