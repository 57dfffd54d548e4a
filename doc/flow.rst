Sequencer through the stock flow
================================

The sequencer (``rtl/artrise_fsm.sv``) goes through OpenROAD-flow-scripts as installed on the machine
(``$FLOW_HOME``, platform sky130hd) at 250 MHz. ``flow/run.sh`` runs the flow with ``flow/config.mk`` and
``flow/constraint.sdc`` in a run folder of its own: ``build/flow`` for ``make flow``, and signoff's run folder
for the flow bench of ``signoff/artrise.toml``. The flow repairs timing at a slow and a fast corner together
(``CORNERS = slow fast``) with a hold margin of 0.1 ns. The script then reads the slack again in OpenSTA on the
routed netlist with the parasitics that the flow extracted (``6_final.spef``), with the slow and the fast
Liberty each loaded alone, and counts the detailed router's DRC errors and the antenna violations left after
routing. A flow step that stops, a missing report, an unparsed slack, a net without parasitics or a complaint
from ``check_setup`` makes the script exit non-zero.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Checks
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - setup and hold, 5% derate
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - setup and hold, 5% derate

The derate is 0.95 early and 1.05 late, on cells and nets, and lives in the SDC, so the flow repairs against
it too. The kit has no library at 1.62 V, so the slow corner takes the nearest below it. Both corners are cold
because the kit's cells are slower cold than hot at the low supply and faster cold at the high one. On one
routed netlist (a scratch run of an early version of the flow) the worst setup slack read -0.81 ns with
ss_n40C_1v60 and -0.30 ns with ss_100C_1v60, and the hold slack was 13 ps smaller with ff_n40C_1v95 than with
ff_100C_1v95.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 4 ns period, 0.1 ns input slew, uncertainty 0.1 ns (setup) and 0.05 ns (hold)
     - the 250 MHz bench clock
   * - wake
     - input delay 1.2 ns (max) and 0.2 ns (min) after the rising edge
     - driven by a register of the lane
   * - ms_start, ms_end, rst_n
     - at most 4 ns to the first synchroniser stage, no hold check
     - asynchronous to clk, each enters a two-flop synchroniser
   * - det_en, nl_on, arm, post_on
     - output delay 2 ns (max) and 0 ns (min), 10 fF load
     - each drives a sky130_fd_sc_hd__buf_1 into a segment driver
   * - ready, timeout
     - output delay 2 ns (max) and 0 ns (min), 10 fF load
     - read by the domain's logic on clk

Every input is driven by a sky130_fd_sc_hd__buf_1.

Note that the wake bench launches wake on the falling edge of clk. With that launch (0.4 ns after the falling
edge) the sequencer misses setup at the slow corner by 0.253 ns, in a scratch run of ``flow/run.sh`` with only
the two wake lines of the SDC changed. A lane must therefore drive wake from a register on the rising edge of
clk, and it must arrive within 1.2 ns of that edge at the slow corner.

Results
-------

The figures below come from ``signoff sim signoff/artrise.toml flow`` at commit f57146e. An earlier direct
run of ``bash flow/run.sh`` gave the same five figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst path
   * - route_violations
     - 0
     - at most 0
     -
   * - setup_slack_slow_ns
     - 0.163
     - at least 0
     - remaining[1] to the timeout register
   * - hold_slack_slow_ns
     - 0.637
     - at least 0
     - end_sync[0] to end_sync[1]
   * - setup_slack_fast_ns
     - 1.340
     - at least 0
     - the timeout register to its output
   * - hold_slack_fast_ns
     - 0.155
     - at least 0
     - end_sync[0] to end_sync[1]

The flow's own final report read a worst setup slack of 0.16 ns, with both corners loaded in one session.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - standard cells, without fill
     - 187
   * - of which registers
     - 30
   * - of which tap cells
     - 44
   * - of which clock buffers and inverters
     - 8
   * - of which buffers from timing repair
     - 26
   * - cell area
     - 1718 um²
   * - core area
     - 3078 um²
   * - die
     - 59.2 um x 59.2 um

The flow took 172 s of the bench's 2 min 57 s on two threads. Pin access in global and detailed routing takes
most of it. The flow's ``make lvs`` fails as installed and is not run.
