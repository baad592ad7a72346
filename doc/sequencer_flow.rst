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

The figures below come from one run of ``bash flow/run.sh`` (the command of the flow bench and of
``make flow``) on the present RTL, whose outputs are gated by the reset, with all four output delays
of each port in force.

=======================================  ===================
Figure                                   Value
=======================================  ===================
Setup slack, slow corner                 2.112 ns
Setup slack, fast corner                 3.723 ns
Hold slack, slow corner                  0.169 ns
Hold slack, fast corner                  0.141 ns
Detailed-route DRC violations            0
Antenna violations (nets)                0
Max slew, capacitance, fanout            0
Kit DRC of the routed GDS (no density)   0
Output delays missing                    0
Reset test on the routed netlist         0 pulses, 0 unknown bits
Cell area (no fill)                      11465 um\ :sup:`2`
Cells (no fill)                          796
Die                                      173.70 x 173.70 um (30170 um\ :sup:`2`)
CPU time                                 about 3 min for the flow, 50 s for the kit's DRC
=======================================  ===================

The worst setup path is now a recovery check: the synchronised reset (``reset_sync[1]``) reaching
the clear of a falling-edge register, which also drives the 29 output gates. Before the falling-edge
output delay was in force, the worst path ran from a falling-edge register through its XOR to ``b[5]``,
checked against 54.8 ns in place of 5 ns for the outputs launched on the rising edge.

How the figures are read
------------------------

The figures the rows judge are these:

* ``violations`` is the sum of the detailed router's DRC violations (``5_route_drc.rpt``), the
  antenna checker's violating nets after routing (``drt_antennas.log``), the maximum slew,
  capacitance and fanout violations of the routed block (``6_finish.rpt``) and the markers of the
  kit's KLayout DRC of the routed GDS, main and extra rules without the density rules
  (``drc/6_final_sar_seq_full.lyrdb``, which must hold rules of both decks). Each part is also
  printed alone.
* ``output_delays_missing`` counts, over every bit of the netlist's output ports, the delays
  missing from the constraints the flow writes for the routed block (``6_final.sdc``): a max and a
  min against each clock edge. Without ``-add_delay`` a later ``set_output_delay`` replaces an
  earlier one of the same port, which had dropped the falling-edge max delay.
* ``gate_reset_pulses`` and ``gate_reset_unknowns`` come from the reset test on the routed netlist
  (``flow/gate_reset.py``, see the sequencer verification notes). Unrouted nets or a global route that cannot finish stop the flow itself.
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

Three checks are not run and stand in ``signoff/pending``: the routed block's LVS (the flow's
``make lvs`` fails as installed), the kit's density rules (they judge the fill of a whole chip; run
once on an earlier layout of this block they reported 15 items, all density rules over the whole
die), and timing at the largest RC for the slow corner and the least for the fast one (the platform
gives one set of layer RC values, so both corners are timed on the one nominal extraction).

The failures met while setting up the flow are in the design notes, section "Sequencer flow".
