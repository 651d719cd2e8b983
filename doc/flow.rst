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

================================  ========  ======================================================
setting                           value     reason
================================  ========  ======================================================
``CORE_UTILIZATION``              30 %      room for the router, so that detailed routing closes
``PLACE_DENSITY``                 0.35      spreads the cells evenly over the core
``CELL_PAD_IN_SITES_*``           1 site    room for pin access beside every cell
``FASTROUTE_TCL``                 own file  withholds 80 % of metal 1 and 50 % of metal 2 from global routing
``GPL_TIMING_DRIVEN``             1         the slow corner's worst setup slack rose by 0.78 ns for about 60 CPU s
``REMOVE_ABC_BUFFERS``            1         the floorplan's timing repair ran for thousands of moves
``SKIP_CTS_REPAIR_TIMING``        1         timing is repaired in ``flow/post_cts.tcl`` instead
``KOSRIN_REPAIR_ITERATIONS``      400       bounds the one timing repair, after the clock tree
``HOLD_SLACK_MARGIN``             0.05 ns   hold repair aims a little past zero
``DONT_USE_CELLS``                23 cells  drive-0 cells, the slowest drive-1 OR and ``a2111o`` cells, every majority gate and four-input mux, which took 0.6 to 1.1 ns on the worst paths, and every flop with a set (1.3 ns from its clock against 0.8 ns)
``SKIP_INCREMENTAL_REPAIR``       1         no second repair after global routing
``SKIP_LAST_GASP``                1         no last-gasp sizing pass
``DETAILED_ROUTE_END_ITERATION``  20        bounds detailed routing by count
``PRE_GLOBAL_ROUTE_TCL``          own file  antenna repair in global routing with diodes only
``KOSRIN_ANTENNA_MARGIN``         60 %      a diode on every net past 40 % of its allowed antenna ratio
``PRE_DETAIL_ROUTE_TCL``          own file  the first detailed route reuses global routing's pin access
================================  ========  ======================================================

Port budgets and crossings must follow the built clock tree, so the flow
skips its own repair after the tree. ``flow/post_cts.tcl`` sets
``clock_tree_built``, reads the constraints again by the path in
``KOSRIN_SDC`` (the flow has dropped ``SDC_FILE`` by then), repairs setup and
hold, and legalises the placement. A second pass repairs hold alone and may
spend setup slack. It exists for the falling-edge counters' reset, whose
removal check the first pass can leave short because a buffer there costs
recovery slack on the same net.

Settings tried for setup at the slow library, each one full run of the
``flow`` bench on the merged RTL:

=========================================  ===========  ============  =========  ======
run                                        setup, slow  ``ref_clk``   hold slow  CPU s
=========================================  ===========  ============  =========  ======
stock settings                             -1.927 ns    -0.908 ns     +0.033 ns  1,347
timing-driven global placement             -1.151 ns    +0.153 ns     -0.018 ns  1,498
the same, ``DONT_USE_CELLS``, hold pass    -1.022 ns    +0.320 ns     +0.100 ns  1,903
=========================================  ===========  ============  =========  ======

The last run's CPU includes an antenna diode round in detailed routing.

A fourth round of re-timing followed, with the majority gates, four-input
muxes and set flops added to ``DONT_USE_CELLS``. Its three scratch runs of
the whole flow read -0.800, -0.460 and -0.545 ns (design notes, Logic).

Pin access is the costliest step of routing on this library, and the stock
flow computes it in global routing and again in every detailed route.
``flow/detail_route_pre.tcl`` passes ``-no_pin_access`` to the first
detailed route, which then takes the access points that global routing left
in the database. A later detailed route, after an antenna round, computes
pin access again, because the new diodes have no access points and the
router stops on them. ``flow/global_route_pre.tcl`` makes the antenna repair
in global routing insert diodes only, and judge every net against its
allowed ratio less ``KOSRIN_ANTENNA_MARGIN`` percent, so that few nets are
left for the rounds after detailed routing. ``flow/final_report.tcl`` runs at the end
of the flow's final report, with the extracted parasitics loaded, and writes
the worst slack of each corner, the cell and flop counts, the count of nets
that ``check_antennas`` finds over the rule on the final routing, and the session's
constraints as it holds them (``write_sdc``) into the flow's reports. The
bench reads the derate from that written copy, so a derate that the session
never applied can't be reported.

Constraints
-----------

