Logic place and route
=====================

The logic goes through the kit's stock OpenROAD flow (ORFS, platform
sky130hd) from one configuration, ``flow/config.mk``, and one constraints
file, ``flow/rx_logic.sdc``. The ``flow`` bench (``make flow``) runs the whole
flow from synthesis to the final GDS in its own run folder, with the flow's
``WORK_HOME`` pointed there, and prints the routed logic's worst slack at the
slow and fast libraries, the derate that its final timing session applied and
the detailed router's violation count. ``make flow-png`` draws the routed
logic from the bench's GDS.

.. image:: rx_logic_routed.png

Configuration
-------------

Synthesis reads ``rtl/files.f`` through Yosys's slang front end. Timing is
repaired and reported at two corners at once:

=========  ====================================  ===================================
corner     Liberty                               use
=========  ====================================  ===================================
``slow``   ``sky130_fd_sc_hd__ss_100C_1v60``     setup, slower than the slice's ss, 125 C, 1.71 V
``fast``   ``sky130_fd_sc_hd__ff_n40C_1v95``     hold
=========  ====================================  ===================================

The settings that keep the run short and its figures true are these:

==============================  =========  =====================================================
setting                         value      reason
==============================  =========  =====================================================
``CORE_UTILIZATION``            30 %       room for the router, so that detailed routing closes
``PLACE_DENSITY``               0.45       spreads the cells to match
``GPL_TIMING_DRIVEN``           0          the placer's own timing passes cost time and move little
``REMOVE_ABC_BUFFERS``          1          the floorplan's timing repair ran for thousands of moves
``SKIP_CTS_REPAIR_TIMING``      1          timing is repaired in ``flow/post_cts.tcl`` instead
``KOSRIN_REPAIR_ITERATIONS``    400        bounds the one timing repair, after the clock tree
``HOLD_SLACK_MARGIN``           0.05 ns    hold repair aims a little past zero
``SKIP_INCREMENTAL_REPAIR``     1          no second repair after global routing
``SKIP_LAST_GASP``              1          no last-gasp sizing pass
``DETAILED_ROUTE_END_ITERATION``  20       bounds detailed routing by count
==============================  =========  =====================================================

Port budgets and crossings must follow the built clock tree, so the flow
skips its own repair after the tree. ``flow/post_cts.tcl`` sets
``clock_tree_built``, reads the constraints again by the path in
``KOSRIN_SDC`` (the flow has dropped ``SDC_FILE`` by then), repairs setup and
hold, and legalises the placement. ``flow/final_report.tcl`` runs at the end
of the flow's final report, with the extracted parasitics loaded, and writes
the worst slack of each corner, the cell and flop counts and the session's
constraints as it holds them (``write_sdc``) into the flow's reports. The
bench reads the derate from that written copy, so a derate that the session
never applied can't be reported.

Constraints
-----------

=================  ========  ==========================================================
clock              period    registers
=================  ========  ==========================================================
``ref_clk``        8.0 ns    registers, sequencer, frequency detector's windows
``clk250``         3.7 ns    every register on the ring clock (the mission clock)
``clk250_count``   2.5 ns    the frequency detector's edge counters only
``clk125``         7.4 ns    generated on the divider register, loop, CTLE search, PRBS checker
=================  ========  ==========================================================

``clk250`` is the fastest ring that any band the sequencer allows reaches over
its fine range (about 540 MHz, so 270 MHz at the port). During band search the
ring may run anywhere in its range, up to about 800 MHz at the fast corner,
but only the edge counters run then. ``clk250_count`` is a second clock on the
same port at that speed. It is created only once the clock tree is built,
because the tree builder stops on two clocks at one port.

The exceptions, each with its reason beside it in the file:

- ``clk250`` and ``clk250_count`` are the one ring clock in two modes, so no
  path runs between them (false paths both ways, and from ``clk125``).
- Paths that ``clk250_count`` launches into any register other than the
  counters are false, because those registers are held in reset while the
  ring may run that fast.
- Crossings between ``ref_clk`` and the ring clocks are bounded by
  ``set_max_delay -ignore_clock_latency`` on the data path (3.7 ns, one
  mission cycle) with ``set_false_path -hold``. The Gray counts from the
  counters are bounded at 2.5 ns, so the bits of a sampled count differ by at
  most one count.
- ``rst_n`` is asserted asynchronously and released through a synchroniser
  in each domain, so it is bounded at 3.7 ns without a hold check.

The counters are named once, in ``counter_patterns``. When they move into
their own module, that line becomes ``{frequency.*edge_counter*}`` and nothing
else changes. ``clk125`` goes with the divider, and its output word clock is
then a generated clock on a gate after the register that drives the port.

The interface engineer's ``flow/interface.sdc`` gives the ``data`` and
``edges`` input delays, against the falling edge of ``clk250``. The register
bus and the outputs are timed against ``ref_clk`` (2.0 ns in and out), and
``rx_word`` against ``clk125`` (1.0 ns), each counted from the clock's mean
arrival at the registers once the tree is built.

Results
-------

RESULTS
