Crossings of the specification's ranges
=======================================

The sign-off runs the column at three corners: tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -20 C)
and ff_hot (1.32 V, 3.6 V, 85 C), with typical, worst-case and best-case passives following the process.
The specification's ranges also allow crossings that these leave out. ``make crossings`` runs each
block's shortest bench and both staircases at four of them, outside CI, with the column's own benches
and rows (``crossings/crossings.toml``, which includes ``signoff/column.toml``):

- ``ss_cold_vddh_high``: ss, -20 C, vdd 1.08 V, vddh 3.6 V, wcs passives: the level shifters' fastest
  turn-on against the slowest logic;
- ``ss_cold_bcs``: ss, -20 C, 1.08 V, vddh 3.0 V, bcs passives: the lowest preamplifier loads on the
  slowest devices;
- ``ff_hot_low``: ff, 85 C, 1.08 V, vddh 3.0 V, bcs passives: the pair's least headroom with its highest
  tail current;
- ``ff_hot_wcs``: ff, 85 C, 1.32 V, vddh 3.6 V, wcs passives.

The figures below come from one run of the command that ``make crossings`` makes, with three jobs::

    signoff sim crossings/crossings.toml std_stair fast_stair preamp noise polarity bbm bias \
      --corner ss_cold_vddh_high,ss_cold_bcs,ff_hot_low,ff_hot_wcs --samples 0 -j 3 --out build/crossings

on the column as committed with this file: the samplers, preamplifier and latch from the sign-off's
extraction of their layout (fingers merged), the bank, C_R, the bias cell and the kit cells from their
schematics and the kit's SPICE, nominal devices (no mismatch). Every row held at every crossing. The
limits are the specification's and the project's rows of ``signoff/column.toml``; energy is specified at
tt only and is printed here for reference.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - ss_cold_vddh_high
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
     - limit
   * - standard staircase, worst code error (LSB)
     - 0.67
     - 0.76
     - 0.93
     - 0.72
     - 1.5 at most
   * - standard zero-signal code above 0, at -3 sigma of 4 mV (LSB)
     - 36.1
     - 37.8
     - 38.8
     - 36.1
     - 0 at least
   * - standard 0.5 V code below 1023, at +3 sigma (LSB)
     - 37.1
     - 26.8
     - 24.8
     - 36.1
     - 0 at least
   * - fast staircase, worst 8-bit code error (LSB)
     - 0.86
     - 0.60
     - 0.63
     - 0.52
     - 1 at most
   * - fast zero-signal code above 0, at -3 sigma (LSB)
     - 8.5
     - 9.5
     - 9.4
     - 9.5
     - 0 at least
   * - fast 0.5 V code below 255, at +3 sigma (LSB)
     - 10.5
     - 6.5
     - 6.4
     - 10.5
     - 0 at least
   * - fast half-scale pair after 20 us of idle, wrong (count)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fast pair, least gap to the transition (LSB)
     - 0.83
     - 0.84
     - 1.06
     - 1.01
     - 0.5 at least
   * - fast pair, largest gap to the transition (LSB)
     - 1.33
     - 1.43
     - 1.13
     - 1.02
     - 1.5 at most
   * - fast wake-up, bias enable to first strobe (ns)
     - 150
     - 150
     - 150
     - 150
     - 300 at most
   * - standard conversion time (us)
     - 11.54
     - 11.54
     - 11.54
     - 11.54
     - 12 at most
   * - fast conversion time (us)
     - 1.27
     - 1.27
     - 1.27
     - 1.27
     - 1.3 at most
   * - standard energy per conversion (pJ)
     - 116.4
     - 115.7
     - 120.4
     - 147.5
     - 300 at most (tt)
   * - fast energy per conversion (pJ)
     - 63.7
     - 62.9
     - 69.3
     - 87.4
     - 250 at most (tt)
   * - noise, an estimate from .noise plus kT/C (LSB)
     - 0.140
     - 0.148
     - 0.198
     - 0.181
     - 0.4 at most
   * - preamplifier gain, standard (V/V)
     - 18.07
     - 15.46
     - 10.05
     - 13.17
     - 8 at least
   * - preamplifier gain, fast (V/V)
     - 16.87
     - 15.04
     - 9.33
     - 13.87
     - 8 at least
   * - b9 step over the full-scale step
     - 0.506
     - 0.505
     - 0.503
     - 0.502
     - 0.45 to 0.55
   * - polarity, wrong decisions at 5 mV (count)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - break-before-make, least gap (ns)
     - 5.56
     - 4.96
     - 2.99
     - 2.34
     - 1 at least
   * - sampling edges out of order (count)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - standard tail wake-up (ns)
     - 26.4
     - 22.1
     - 24.3
     - 27.6
     - 150 at most
   * - fast tail wake-up (ns)
     - 31.0
     - 26.6
     - 29.2
     - 33.0
     - 100 at most
   * - standard tail current (uA)
     - 7.99
     - 7.99
     - 8.83
     - 8.90
     - 6.8 to 9.2
   * - fast tail current (uA)
     - 59.1
     - 59.1
     - 65.1
     - 65.6
     - 51 to 69
   * - reset level on the bus, error, standard (mV)
     - 0.000
     - 0.002
     - 0.001
     - 0.003
     - 5 at most
   * - reset level on the bus, error, fast (mV)
     - 0.199
     - 0.134
     - 0.073
     - 0.043
     - 5 at most

The rows that carry a supply crossing in CI (``at`` in ``signoff/column.toml``, judged there at ff_hot or
ss_cold alone) were also run at each crossing:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - ss_cold_vddh_high
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
     - limit
   * - preamplifier gain, standard, at 1.08 V and 3.0 V (V/V)
     - 18.07
     - 15.46
     - 10.05
     - 11.42
     - 8 at least
   * - preamplifier gain, fast, at 1.08 V and 3.0 V (V/V)
     - 16.87
     - 15.04
     - 9.33
     - 10.32
     - 8 at least
   * - break-before-make at vddh 3.6 V (ns)
     - 5.56
     - 4.76
     - 2.72
     - 2.34
     - 1 at least

Earlier runs, with their misses
-------------------------------
- The first landing, on the schematic: the standard staircase at ss, -20 C, low supplies with bcs
  passives read 1.53 LSB, and the fast one at ff, 85 C, low supplies 1.32 LSB. Block runs found the
  floating tail (now clamped) and the preamplifier leaving saturation hot at low supply (now PMOS loads);
  the design notes hold both.
- The drawn core, with the bias enabled while one input was still driven and a 64-unit pedestal, in the
  same command before this file's run, stopped once three of its standard staircases had finished: 1.45 LSB at
  ``ss_cold_vddh_high``, 1.47 LSB at ``ss_cold_bcs``, whose 0.5 V level read code 1023 (the range's end,
  21.9 LSB short at +3 sigma), and 1.09 LSB at ``ff_hot_low``. The cause, the kick of the pair's input
  device in triode on the held C_R, is in the design notes ("Sampling with the comparator on"); the
  bias now comes on after both samples and the pedestal is 48 units.

Not run here: the offset and break-before-make mismatch runs (30 samples each, at tt in CI), the idle
current (specified at ff_hot with 1.32 V), and the model, which is not written yet.

The break-before-make figures above come from the deck as it was for that run, which drove the column's
analog part from its own copy of the schedule and took every switch as off below 1.6 V on its gate. The
deck now runs the whole column from the sequencer's RTL and takes each switch's edges at a threshold
above the level it holds (design notes, "Break-before-make from the sequencer"); ``make crossings`` has
not been run with it.
