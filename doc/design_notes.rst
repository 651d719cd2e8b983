Design notes
============

Each note records a design failure met while building the slice, with its
cause and the fix that went in. Figures name the run that showed them.

Closing the lane
----------------

The lane was closed first with the behavioural stand-ins of
``benches/standins.sp`` and then with the transistor cells swapped in a few
at a time (``make lane-behavioural SWAPPED="..."``, at tt). Each step ran the
same lane bench, and each closed with no errors before the next swap.

=====================================================  ==============  ===========
cells as transistors                                   errors / bits   phase
=====================================================  ==============  ===========
none (all stand-ins)                                   0 / 315         -0.03 UI
rx_pad, ctle, clock_buffer, sampler, cml2cmos          0 / 308         -0.08 UI
the above and deserializer                             0 / 308         +0.02 UI
every cell (``signoff sim``, tt, ss, ff)               0 / 311, 311,   +0.005,
                                                       310             -0.001,
                                                                       +0.027 UI
=====================================================  ==============  ===========

The second row still used the pilot's alternating sweep, and the last row
followed the two fixes noted below under the ring's wire and the falling-edge
samplers.

Channel
-------

Ripple from lumped loss cells
   Plain series-R and shunt-G cells between the delay lines rippled by about
   1.5 dB above 1.6 GHz and made the loss curve non-monotonic. Each cell
   reflects about R/2Z0 and the cells sit 0.84 ns apart, so the reflections
   add up at multiples of 0.6 GHz. Every loss is now split half into the
   series arm and half into its dual in the shunt arm, so each cell stays
   matched.

Balanced L-cells still rippled
   Once a cell's loss neared 5 dB the L-section's input impedance moved
   enough to ripple again. The series arm is now split in two halves around
   the shunt arm, which leaves under 0.25 dB of ripple.

AC sweep from 0 Hz was singular
   At DC the three T lines of a cell pin the same node voltages twice. The
   DC bin of the FFT is taken at 1 Hz. The operating point with a 1.2 V
   common mode and the transient run normally.

Loss tangent applied twice
   The dielectric fit was normalised to the loss tangent and then multiplied
   by it again, so the FR4 loss was 50 times too small. A comparison with
   the closed-form line showed 3.8 dB at 5 GHz. The fit is now per unit loss
   tangent, and a test against the closed form guards it.

Extra delay from the dielectric branches
   Their low-frequency capacitance added about 16 degrees of phase at 1 GHz.
   The delay lines now give up that capacitance, which leaves about 1 degree.

Pad and CTLE
------------

The plain p clamp stopped the transient
   With the kit's plain ``diode_pd2nw_05v5`` against the ideal vdd source the
   transient stopped in its first picoseconds with a timestep too small, even
   with no signal. The model's near-zero internal series resistance meets an
   ideal source there. The kit's ``_esd`` variants carry an explicit 1.1 ohm
   and run clean.

The first CTLE had 7 dB of DC loss
   With 40 um input pairs at 1 mA the first stage's sources sat at 0.34 V,
   leaving too much overdrive and too little gm against the degeneration.
   Pairs of 100 um, a 420 ohm first load and 240 ohm of second-stage
   degeneration, with the capacitors scaled to keep the zeros, bring the DC
   gain to +0.2 dB.

The return-loss measure saved nothing
   A ``.meas`` that named a node only inside ``vdb()`` left ngspice with no
   saved vector, and the ac analysis aborted. The pad deck now saves the node
   explicitly. Because ``.meas`` can't take a minimum of ``-vdb``, the deck
   drives through -50 ohm a side behind 1 F blocks, so the measured node is
   the inverse of the reflection coefficient.

Delay line, ring and bias
-------------------------

The replica's amplifier had no headroom
   A five-transistor OTA with a pfet_01v8 mirror left its input pair in
   triode at 1.5 V inputs, and the loop parked ``vbp`` at 0. A low-threshold
   mirror and a low-threshold follower keep the amplifier's output near the
   mirror voltage and cut the replica's error from 27 mV to 5 mV.

The replica loop oscillated
   Without compensation ``vbp`` swung from 0.28 to 0.60 V under data and the
   tap 0 to tap 3 jitter was 160 ps. A MIM capacitor on the amplifier's output
   fixed it. It was trimmed from 200 to 70 fF so that ss settles within 8 ns
   while ff stays stable under data.

``vbn`` recovered slowly after a fine step
   Turning a long fine leg off kicked the shared gate line of about 20 pF,
   which took about 30 ns to recover. Each fine leg now steers its current
   between a trim diode and an equal dump diode on a gate line of its own,
   and the ``vbn`` diode is three times wider.

Stage gain below 2 at ss
   The first pair (w=6, l=0.15) gave a gain of 1.88 at tt and 1.64 at ss. A
   w=10, l=0.18 pair gives 2.23 and 1.77 at 1.4 times the current. The slow
   corner is still short of 2, and a small cross-coupled pair on the loads is
   the next step.

A model check failed at ff
   nfet_01v8 with w=6, l=0.15 and nf of 2 or 3 fails the BSIM4 parameter check
   at ff and -40 C with a negative mobility. That geometry is avoided, and
   every device used has run at all three corners.

