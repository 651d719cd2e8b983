Floorplan sketch
================

The slice is planned as a 400 x 300 um block. Until the timing block is drawn,
the schematic carries wire loads of 0.15 fF/um over the lengths below, taken
from this sketch. The pads sit on the left edge, the data path runs left to
right along the middle, the ring and its replica sit under the delay line so
that every cell shares one ``vbn`` and one ``vbp`` run, and the clock spine
runs along the eight samplers above the line.

::

     0        80       160                      300        400 um
   300 +--------+--------+------------------------+----------+
       |        |        |  samplers 0..3 (MS, MSM)| cml2cmos |
       |  pad   |  CTLE  |  ===== clock spine ===== | deserial.|
   150 |  ESD   |        |  buffer + delay line    |          |
       |  term. |        |  ring + replica         |  clock   |
       |        |  bias  |  clock buffer           |  buffer  |
     0 +--------+--------+------------------------+----------+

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

Wires inside a block (delay cell to delay cell, the clock spine along the
samplers, the taps' runs inside ``delay_ring``) are estimated in that block's
own netlist with the same 0.15 fF/um. Each tap's two samplers, and the clock
buffer's input at its ring cell, sit within the 30 um run that ``delay_ring``
already carries on every cell output, so no wire is added on those nets here.
Every cell output of the line and the ring then carries the same wire, and a
tap's spacing follows the ring's period. Once ``delay_ring`` is drawn its own
estimates are dropped in favour of the extracted capacitance.
