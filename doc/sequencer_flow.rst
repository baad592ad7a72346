Sequencer through the OpenROAD flow
===================================

The SAR sequencer (``rtl/sar_seq.sv``) goes through the kit's stock OpenROAD-flow-scripts flow
for ihp-sg13g2, unchanged, by one short script. ``flow/run.sh`` runs the flow's own Makefile
from ``$FLOW_HOME`` with ``flow/config.mk`` up to ``finish``, in ``build/flow`` (the flow's
WORK_HOME, so logs, reports and results stay there). ``flow/figures.py`` then reads the flow's
reports and prints the routed block's figures. The script stops with a non-zero exit when a step
of the flow fails, or when a report it needs is missing, cannot be read or disagrees with the
flow's own metrics.

Commands::

   make flow                                   # or: bash flow/run.sh
   signoff sim signoff/column.toml flow        # the same, as the command bench flow

The bench needs ``$FLOW_HOME`` (the ``flow`` folder of OpenROAD-flow-scripts) and yosys,
openroad, klayout and python3 on the path. ``$PYTHON_EXE`` is used by the flow when it is set.
A run with an empty ``HOME`` and no ``PYTHON_EXE`` gave the same figures.

Settings
--------

============================  =================================  =========================================
Setting                       Value                              Reason
============================  =================================  =========================================
SYNTH_HDL_FRONTEND            slang                              SystemVerilog (packed struct, functions)
CORNERS                       slow fast                          setup is repaired at slow, hold at fast
SLOW_LIB_FILES                1.08 V, 125 C                      the kit's slow standard cells
FAST_LIB_FILES                1.32 V, -40 C                      the kit's fast standard cells
HOLD_SLACK_MARGIN             0.1 ns                             hold is repaired past zero
CORE_UTILIZATION              55 %                               small die, routes clean
PLACE_DENSITY                 0.7                                above the utilization
CTS_CLUSTER_SIZE              8                                  the Liberty's fanout limit of 8
CTS_BUF_DISTANCE              60 um                              keeps the tree's root within fanout 8
MAKE_TRACKS                   0.48 um in x, 0.42 um in y         Metal1 to Metal5 on the cells' grid
FASTROUTE_TCL                 layer adjustment 0.3               Metal2 to Metal5
FILL_CELLS                    sg13g2_fill_1, sg13g2_fill_2       no decap cells in the fill
POST_FINAL_REPORT_TCL         ``flow/corners.tcl``               worst paths at each corner, check_setup
NUM_CORES                     2                                  CI budget
============================  =================================  =========================================

The kit's Liberty corners are wider than the specification's range (1.08 to 1.32 V, -20 to
85 C), so the slack figures are on the safe side in supply and temperature. The flow extracts
the routed nets once, with the platform's OpenRCX rules at nominal RC, and times both Liberty
corners on that one extraction. The sign-off's own timing would use maximum RC at slow and
minimum RC at fast. That check is not applied to this block, which is judged through the
flow's figures.

Constraints
-----------

The SDC (``flow/constraint.sdc``) times the fast mode's 10 MHz clock (100 ns, 50 % duty).
Every state bit is a pair of a rising-edge and a falling-edge register, so most paths are
half-cycle paths of 50 ns. The standard mode's 1 MHz clock gives ten times more time, so it is
not timed separately. A 5 % derate (0.95 early, 1.05 late) is set on every cell and net delay,
clock and data alike. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

============  =======================  ==============  ===========================================
Port          Delay (ns)               Drive or load   Reason
============  =======================  ==============  ===========================================
clk           clock                    sg13g2_buf_2    the column's clock buffer
start, mode   max 20, min 0.5          sg13g2_buf_1    launched by the column's logic on the rising
                                                       edge, a fifth of the period for it
rst_n         max 20, min 0.5          sg13g2_buf_1    as start; released by a two-stage synchroniser
cmp           max 40, min 1.0          sg13g2_buf_1    follows the strobe (rising edge) through the
                                                       latch and its buffer, taken at the next
                                                       falling edge: 40 ns of the half-period for
                                                       the comparator, 10 for the logic