A gap between bands 7 and 8
   The band DAC's top leg was about 2 uA large through the narrow-width
   effect, which left a 1 MHz gap at tt. The band 3 leg's width was trimmed.

Deserializer
------------

clk250 came late in the first cut
   The divider's slave was the shared minimum latch and drove a NOR, an extra
   inverter and the predriver, so ``clk250`` came about 0.4 ns after the
   falling edge of ``ck500`` at tt. That eats into the 1 ns the output latches
   have. A dedicated slave with larger pass gates, which reuses the predriver
   as the inverse phase, gives 0.35 ns at tt and 0.44 ns at ss.

The divider's start state would not hold
   ``.ic`` on the phase node did not hold, because the slave is open while
   ``ck500`` is low and the phase snapped back to the master's value at t=0.
   The block bench sets the master's storage node together with the phase.

The capture window was measured one way only
   Probing only rising data edges gave 0.79 ns of setup slack at tt. Falling
   edges are captured up to 80 ps earlier, so the bench probes both
   directions and reports the worse, 0.70 ns.

Samplers and clock buffer
-------------------------

The first latch did not regenerate
   With nfet_01v8 throughout and a w=3 cross-coupled pair, the outputs sat
   at 2 mV. The kit's nfet has an effective threshold near 0.65 V, so at
   0.4 mA the pair ran at 0.3 to 0.5 V of overdrive and gm R stayed below 1.
   A w=8 low-threshold cross-coupled pair brings the loop gain to about 2.

The clock pair did not switch fully
   With a w=4 clock pair the 0.4 mA tail split only 75/25 at ss, and the held
   swing fell to 0.1 to 0.17 V. The stacked clock device sits in triode and a
   300 mV clock can't turn the other side off. A w=8 low-threshold clock pair
   and a clock common mode 0.15 V lower fixed it. Drops of 0.45 V or more
   starve the tail at ss.

The falling-edge samplers failed at ss in the whole lane
   The first whole-lane run at ss_125C_1v71 made 74 errors in 308 bits, all
   in the four bits from the falling-edge samplers, while the eyes were
   open (344 mVppd at the CTLE, 0.78 UI at tap 3). The MSM's first latch
   opens at the rising edge just as the master of the flop behind it
   closes. At ss its held value of about 240 mV was too weak against its
   input pair, still partly on while the clock steered, and it followed the
   first latch's new value. A 70 ns run at ss counted 14 wrong falling-edge
   decisions in 28. A clock swing raised from 504 to 660 mVppd left the 14,
   and a cross-coupled pair widened from 8 to 12 um brought them to none.

Lane bench
----------

The edge samplers decide ahead of the clock's crossing
   The first behavioural lane placed tap 1's crossings on the clock's zero
   crossing and closed with no errors, yet all 156 votes were early. A latch
   decides on its input a little before the clock crosses, and a clean eye
   has a narrow crossing spread, so any such offset puts every vote on one
   side and the phase can't be placed. The pilot now sweeps tap 1's
   crossings across the clock at one per cent off rate and reads the tap 1
   and tap 3 samplers' decisions, and the main run places the crossings
   where the votes turn.

The pilot's 1010 sweep placed the clock 0.08 UI early
   With transistor samplers and the other cells behavioural, a pilot that
   swept an alternating pattern put the main run's phase at -0.08 UI, close
   to the bench's 0.1 UI bound. An alternating pattern crosses only after
   single bits, while PRBS7 also crosses after runs, later or earlier by the
   CTLE's residual imbalance. The pilot now sweeps PRBS7 and takes the median
   latency of its transitions, so the main run centres the same spread it
   sees.

The boost search by eye height chose the most boost
   At the CTLE output the eye height kept rising up to code 7, because the
   second stage limits and hides over-equalisation, while the eye width
   barely moved. The lane's search now does what the logic's search will
   do. Among codes with an open eye it takes the one whose crossings after a
   run and after a single bit come closest together, which is code 4 at tt
   (-8 ps, against +16 ps at code 3 and -26 ps at code 5).

ngspice stopped at a round stop time
   A CTLE run aborted with a timestep too small exactly at its 97.5 ns stop
   time and ran clean when stopped at 97.3 ns. Stop times are now moved off
   the transmitter's grid by 13.7 ps.

The whole lane's ring ran 1.8 % slow against the code search
   With the codes for 500.0 MHz from the ring-only runs, the whole lane's
   pilot measured 491.0 MHz at tt, 491.8 MHz at ss and 490.1 MHz at ff. A
   120 ns ring-only run held 499.98 MHz with the line idle and with the line
   toggling, so neither settling nor data caused it. The cause was the slice's
   wire estimates: 9 fF on the ring node that feeds the clock buffer and
   7.5 fF on each tap, on top of the 30 um run that ``delay_ring`` already
   carries on every cell output. One heavier node in sixteen slowed the ring,
   and heavier taps would have pulled the tap spacing off the ring's period.
   The samplers and the clock buffer's input now sit within that 30 um run,
   so the slice adds no wire there and every cell output carries the same
   load.
