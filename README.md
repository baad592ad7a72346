# hodsar

hodsar is one column of a column-parallel successive-approximation ADC for a CMOS image sensor, on
IHP SG13G2. It converts the difference between a pixel's reset level and its signal level (Vr - Vs)
to 10 bits in 11.5 us at a 1 MHz clock, or to 8 bits in 1.2 us at 10 MHz in a fast mode. It is a
charge-redistribution converter with no op-amp, after *CMOS Active Pixel Sensor with On-Chip
Successive Approximation Analog-to-Digital Converter* (Zhou, Pain, Fossum), section II-A: the reset
level is held on a reference capacitor at the comparator's positive input, the signal on the top plate
of a binary capacitor bank at its negative input, and the bits are tried from the largest capacitor
down so that the top plate climbs toward the reset level. The comparator draws bias only while it
converts.

```
 bus ──┬── sampler R (level shifter, hv switch, clear) ── inp ──┬── C_R: 960 Cu to gnd, 64 Cu pedestal ◄── ped
       │                                                        └──► preamp + ──► StrongARM latch ── q ─► cmp
       └── sampler S (level shifter, hv switch, clear) ── top ──┬── bank: 1023 Cu binary + 1 dummy        ▲ strobe
                                                                └──► preamp -   (rppd loads, 2 settings)
                    bank plates ◄── kit inverter, then inverter on vref ◄── b[9:0]
 ibias ──► bias: switched mirror, 8 or 60 uA, kicked gate ── tail ──► preamp
 clk ──► sar_seq (SystemVerilog, in ngspice through d_cosim and Verilator) ── phases, bits, bias, done, code[9:0]
```

## Results

Every figure below comes from the schematic netlists (nothing is drawn yet), from
`signoff run signoff/column.toml` (the run CI makes), at tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V,
-20 C) and ff_hot (1.32 V, 3.6 V, 85 C). One bench at one corner is `signoff sim signoff/column.toml
BENCH --corner CORNER`. The specification's limits are in `signoff/column.limits.toml`;
`signoff/pending` lists every row that is not met yet, with its reason.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| standard staircase, worst code error from the best-fit line | 0.91 LSB | 0.67 LSB | 1.03 LSB | 1.5 LSB | `std_stair` |
| standard conversion time, start to done | 11.54 us | 11.54 us | 11.54 us | 12 us | `std_stair` |
| standard energy per conversion, wake-up included | 125.4 pJ | | | 300 pJ | `std_stair` |
| fast staircase, worst 8-bit code error | 0.93 LSB | 0.63 LSB | 0.41 LSB | 1 LSB | `fast_stair` |
| fast conversion time | 1.22 us | 1.22 us | 1.22 us | 1.3 us | `fast_stair` |
| fast wake-up, bias enable to first strobe | 250 ns | 250 ns | 250 ns | 300 ns | `fast_stair` |
| fast energy per conversion | 82.8 pJ | | | 250 pJ | `fast_stair` |
| offset sigma, 30 samples, worse of both bias settings | 4.61 mV (open) | | | 4 mV | `offset` |
| input-referred noise, standard (an estimate from .noise plus kT/C) | 0.17 LSB | 0.14 LSB | 0.21 LSB | 0.4 LSB | `noise` |
| idle current | | | 79.8 nA | 100 nA | `idle` |
| preamplifier gain, standard / fast | 10.3 / 9.1 | 13.2 / 11.3 | 8.3 / 7.35 | 8 (budget) | `preamp` |

The standard staircase at tt reads codes 95, 987, 224, 861, 352, 735, 479 and 607 for 0, 496, 72, 426,
143, 356, 214 and 285 mV of Vr - Vs (full scale 0.570 V, so an LSB is about 0.556 mV, and a dark pixel
reads about code 95 through the pedestal and the comparator's offset).

## Use

Two commands do everything on a fresh machine with the tools below, from the project's root:

    make stair      # Python packages, netlists, sequencer library, then the standard staircase at tt: codes and error
    make test       # the same set-up, then the tests (python3 -m pytest -q tests)

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs the Python
packages, builds, tests, runs `signoff run` on each configuration in `signoff/` and prints
`signoff/pending` and its own time.

Required tools: ngspice 45 with its `vlnggen` script, Verilator, xschem, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy and pytest (`requirements.txt`), and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| path | content |
|---|---|
| `cells/` | leaf cells as xschem schematics: sampler, preamp, latch, bank, cref, bias |
| `spice/` | the levels above, by hand: `core.spice`, `column.spice`, and `sequencer.spice` (the d_cosim wrapper) |
| `rtl/` | the sequencer, `sar_seq.sv`, and its one-vector wrapper for d_cosim |
| `benches/` | plain ngspice decks, and `stimulus.py`, which writes the `*_stim.spice` files |
| `hodsar/` | the measurements that benches run as `post` |
| `signoff/` | `column.toml`, the locked `column.limits.toml`, and `pending` |
| `doc/` | design review table, design notes |
| `tests/` | pytest tests of the measurements and of the generated stimulus |