outputs       max 45, min 0            10 fF           against both edges, so that every output
                                                       settles within 5 ns of the edge that launched
                                                       it and the switches and plate drivers keep
                                                       the rest of the half-period
done, code    as outputs               20 fF           these leave the column, so the wire is longer
============  =======================  ==============  ===========================================

An output load is one kit cell input (about 3 fF) and the wire beside the block. The earliest
input arrivals leave out the sending block's own clock-tree delay, which makes the hold checks
at the inputs pessimistic.

Figures
-------

Three runs of the final settings (``make flow``, the empty-HOME run and ``signoff sim``) gave
exactly the same figures.

=======================================  ===================
Figure                                   Value
=======================================  ===================
Setup slack, slow corner                 3.328 ns
Setup slack, fast corner                 4.207 ns
Hold slack, slow corner                  0.181 ns
Hold slack, fast corner                  0.144 ns
Detailed-route DRC violations            0
Antenna violations (nets)                0
Max slew, capacitance, fanout            0
Cell area (no fill)                      10785 um\ :sup:`2`
Cells (no fill)                          731
Registers                                94
Core area                                17088 um\ :sup:`2` (63 % used)
Die                                      168.31 x 168.31 um (28328 um\ :sup:`2`)
CPU time                                 about 180 to 200 s (2.3 to 2.6 min wall on 2 threads)
=======================================  ===================

The worst setup path runs from a falling-edge register (``fall_q[24]``) through its XOR to
``b[5]``. It arrives 1.47 ns after its clock edge at the slow corner, clock tree included,
against the 5 ns output budget less 0.2 ns of uncertainty. The worst hold path is a
falling-edge register feeding itself at the fast corner, and the flow's hold repair keeps its
slack above the 0.1 ns margin. The area comprises 94 registers (4605 um\ :sup:`2`), 441
combinational cells, 30 clock buffers, 48 clock inverters (one for each falling-edge register,
because the kit has no falling-edge flip-flop) and 82 port and repair buffers. Detailed routing
converged from 231 violations after the first pass to none after the fourth.

How the figures are read
------------------------

The figures the rows judge are these:

* ``violations`` is the sum of the detailed router's DRC violations (``5_route_drc.rpt``), the
  antenna checker's violating nets after routing (``drt_antennas.log``) and the maximum slew,
  capacitance and fanout violations of the routed block (``6_finish.rpt``). Each part is also
  printed alone. Unrouted nets or a global route that cannot finish stop the flow itself.
* ``setup_slack_ns`` and ``hold_slack_ns`` are the worst of the slow and fast corners, each from
  report_checks at that corner alone after extraction (``6_CORNER_setup.rpt`` and
  ``6_CORNER_hold.rpt``, written by ``flow/corners.tcl``). Recovery and removal count as setup
  and hold.
* ``area_um2``, ``cells`` and ``die_area_um2`` come from the flow's final metrics, and the die's
  width and height from the DEF.

A clean router and a clean antenna check both write an empty report. An empty report is
therefore accepted only when the flow's own metric for it (``5_2_route.json``) is also zero. In
the same way, the worst slack over both corners must match the flow's own worst slack
(``6_report.json``) to 2 ps, and each slack report must name its corner. An empty
``6_check_setup.rpt`` shows that no port or register is left unconstrained. Any other content
stops the script. ``tests/test_flow.py`` covers the reader with hand-written report excerpts in
``tests/cases/flow``.

Checks not run here
-------------------

KLayout's DRC of the final GDS (the flow's ``make drc``, with the kit's minimal deck) is not part
of ``finish`` and not counted. Run once on this layout, it reported 15 items, all of them
density rules of Activ, GatPoly, Metal1 to Metal5 and the top metals, each over the whole die.
These rules apply at chip level, where fill is added. The flow's ``make lvs`` fails as
installed, so it was not run.

The failures met while setting up the flow are in the design notes, section "Sequencer flow".
