Sequencer verification
======================

The sequencer ``sar_seq`` is checked by a self-checking testbench in Verilator and by a reset test in
Icarus. ``make logic`` builds both from source in ``build/logic`` and runs them. The sign-off runs the
same target once as the command bench ``logic``, with no corners, because neither simulator has a
process, supply or temperature. Its figures are held to the specification's rows and to one row of
the project:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - last run
   * - ``logic_bench``
     - ``logic.failures``: outputs that differed from the reference model
     - 0
     - 0
   * - ``logic_reset``
     - ``logic.reset_unknowns``: output bits unknown at a check after reset was asserted
     - 0
     - 0
   * - ``logic_reset_pulses`` (project)
     - ``logic.reset_pulses``: output moves while reset is held, other than one move to the idle value,
       and any output move from the release to the next start
     - 0
     - 0
   * - ``logic_reset_code`` (project)
     - ``logic.reset_code_wrong``: conversions with known decisions, one after each release, whose code
       is wrong
     - 0
     - 0

By hand, ``make logic`` stops with an error when a figure is not zero, after printing it. The sign-off
runs ``make -s logic LOGIC_FLAGS=+figures``, which leaves the figures to its rows: the sign-off takes a
command that exits with an error as a run that gave no value, and a planted fault must move a row
from pass to fail, not stop the bench. Either way a run that could not finish (too few checks or
conversions, a case met too rarely, a compile error) stops with an error.
Reference model
---------------
``verif/sar_seq_model.sv`` is a behavioural model written from the schedule in these notes, not from
the RTL's next-state function. It counts the half-cycles since the rising edge that took the start and
decodes each output from that count, the mode and the decisions read so far. The schedule it holds,
in half-cycles from the start edge:

.. list-table::
   :header-rows: 1

   * - output
     - standard (1 MHz)
     - fast (10 MHz)
   * - phi_r high
     - 0 to 1
     - 0 to 3
   * - phi_s high
     - 1 to 2
     - 3 to 6
   * - clr_r low
     - 0 to 23
     - 0 to 25
   * - clr_s low
     - 0 to 23
     - 2 to 25
   * - ped high
     - 3 to 23
     - 4 to 25
   * - bias_en high
     - 3 to 23
     - 7 to 25
   * - bias_hi high
     - never
     - 7 to 25
   * - b9 tried
     - 3 to 5
     - 9 to 11
   * - strobe high
     - 4, 6, ... 22
     - 10, 12, ... 24
   * - bits tried
     - b9 to b0
     - b9 to b2
   * - done rises, code valid
     - 23
     - 25

Bit k is set at the start of its trial, holds for two half-cycles with the strobe in the second, and
then keeps the comparator's level read at the edge that ends the trial (a falling edge in both modes).
The model also fixes a few rules that the schedule leaves open. A start is taken only at a rising
edge and only when idle, and the mode is taken with it, so a mode change during a conversion has no
effect. done stays high and code holds its value until the next conversion's done, through the next
start. rst_n low clears everything at once, done and code included, and the first start is taken at
the third rising edge after rst_n rises.

Self-checking testbench
-----------------------
``verif/tb_sar_seq.sv`` drives ``sar_seq``, its d_cosim wrapper ``sar_seq_cosim`` and the model from
the same inputs, which come from an xorshift32 generator with a fixed seed. Each half-cycle starts
with a clock edge. A reset may be asserted a quarter of the way in, every output is compared with the
model at the middle, and the inputs move at three quarters. The comparator's level is drawn anew every
half-cycle, so a decision read on the wrong edge shows up. start comes in pulses of up to two cycles,
in held levels of 10 to 75 cycles and in gaps, so starts land while busy, on the edge right after done
and during the release of reset. The mode toggles at random. rst_n goes low about once in 400
half-cycles, for up to three cycles, often in the middle of a conversion.

Twelve signals are compared at every half-cycle: the eleven outputs and the wrapper's ``out_vec``
against the model's outputs in the node order of the ``sequencer`` subcircuit (MSB first).

The model holds the same half-cycles as the RTL, so a change made to both would pass the comparison.
The order that the column's offset depends on is therefore also checked from the design's outputs
alone: bias_en may rise only at a half-cycle after the one at which phi_s fell in the same
conversion, and is never high while phi_s is. The conversion and its mode are taken from the
design's outputs too (phi_r rising starts a conversion, and clr_s is still high then only in fast
mode). A failure of this check counts in ``failures``; the bench prints how many bias enables it
checked in each mode (485 standard and 558 fast in the last run, 0 out of order) and stops with an error
when either is below 300. The run
ends after 1000 conversions. It stops with an error, and prints no pass, when it made fewer than
12 x 23 x 1000 checks or fewer conversions than asked, or when a case below came up fewer times
than its least count.

.. list-table:: Last run (Verilator; Icarus gives the same counts)
   :header-rows: 1

   * - quantity
     - count
     - least
   * - conversions, standard and fast
     - 463 and 537
     - 300 each
   * - half-cycles, each checked
     - 35144
     -
   * - checks (12 signals at every half-cycle)
     - 421728
     - 276000
   * - resets in the middle of a conversion
     - 59
     - 21
   * - rising edges with start high while busy
     - 9041
     - 100
   * - starts on the edge right after done
     - 678
     - 50
   * - mode changes between conversions
     - 532
     - 100
   * - rising edges with start high during the release of reset
     - 110
     - 6

Reset test
----------
``verif/tb_sar_seq_reset.sv`` runs in Icarus, where every register powers up unknown. The clock runs
for two cycles with rst_n high, and the test stops with an error unless it sees unknown outputs there
(it saw all 29 output bits unknown). rst_n is then asserted between two edges, with start high and
the mode moving under it, and released with start still high. Back-to-back conversions follow in fast
and then standard mode, then single starts in both modes and a reset in the middle of a standard
conversion. All 29 output bits are checked in the middle of each of the 255 half-cycles from the
assertion on, and the test stops with an error if it made any other number of checks.

