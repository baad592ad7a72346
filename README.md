# hodsar

hodsar is one column of a column-parallel successive-approximation ADC for a CMOS image sensor, on
IHP SG13G2. It converts the difference between a pixel's reset level and its signal level (Vr - Vs)
to 10 bits in 11.5 us at a 1 MHz clock, or to 8 bits in 1.27 us at 10 MHz in a fast mode. It is a
charge-redistribution converter with no op-amp, after *CMOS Active Pixel Sensor with On-Chip
Successive Approximation Analog-to-Digital Converter* (Zhou, Pain, Fossum), section II-A: the reset
level is held on a reference capacitor at the comparator's positive input, the signal on the top plate
of a binary capacitor bank at its negative input, and the bits are tried from the largest capacitor
down so that the top plate climbs toward the reset level. The comparator draws bias only while it
converts, and its bias comes on only once both samples are held.

```
 bus ──┬── sampler R (level shifter, hv switch, clear) ── inp ──┬── C_R: 976 Cu to gnd, 48 Cu pedestal ◄── ped
       │                                                        └──► preamp + ──► StrongARM latch ── q ─► cmp
       └── sampler S (level shifter, hv switch, clear) ── top ──┬── bank: 1023 Cu binary + 1 dummy        ▲ strobe
                                                                └──► preamp -
                    bank plates ◄── own inverter, then inverter on vref ◄── b[9:0]
 preamp: NMOS pair with self-cascodes, PMOS loads whose gates sit at the outputs' midpoint through
         rppd loads (a second rppd leg on each side in the fast setting), 30 fF at each output
 ibias ──► bias: 4 uA reference, switched mirror x2 or x15 (8 or 60 uA), kicked gate, tail clamp over a diode
 phi_r, phi_s, clears ──► interlock of kit cells (nor4_1 slow release, and2_1): each switch waits for the one before
 clk ──► sar_seq (SystemVerilog, in ngspice through d_cosim and Verilator) ── phases, bits, bias, done, code[9:0]
```

## Results

