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
``DONT_USE_CELLS``                10 cells  drive-0 cells and the slowest drive-1 OR, majority and ``a2111o`` cells, which took 0.6 to 1.1 ns on the worst paths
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

The figures below come from one run of the ``flow`` bench on today's RTL
(``signoff sim``, run folder ``spec/flow/tt_025C_1v80``; the bench takes no
process corner and times its own slow and fast libraries on the extracted
routing). Timing fails, as expected before the logic is re-timed.

==================================  ===========  ===========
figure                              slow         fast
==================================  ===========  ===========
worst setup slack                   -18.02 ns    -2.51 ns
worst hold slack                    -1.75 ns     -1.91 ns
setup, ``ref_clk``                  -17.67 ns    +0.27 ns
setup, ``clk250``                   -16.42 ns    -2.51 ns
setup, ``clk125``                   -18.02 ns    -2.47 ns
setup, ``clk250_count``             -1.46 ns     +0.75 ns
hold, ``clk125``                    -1.75 ns     -1.91 ns
==================================  ===========  ===========

The derate applied in the final session is 5 %, and detailed routing ends
with no violations (3,490 after its first pass, then 1,174, 850, 83, 33, 5,
3, 3 and 0, plus two short rounds after antenna diodes went in). The logic
is 10,154 cells after synthesis and 10,690 after placement, the tree and
repair (fill and taps aside), with 1,382 flops, on a core of
322,189 um2 (about 568 um square) at 37 % utilisation.

The ``clk125`` hold misses are the divided clock's own latency. The
register that divides ``clk125`` is clocked by ``clk250``, so every
``clk250`` to ``clk125`` path (the gearbox's word into ``rx_word``, for
example) sees about 2 ns of extra capture latency, and hold repair gave up
rather than break setup further. The setup misses are the long single-cycle
paths that the re-timing takes apart: the frequency detector's span error on
``ref_clk``, the vote chain into the loop's ``fine`` on ``clk250`` and the
lock detector's sums on ``clk125``. The edge counters miss by 1.46 ns at
2.5 ns.

CPU
---

The whole flow took 1,793 CPU s and 15 min 49 s of wall time on three
threads (``/usr/bin/time -v``) on the merged RTL of 10,345 synthesised cells,
against the 25 CPU minutes (1,500 s) that the plan's CPU table gives it. The
run used this configuration, with the constraints that name the edge
counters by instance and put ``clk125`` on its port. It routed with no
violations, and the final report's antenna check found no net over the rule.
Per stage, from the flow's own timer:

========================  ========  ========
stage                     wall s    CPU s
========================  ========  ========
synthesis                 30.6      31.3
floorplan                 15.3      16.9
placement                 62.7      93.2
clock tree and repair     68.0      119.6
global routing            121.2     304.6
detailed routing          387.3     989.6
fill, merge and report    58.7      77.2
========================  ========  ========

The stages add up to 1,632 CPU s, and the other 160 s are the flow's own
make and bookkeeping between them. Pin access took 207 CPU s in global
routing. The first detailed route, which reuses it, took 511 CPU s and
closed in five passes (2,228 violations after the first). Detailed routing
then found 3 antenna violations, and that round cost 252 CPU s of pin
access for the 3 new diodes and 152 s of routing. Without that round the
flow would have taken about 1,390 CPU s. The same run on this machine moves
by about a quarter with the other work on it, so these figures are for one
run only. The flow stays over its budget and stands on ``signoff/pending``.
