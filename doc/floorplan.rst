Floorplan sketch
================

The slice is planned around its one drawn block, ``delay_ring``, which is
329.95 x 95.59 um (31,540 um2, ``make layout``). The pads sit on the left
edge, the data path runs left to right along the middle, and the line and
the ring share one ``vbn`` and one ``vbp`` run inside the drawn block. The
samplers stand above the line's four tap ports, which the block places 83 um
apart along its top edge, and the clock spine runs along them. The clock
buffer sits under the block's bottom-left corner, at the ring's clock port.
The slice is now about 600 x 300 um.

::

     0      80     160                                      490      600 um
   300 +------+------+----------------------------------------+--------+
       |      |      |  samplers 0..3 (MS, MSM), five latches  | cml2cm.|
       | pad  | CTLE |  a tap, above the taps                  | deser. |
       | ESD  |      |  ====== clock spine, taps 0..3 ======   |        |
   150 | term.|      |  delay_ring (drawn, 330 x 96 um):       |        |
       |      |      |    pre-driver, line of 7 cells   (top)  |        |
       |      | bias |    ring in two rows, replica  (below)   |        |
       |      |      |  clock buffer at the ring's clock port  |        |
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
``vbn``, ``vbn_ctle``, ``vbn_buf``,            300        45
``vbn_smp``, ``vbn_clk`` runs
deserializer outputs to the slice ports        40         6
``clk250`` to the slice port                   40         6
=============================================  =========  ========

Wires inside a block are estimated in that block's own netlist with the same
0.15 fF/um, and the clock spine is one of them (see below). Inside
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
more than ``clkn``. The ``clock_path`` bench simulates the extraction and
reads a duty-cycle error of at most 0.15 ps at the latches (table below), so
the imbalance does not matter.

Clock spine
-----------

The spine carries the clock buffer's output to the twenty latches, five a
tap, and to the clock converter. It is a differential pair of metal 3 wires,
each 2 um wide. The buffer must sit at the ring's clock port, because the
ring node it loads must carry the same wire as every other ring node. From
there a trunk runs 145 um round the block's left edge to its top, and a lead
of 66 um reaches tap 0. The spine then runs along the taps, 83 um apart, and
ends at tap 3, so it is fed at the tap 0 end. Each side is 460 um long.

The sheet resistance is the highest that the kit's technology LEF for
sky130_fd_sc_hd gives metal 3 (0.056 ohm/sq at its max corner, 0.047
nominal), so the wire is 0.028 ohm/um. The capacitance is the project's
0.15 fF/um, which covers the 0.107 fF/um that the nominal LEF gives a 2 um
metal 3 wire over substrate. ``spice/clock_buffer.sp`` carries the spine as
a ladder of eleven R-C sections a side, with the capacitor at the far end of
each resistor. The tap nodes ``ck0`` to ``ck3`` are ports of the buffer, and
every latch of a tap hangs on its tap's node.

============================  ======  ========  =========  =======
piece (a side)                length  sections  R a        C a
                              um                section    section
============================  ======  ========  =========  =======
trunk, buffer to the top      145     3         1.352 ohm  7.25 fF
lead to tap 0                 66      2         0.924 ohm  4.95 fF
each of the three tap gaps    83      2 each    1.162 ohm  6.23 fF
whole spine                   460     11        12.9 ohm   69 fF
============================  ======  ========  =========  =======

At 0.028 ohm/um the spine's RC delay is small against the buffer's 130 ohm
loads, so a feed at the tap 0 end costs about 1 ps of skew and needs no
trunk to the middle of the taps. The skew below is the spread of the
differential clock's zero crossings over the four tap nodes, worst edge of
either sign, and the duty-cycle error is the high time less half the period,
worst cycle and tap. Both come from the ``clock_path`` bench at band 15,
fine 255, with ``delay_ring`` extracted and every other block from its
schematic.

=============  =====  ===========  ============  ========
corner         temp   skew ps      duty-cycle    ring MHz
               C                   error ps
=============  =====  ===========  ============  ========
tt, 1.80 V     -40    1.09         0.11          765.4
tt, 1.80 V     125    1.01         0.09          671.3
ss, 1.71 V     -40    1.07         0.09          739.7
ss, 1.71 V     125    1.01         0.03          658.4
ff, 1.89 V     -40    1.08         0.15          777.1
ff, 1.89 V     125    1.01         0.13          671.4
=============  =====  ===========  ============  ========

Skew and duty cycle are taken in the same run as the divide ratio and the
top frequency. The lane runs near 500 MHz, but the spread comes from the
wire and the shape of the buffer's edges, and neither depends much on the
code. At band 5, fine 204 (467 MHz at tt, 125 C) the bench read 0.99 ps of
skew and 0.11 ps of duty-cycle error, against 1.01 and 0.09 ps at the top
code. The ladder's resistors carry no temperature coefficient. Metal
resistance rises by about 40 % from 25 to 125 C, which would bring the skew
to about 1.4 ps.

The clock is latest at tap 3, about 1 ps after tap 0, so the sampler bench
and the characterisation take their samplers under test on tap 3. The clock
converter ``xcck`` also hangs on tap 3, which is the tap nearest the
deserializer.