=================  ========  ==========================================================
clock              period    registers
=================  ========  ==========================================================
``ref_clk``        8.0 ns    APB registers, sequencer, frequency detector's windows
``clk250``         3.7 ns    every register on the ring clock (the mission clock)
``clk250_count``   2.5 ns    the frequency detector's edge counters only
``clk125``         7.4 ns    generated on the ``clk125`` port, for ``rx_word`` only
=================  ========  ==========================================================

``clk250`` is the fastest ring that a band the search can choose reaches over
its fine range. The ring bench prints it as ``mission_mhz`` (537.6 MHz at
worst, ff, -40 C), under the 540.5 MHz that 3.7 ns allows. During band and
fine search the ring may run anywhere in its range, up to about 800 MHz at
the fast corner, but only the edge counters run then. The mission logic
leaves reset in CDR lock, after the clock monitor has counted the ring under
540 MHz, and a monitor window above it ends the training. ``clk250_count``
is a second clock on the same port at the fastest ring. It is created only
once the clock tree is built, because the tree builder stops on two clocks
at one port.

The exceptions, each with its reason beside it in the file:

- ``clk250`` and ``clk250_count`` are the one ring clock in two modes, so no
  path runs between them.
- Paths that ``clk250_count`` launches from or captures in any register
  other than the counters are false, because those registers are in reset
  whenever the ring may run that fast.
- Crossings between ``ref_clk`` and ``clk250`` are bounded by
  ``set_max_delay -ignore_clock_latency`` on the data path (3.7 ns, one
  mission cycle) with ``set_false_path -hold``. The Gray counts from the
  counters are bounded at 2.5 ns, so the bits of a sampled count differ by at
  most one count.
- ``rst_n`` is asserted asynchronously and released through a synchroniser
  in each domain, so it is bounded at 3.7 ns without a hold check.
- ``rx_word`` changes only on the ``clk250`` edge where ``clk125`` falls, so
  its hold check moves back one word clock (a multicycle of 1 on hold).

``flow/interface.sdc`` gives the ``data`` and ``edges`` input delays against
the falling edge of ``clk250``, with the 20 fF pin load they assume. The
register bus, the status outputs, ``band`` and ``start`` are timed against
``ref_clk``. ``fine`` and ``boost`` are launched on ``clk250`` and timed
against it with 0.5 ns outside for the wire to the slice. ``rx_word`` is
timed against ``clk125`` (1.0 ns). Each delay counts from the clock's mean
arrival at the registers once the tree is built.

Results
-------

The figures below come from the ``flow`` bench in the clean-clone CI run of
62429bf on six cores (run folder ``spec/flow/tt_025C_1v80``; the bench takes
no process corner and times its own slow and fast libraries on the extracted
routing).

==================================  ===========  ===========
figure                              slow         fast
==================================  ===========  ===========
worst setup slack                   -0.545 ns    +0.810 ns
worst hold slack                    +0.118 ns    +0.039 ns
setup, ``ref_clk``                  +0.331 ns    +2.158 ns
setup, ``clk250``                   -0.545 ns    +0.810 ns
setup, ``clk250_count``             +0.323 ns    +1.586 ns
setup, ``clk125``                   +0.421 ns    +2.265 ns
==================================  ===========  ===========

The derate applied in the final session is 5 %, detailed routing ends with
no violation, and the final antenna check finds no net over the rule. The
logic is 13,298 cells after synthesis and 13,640 after placement, the tree
and repair (fill and taps aside), with 2,843 flops. Setup at the slow
library still misses on ``clk250``. The worst paths are the vote sign into
the steer flags, the gearbox's word sums, the shaper's loop and the lock
detector's streaks. Four rounds of re-timing and the settings above are
recorded in ``doc/design_notes.rst``, and the row stands on
``signoff/pending``.

CPU
---

In the same run the flow took 3,371 CPU s and 31 min 16 s of wall time on
three threads (``/usr/bin/time -v``), against the 25 CPU minutes (1,500 s)
that the plan's CPU table gives it, on six cores that the other benches
shared while another run held the machine's other two. In the eight-core
run of d749d76 it took 1,441 CPU s and 15 min 15 s; per stage, from the
flow's own logs in that run:

========================  ========  ========
stage                     wall s    CPU s
========================  ========  ========
synthesis                 68        39
floorplan                 19        15
global placement          146       173
resizing and detailed     57        60
clock tree and repair     88        114
global routing            147       293
detailed routing          248       596
report                    38        58
========================  ========  ========

Detailed routing needed no antenna round in this run. In one earlier run
with the same settings a single antenna diode after detailed routing cost a
second pin access and reroute, and the flow took 1,903 CPU s, so the spread
between runs crosses the budget and ``flow_cpu`` stays on
``signoff/pending``.