A second part asserts rst_n a quarter of a half-cycle after each edge of a conversion, at every one of
the 24 half-cycles of a standard conversion and the 26 of a fast one (50 resets), holds it for four
half-cycles and releases it. While rst_n is low each output may move once, to its idle value (clears
high, everything else low); any other move counts in ``reset_pulses``, and the outputs must be idle
at the end of the hold. From the release until the next start no output may move at all, and each
move there counts in ``reset_pulses`` too. The 50 resets then run a second time, and after each
release a conversion in the same mode takes its decisions from a known pattern (the bit under trial
is the lowest set bit of b, and its decision is that bit of the pattern); its code must equal the
pattern (bits 9 to 2 in fast mode) when done rises, and each wrong code counts in
``reset_code_wrong``. The second round also meets the both-edge pairs in their other state: a whole
conversion leaves a pair at (1, 1) where a release leaves it at (0, 0). Both flops of each both-edge pair are cleared at once, and a pair at (1, 1)
holds a 0 whose XOR pulses to 1 while the two clears race; every output is therefore gated by the
synchronised reset after its XOR. In RTL the two clears land in the same instant, so the tests make
the race in a copy whose falling-edge flops clear 1 ns late: with phi_r's gate removed the test counts
its pulses, with the gates in place it counts none.

The flow bench runs the same test on the routed gate-level netlist (``flow/gate_reset.py``), with the
kit's cell models and the cell delays that OpenSTA writes for the slow corner (Icarus reads neither
the SDF's interconnect delays nor its conditional paths, so those are left out). Rows
``flow_gate_reset_pulses``, ``flow_gate_reset_unknowns`` and ``flow_gate_reset_code``; all 0 in the
last run (``make flow``).

Commands and run time
---------------------
::

    make logic                                        # both benches, figures printed
    signoff sim signoff/column.toml logic             # the sign-off's bench and its two rows
    python3 -m pytest -q tests/test_logic.py          # both benches in Icarus on broken copies

``make logic`` took 12 CPU-seconds (14 under ``signoff sim``), almost all of it Verilator compiling the bench (the simulation
itself takes 0.08 s). The tests take 3 s. In them the testbench runs in Icarus with 100 conversions, and
catches the planted fault, a strobe in the first half of each trial and swapped wrapper outputs,
each by stopping with an error (and with ``+figures`` by its figure alone). It
stops with an error when cut short or when a source is missing. With the standard bias moved to the
edge where phi_s falls in both the RTL and the model, ``make logic`` (Verilator) stops with no
mismatch against the model and only the order check failing; with the fast bias inside phi_s the
bench reports bias_en high with phi_s. The reset test counts over 200 pulses in a copy that closes
sampler R for one clock at every release (phi_r high between the first and second rising edges after
rst_n rises, a move the test did not watch before), and 50 wrong codes in a copy whose decisions are
inverted. The reset test counts exactly one
unknown output at each of its 255 checks in a copy with a register that no reset reaches, and stops
with an error in a copy whose registers start known.

Planted fault
-------------
``tests/faults/fast_bias_late.patch`` enables the fast bias, and sets its fast tail, at 8h in place of
7h, which leaves the comparator 100 ns in place of 150 ns to wake. Applied to a copy of the project,
the testbench reports 1674 failures: bias_en, bias_hi and ``out_vec`` at 7h in each of the 558 fast
conversions that reach 7h. ``signoff run signoff/column.toml --only faults`` reports it caught by
``spec:logic_bench``.

Changes that the testbench catches
----------------------------------
The testbench agreed with the RTL on its first run. To see that it can fail, each change below was
made in a copy of the RTL and the full testbench and the reset test were run once in Icarus. These
runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - change in the copy
     - failures
     - first mismatch
   * - fast bias_en at 8h
     - 1116
     - bias_en at 7h, fast
   * - fast bias_hi at 8h
     - 1116
     - bias_hi at 7h, fast
   * - fast phi_s to 7h
     - 1116
     - phi_s at 6h, fast
   * - fast clear of S released at 3h
     - 1128
     - clr_s at 2h, fast
   * - standard pedestal at 2h
     - 970
     - ped at 2h, standard
   * - standard bias_hi with bias_en
     - 19896
     - bias_hi at 2h, standard
   * - standard clear of S held through the conversion
     - 21850
     - clr_s at 0h, standard
   * - standard b9 at 5h
     - 89884
     - b at 3h, standard
   * - strobe in the first half of each trial
     - 34302
     - strobe at 10h, fast
   * - comparator level read inverted
     - 81161
     - b at 11h, fast
   * - comparator level as it was at the rising edge before the decision
     - 78912
     - b at 13h, fast
   * - last decision dropped from the code
     - 31518
     - code at 25h, fast
   * - fast conversion ends at b3
     - 87205
     - clr_r at 23h, fast
   * - live mode pin in place of the mode taken at start
     - 106590
     - strobe at 4h, standard
   * - start taken at falling edges too
     - 82847
     - phi_r while idle
   * - done kept high through the next conversion
     - 45546
     - done at 0h, standard
   * - reset released one rising edge early
     - 17255
     - phi_r while idle after reset
   * - wrapper outputs phi_r and clr_r swapped
     - 12626
     - ``out_vec``
   * - wrapper start read from the mode bit
     - 32485
     - ``out_vec``
   * - falling-edge state registers without reset
     - 388772
     - phi_r unknown; the reset test counted 7150 unknown bits

The failures met while writing these benches are in the design notes,
section "Sequencer benches".