The samplers, the preamplifier, the latch and the bias cell are drawn (`layout/sampler.tcl`, `preamp.tcl`,
`latch.tcl`, `bias.tcl`); the first three are placed and wired as one cell, the core (`layout/core.tcl`),
and every column figure below simulates the core and the bias cell from the sign-off's extraction of
their layout, the wiring between the core's blocks included (`signoff extract
signoff/core.toml`, each transistor's parallel fingers merged into one instance by
`layout/extracted.py`); the capacitor bank, C_R and the kit cells are simulated from
their schematics and the kit's SPICE, so the sign-off's own table marks every column row "on the
schematic". The model rows come from the model (`model/`), its parameters from block runs at each
corner and seed; the sequencer's rows from its own tools. The datasheet is `doc/datasheet.rst`. The
figures come from `signoff run signoff/column.toml` (the run CI makes) at tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -20 C) and ff_hot (1.32 V, 3.6 V, 85 C).
One bench at one corner is `signoff sim signoff/column.toml BENCH --corner CORNER`. The
specification's limits are in `signoff/column.limits.toml`; `signoff/pending` lists every row that is
not met yet, with its reason.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| standard staircase, worst code error from the best-fit line | 0.76 LSB | 0.79 LSB | 1.08 LSB | 1.5 LSB | `std_stair` |
| standard staircase at tt, three mismatch samples: worst | 0.87 LSB | | | 1.5 LSB | `std_stair` |
| standard conversion time, start to done | 11.54 us | 11.54 us | 11.54 us | 12 us | `std_stair` |
| standard energy per conversion of the analog part and the kit cells between it and the sequencer (the sequencer's own logic, which a bank of columns shares, is not included), wake-up included: power into vdd, vddh, vref and ibias, each at its pin's voltage | 124.6 pJ | | | 300 pJ | `std_stair` |
| fast staircase, eight levels back to back, worst 8-bit code error | 0.37 LSB | 0.59 LSB | 0.62 LSB | 1 LSB | `fast_stair` |
| fast conversion time | 1.27 us | 1.27 us | 1.27 us | 1.3 us | `fast_stair` |
| fast wake-up, bias enable to first strobe | 150 ns | 150 ns | 150 ns | 300 ns | `fast_stair` |
| fast energy per conversion of the analog part and the kit cells between it and the sequencer (the sequencer's own logic, which a bank of columns shares, is not included), wake-up included: power into vdd, vddh, vref and ibias, each at its pin's voltage | 74.1 pJ | | | 250 pJ | `fast_stair` |
| offset sigma, 30 samples, fast setting (the specification's figure) | 2.53 mV | | | 4 mV (stretch 2) | `offset` |
| offset sigma, 30 samples, standard setting | 2.50 mV | | | 4 mV | `offset` |
| input-referred noise, standard (an estimate from .noise plus kT/C) | 0.16 LSB | 0.14 LSB | 0.19 LSB | 0.4 LSB | `noise` |
| idle current of the analog part and the kit cells between it and the sequencer (the sequencer's own logic, which a bank of columns shares, is not included): mean 5 to 10 us after a fast conversion, before the current has settled; it is still rising there | | | 66.3 nA | 100 nA (own row 75) | `idle` |
| preamplifier gain, standard / fast (worse of 0.978 V and 1.0 V in) | 14.6 / 14.9 | 18.1 / 16.9 | 11.4 / 12.2 | 8 (budget) | `preamp` |
| break-before-make, least gap (column driven by the sequencer's RTL; switch edges at a threshold above the level held) | 3.16 ns | 5.85 ns | 1.96 ns | 1 ns | `bbm` |
| model: worst \|DNL\| over all codes, 10 samples (model) | 0.55 LSB | 0.55 LSB | 0.55 LSB | 0.9 LSB (stretch 0.5) | `model` |
| model: worst \|INL\| over all codes, 10 samples (model) | 0.93 LSB | 0.99 LSB | 1.00 LSB | 1.5 LSB | `model` |
| model against transistors, standard staircase codes: worst difference | 1 LSB | 1 LSB | 1 LSB | 1 LSB | `agree` |
| model against transistors: the model's real-valued position outside the transistor code, worst | 0.07 LSB | 0.15 LSB | 0.24 LSB | 0.5 LSB (own row) | `agree` |
| sequencer bench: failed checks (bias order included); reset test: unknown outputs; pulses under reset or from release to start; wrong codes after release (one run, Verilator and Icarus) | 0; 0; 0; 0 | | | 0; 0; 0; 0 | `logic` |
| sequencer routed: violations (the kit's DRC included); worst setup, hold slack over slow and fast corners (one run, OpenROAD) | 0; 2.112, 0.141 ns | | | 0; 0, 0 ns | `flow` |
| sequencer routed: output delays missing; reset test on the routed netlist, pulses, unknown bits and wrong codes | 0; 0, 0, 0 | | | 0; 0, 0, 0 | `flow` |

A conversion after an idle samples low (`signoff/pending`, first_conversion_after_idle), so a staircase
with an idle inside it reads a larger error.

The offset's mean is -4.7 mV at the standard setting and +8.7 mV at the fast one (the bias turn-on's
kick, which in both modes lands once both samples are held). The bench finds each sample's offset as
the column's own successive approximation does, one sampling and a trial a strobe, then a fine step:
its last interval is 0.22 to 0.32 mV (row `offset_resolution`, 0.4 mV at most), whose rounding is in the
sigma. The standard staircase at tt reads codes 59, 969, 190, 841, 321, 712, 451 and 582 for 0, 496, 72,
426, 143, 356, 214 and 285 mV of Vr - Vs (full scale about 0.56 V, so an LSB is about 0.55 mV; a dark
pixel reads about code 59 through the 48-unit pedestal). At four crossings of the specification's ranges
outside the three corners (`make crossings`) the staircases read as in `doc/crossings.rst`.

## Drawn core

`signoff run signoff/core.toml` checks the drawn cells: DRC, LVS and one row on each block alone, from
its extracted netlist. Its DRC leaves out the kit's density and antenna rules. The antenna rules run
beside it as the core's bench `antenna` (the kit's KLayout antenna deck on each drawn cell, row
`antenna_violations`: 0 on every cell); density is not run on the drawn cells, which fill 1 to 4 %
of their box against the kit's 35 % (`signoff/pending`). Metal fill is kept out of the samplers, the
preamplifier, the latch and the inp and top paths by the kit's NoMetFiller layer; Activ and GatPoly
fill are not kept out (`signoff/pending`). The core's bench `couplings` reads its extraction: inp and
top are coupled by 12.93 fF, almost all of it between the preamplifier's side-by-side input tracks, and
the preamplifier's mirror couplings differ by up to 94.7 %; 1 fF and 5 % are aimed at, and are open in
`signoff/pending`. Areas from its figures (sign-off's own measure of each cell):

| cell | area | row on the extraction |
|---|---|---|
| sampler (one cell, used for R and S) | 132.05 um² | held error after a fast window |
| preamp | 13087 um² | standard gain at 0.987 V in |
| latch | 334.78 um² | decision time at 1 mV |
| core: samplers R and S (mirrored), preamp and latch, wired | 21769 um² | decisions half an LSB either side of its own trip point, through both samplers (tt) |
| bias | 1805.4 um² | fast tail current and its wake-up into a bench copy of the input pair |

In the core the preamplifier sits on its axis, sampler R left of its input end and sampler S the
mirror image on the right; inp and top run to the preamplifier's inputs on mirror-image paths under
gnd shields, and the latch sits mirrored above the preamplifier, its inputs reached from the output
trunks on Metal5 as a matched pair, with strobe, q and qb at the top edge.

`make plots` draws `doc/layout_*.png` from the GDS with KLayout's Python module (`doc/layout_core.png`:
the assembled core as drawn).

## Use

Two commands do everything on a fresh machine with the tools below, from the project's root:

    make stair      # Python packages, netlists, sequencer library, layout and extraction, then the standard staircase at tt
    make test       # the same set-up, then the tests (python3 -m pytest -q tests)

`make signoff` runs the whole sign-off (`signoff/core.toml`, then `signoff/column.toml`), and `.ci/run`
is what CI runs: it installs the Python packages, builds, tests, runs `signoff run` on the configurations
in `signoff/` at once and prints each bench's minutes, `signoff/pending` and its own time. On a clean
clone with nothing else running on 8 cores it took 1119 s and 123.7 CPU-minutes. `make crossings`
runs each block's shortest bench and both staircases at four crossings of the specification's ranges,
outside CI (`crossings/crossings.toml`; figures in `doc/crossings.rst`). `make logic` runs the
sequencer's self-checking bench and reset test, `make flow` takes the sequencer through the OpenROAD
flow, and `make curves` redraws the datasheet's plots from the folders of the last `signoff run
signoff/column.toml`.

Required tools: ngspice 45 with its `vlnggen` script, Verilator, Icarus Verilog, xschem, Magic, netgen,
KLayout with its Python module, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP
SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy, pytest, klayout and matplotlib
(`requirements.txt`), and `signoff`, the project's sign-off command, which also extracts the
drawn cells. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Layout of the repository

| path | content |
|---|---|
| `cells/` | leaf cells as xschem schematics: sampler, preamp, latch, bank, cref, bias |
| `spice/` | the levels above, by hand: `core.spice`, `column.spice`, and `sequencer.spice` (the d_cosim wrapper) |
| `rtl/` | the sequencer, `sar_seq.sv`, and its one-vector wrapper for d_cosim |
| `verif/` | the sequencer's self-checking bench (Verilator) with its reference model of the schedule, and its reset test (Icarus): `make logic` |
| `flow/` | the sequencer through the kit's stock OpenROAD flow: `flow/run.sh` (`make flow`), its configuration, SDC and report reader |
| `model/` | the column's error and noise model, and the `model` and `agree` benches that take its parameters from block runs |
| `layout/` | one Magic script a drawn cell (`sampler.tcl`, `preamp.tcl`, `latch.tcl`, `bias.tcl`, and `core.tcl`, which places and wires the first three) and the drawing procedures they share (`draw.tcl`), `extracted.py` (merges fingers), `plot.py` (PNGs) |
| `benches/` | plain ngspice decks of the column, `core/` decks of each drawn block alone, and `stimulus.py`, which writes the `*_stim.spice` files |
| `hodsar/` | the measurements that benches run as `post`, and `plots.py`, which draws the datasheet's curves (`make curves`) |
| `signoff/` | `column.toml`, `core.toml`, the locked `*.limits.toml`, and `pending` |
| `crossings/` | the configuration of `make crossings` |
| `doc/` | the datasheet, design review table, design notes, crossings, the sequencer's verification and flow, plots |
| `tests/` | pytest tests of the measurements, the generated stimulus, the merging and the plots; `faults/`, the planted faults |
