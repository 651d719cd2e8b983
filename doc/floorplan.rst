Floorplan sketch
================

The slice is planned around its one drawn block, ``delay_ring``, which is
329.95 x 95.59 um (31,540 um2, ``make layout``). The pads sit on the left
edge, the data path runs left to right along the middle, and the line and
the ring share one ``vbn`` and one ``vbp`` run inside the drawn block. The
samplers stand above the line's four tap ports, which the block places 83 um
apart along its top edge, and the clock spine runs along them. The slice is
now about 600 x 300 um.

::

     0      80     160                                      490      600 um
   300 +------+------+----------------------------------------+--------+
       |      |      |  samplers 0..3 (MS, MSM), one pair a tap | cml2cm.|
       | pad  | CTLE |  ========== clock spine ===========      | deser. |
   150 | ESD  |      |  delay_ring (drawn, 330 x 90 um):        |        |
       | term.|      |    pre-driver, line of 7 cells   (top)   | clock  |
       |      | bias |    ring in two rows, replica     (below) | buffer |
     0 +------+------+----------------------------------------+--------+

Inside ``delay_ring`` the line runs along the top row, from the pre-driver at
the left to the end stage at the right. The ring is folded into two rows
under it, the lower row turned about, so that the turn from cell 3 to cell 4
and the crossover from cell 7 to cell 0 are drawn to the length of a hop
between neighbours. The replica and the swing reference's divider sit to the
right of the ring. The tap ports ``t0`` to ``t3`` are on metal 2 at the top
of the line row (x 61, 144, 227 and 310 um), ``clkp`` and ``clkn`` at the
bottom left, and ``vbn``, ``vdd`` and ``vss`` on metal 4 straps at the left
edge.

Wire loads placed in ``spice/rx_slice.sp`` (per side for differential nets):

=============================================  =========  ========
net                                            length um  load fF
=============================================  =========  ========
pad to CTLE input                              60         9
CTLE output to line buffer                     40         6
sampler output to its cml2cmos                 20         3
cml2cmos output to the deserializer            60         9
clock buffer output to the clock cml2cmos      30         4.5
``vbn``, ``vbn_ctle``, ``vbn_buf``,            300        45
``vbn_smp``, ``vbn_clk`` runs
deserializer outputs to the slice ports        40         6
``clk250`` to the slice port                   40         6
=============================================  =========  ========

Wires inside a block (the clock spine along the samplers, for example) are
estimated in that block's own netlist with the same 0.15 fF/um. Inside
``delay_ring`` the estimates are gone, and every bench that lists the block
simulates its extraction. Every cell output of the line and the ring carries
one next-cell input and one tap load over drawn wires of equal length. The
extraction gives the wiring below, against the 7.5 fF a side on every cell
output and nothing on the inner nodes that the schematic carried
(``PYTHONPATH=scripts python3 -m kosrin.wire_caps
build/extracted/delay_ring.spice`` after ``make layout`` and ``signoff
extract signoff/delay_ring.toml delay_ring``). A net's total includes its
coupling to its partner, which loads a differential edge twice.

==============================================  ============  ============
nets (a side)                                   total fF      to partner
==============================================  ============  ============
``prep``, ``pren``, into the copy cell          9.9, 10.0     1.7
taps ``t0`` to ``t2``, up to their ports        21.4 to 21.6  4.3
tap ``t3``, with the end stage                  23.0, 21.2    5.1
line outputs with tap loads (``l1, l3, l5``)    23.6 to 24.1  4.8
ring outputs ``r0`` to ``r6``                   23.5 to 24.0  4.7 to 4.8
``clkp``, ``clkn``, up to their ports           23.4, 19.9    4.2
cells' inner nodes (``mid``)                    12.3 to 12.4  0.7
``vbp``                                         135.8
==============================================  ============  ============

The taps carry about 2.4 fF less inside the block than the nodes with tap
loads, because their samplers' wiring is outside it. ``clkp`` carries 3.5 fF
more than ``clkn``, which no bench has weighed yet.

Note that the drawn line spreads the four taps over 250 um, so the samplers'
clock spine will be longer than the 30 um that ``ckp`` and ``ckn`` carry in
``spice/rx_slice.sp``. That estimate stands until the slice itself is drawn.
