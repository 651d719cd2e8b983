Design notes
============

Each note records a design failure met while building the slice, with its
cause and the fix that went in. Figures name the run that showed them.

Closing the lane
----------------

The first lane was closed with behavioural stand-ins of every cell and then
with the transistor cells swapped in a few at a time, at tt. Each step ran the
same lane bench, and each closed with no errors before the next swap. The
stand-ins were removed once the lane took its codes from the logic's training
on the model, because that training characterises the real cells.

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
   degeneration, with the capacitors scaled to keep the zeros, brought the
   DC gain to +0.2 dB. The shelf added since (below) puts DC 4.2 dB under
   the band above it.

The return-loss measure saved nothing
   A ``.meas`` that named a node only inside ``vdb()`` left ngspice with no
   saved vector, and the ac analysis aborted. The pad deck now saves the node
   explicitly. Because ``.meas`` can't take a minimum of ``-vdb``, the deck
   drives through -50 ohm a side behind 1 F blocks, so the measured node is
   the inverse of the reflection coefficient.

A lone bit after a long run was lost in the line
   The lane on PRBS7 with three stretches of PRBS31 put in (``lane_long``)
   read 1 error in 400 bits at ff, 125 C, 1.89 V with res and cap low, on
   the codes of its training on the model (band 8, fine 64, boost 5). The
   lost bit was the 1 after 27 zeros, which follow PRBS31's longest run of
   zeros and a lone 1. The boost zeros sat at 250 MHz and above, while the
   cable's skin loss brings about 40 % of a step in after its first
   nanosecond (the CTLE's step run at that corner, code 5), so after a long
   run the lone bit left the CTLE narrow and low (CTLE eye 138 mV and 0.51
   UI over that data). Each limiting line cell then shortened it further,
   and tap 3's eye was shut. The boost search balances crossings after two
   or more equal bits against those after a single bit, and short runs set
   that balance, so no code it could pick was enough. In the model's CTLE
   output at ff, -40 C, a crossing after ten or more equal bits still came
   60 ps late at code 7.

   Stage 1 now carries a shelf in its degeneration, 350 ohm bypassed by
   5.5 pF, which puts DC 4.2 dB under the band above 300 MHz (ac, tt).
   Both boost banks shrank to 0.6 of their size, so that the search's
   balance sits at codes 3 to 5, away from both ends of the range. The
   table gives the lane before and after, from scratch runs of the working
   tree (``signoff sim``, ``delay_ring`` extracted, codes from each run's
   own training on the model). The run before the shelf at ff, 125 C stopped
   on its missing tap spacing, so its figures come from its saved waveforms
   read again by the bench's analysis. In the waveforms of the clean-clone
   CI run of 614feaf the lost bit is 421 ps wide at the CTLE (95 mV peak)
   and 396 ps at tap 3, against 257 ps at the CTLE, 202 ps at tap 0, 112 ps
   at tap 1 and no crossing at tap 3 before.

   ===========================  ====================  ====================
   run                          before the shelf      with the shelf
   ===========================  ====================  ====================
   ``lane_long``, ff, 125 C     1 / 400, tap 3 eye    0 / 400, tap 3 eye
                                0 UI, CTLE eye        0.79 UI, CTLE eye
                                138 mV, 0.51 UI       202 mV, 0.84 UI
   ``lane_long``, ff, -40 C     0 / 400, tap 3 eye    0 / 400, tap 3 eye
                                0.17 UI               0.82 UI
   ``lane_long``, ss, 125 C     0 / 400, tap 3 eye    0 / 400, tap 3 eye
                                0.36 UI               0.85 UI
   ``lane``, ss, 125 C (PRBS7)  0 / 304 in CI, CTLE   0 / 304, CTLE eye
                                eye 347 mV, 0.79 UI   354 mV, 0.95 UI
   ===========================  ====================  ====================

   The shelf's larger drop at DC costs a first-stage tail its headroom
   during a long run at ss, 125 C. Its drain then sits at 205 mV against a
   saturation voltage of 221 mV, and it loses 13 % of its current (an
   operating-point run of the change), where it had 21 mV to spare before.
   The long-run lane at that corner reads as the table shows.

   The model did not show the loss. Its line takes only the CTLE output's
   crossing times, so a narrow bit enters its cells as a full-swing one,
   and the model read no error in 800,000 bits of PRBS31 at code 5 before
   the shelf. With the shelf the slow part of a step outlasts the 20 ns
   step run. Fitted with the four tail time constants of 0.25 to 6 ns, the
   tails followed the run within 1 %, but the model's PRBS eye then read
   1.7 to 4.6 % over the transistors' even with no compression, so no
   compression matched it. The characterisation now fits measured steps
   with a fifth time constant of 20 ns, and the compression is found at
   every corner.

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
   while ff stays stable under data. It became 65 fF after the amplifier was
   rebuilt for mismatch (see the replica loop wandering at ff, -40 C, below),
   and 400 fF with 1.5 kohm once the loop's phase margin was measured.

``vbn`` recovered slowly after a fine step
   Turning a long fine leg off kicked the shared gate line of about 20 pF,
   which took about 30 ns to recover. Each fine leg now steers its current
   between a trim diode and an equal dump diode on a gate line of its own, and
   the ``vbn`` diode is three times wider. That did not yet settle ``vbp`` in
   time at ss, 125 C, which the note on ``vbp`` settling below covers.

Stage gain below 2 at ss
   The first pair (w=6, l=0.15) gave a gain of 1.88 at tt and 1.64 at ss. A
   w=10, l=0.18 pair gives 2.23 and 1.77 at 1.4 times the current. The slow
   corner is still short of 2. No cross-coupled pair was added to the loads in
   the end. The ring bench (every locked corner, schematic) now loses a third
   mode seeded at band 0, fine 0 within 0.9 to 3.7 ns and ends at its
   fundamental.

A model check failed at ff
   nfet_01v8 with w=6, l=0.15 and nf of 2 or 3 fails the BSIM4 parameter check
   at ff and -40 C with a negative mobility. That geometry is avoided, and
   every device used has run at all three corners.

A gap between bands 7 and 8
   The band DAC's top leg was about 2 uA large through the narrow-width
   effect, which left a 1 MHz gap at tt. The band 3 leg's width was trimmed.

Start did not hold the ring at -40 C
   With ``start`` high the ring still ran at ss and ff at -40 C (scratch ring
   deck at ss, -40 C, band 0, fine 0, schematic, 437 mVpp after 26 ns). The
   hold NMOS on cell 0's ``outp`` also dragged the next sub-stage's tail down,
   which starved cell 1 and left a high-gain balance point where the loop could
   run. The hold now lifts ``outp`` to vdd with a PMOS and sinks one
   tail-current copy from ``outn``. No clock then moved over 100 ns at ss or
   ff, -40 C.

``vbp`` settled slowly after a 16-code fine step (R11)
   At ss, 125 C, band 8, ``vbp`` took over 57 ns to settle to 1 % from fine 0
   to 16 (scratch ring deck, schematic). The idle trim diode carried almost no
   current, and the switched leg's drain kicked the 20 pF fine gate line. Each
   diode now carries 64 standing units and every leg has a cascode
   (``fine_cascode``). The ring bench at ss, 125 C (schematic) still reads
   8.04 ns from fine 239 to 255, 0.04 ns over the 8 ns row. Note that the 1.2
   to 1.6 mV step needs reltol 1e-6.

Ring frequency spread over mismatch (R13)
   Twelve mismatch samples at tt gave 2.8 % sigma (band 6, fine 77, scratch
   ring deck, schematic), following the replica amplifier's offset and ``vbn``
   against a 5/0.5 um iref diode that fed 1 um legs. Iref and its copy are now
   20/2 um, every base and band leg is 2 um long, the amplifier's pair is
   4/1 um and the replica is two delay stages, written out because ``m=2`` did
   not act as two stages in ngspice. The ``ring_spread`` run (30 seeds at tt,
   schematic) reads 1.906 % sigma over mean against the row's 2 %.

The replica loop wandered at ff, -40 C
   A 4/1 um mirror in the replica amplifier let ``vbp`` oscillate slowly with
   the ring running, and the period wandered by 1 to 3 % at ff, -40 C (scratch
   ring deck, schematic). Its pole and the heavily loaded ``vbp`` node sat too
   close to the loop's crossing, and the 150 fF that calmed it slowed settling
   at ss, 125 C to 10.8 to 11.3 ns. The mirror is back at 2/0.5 um, the
   follower and its tail are doubled (2 mS, 200 uA), and 65 fF holds the
   periods within 0.1 % at ff, -40 C.

The fine LSB spreads too far over the corners
   The ring bench (schematic) reads a fine LSB of 397 ppm at ff, -40 C, outside
   its 200 to 350 ppm design range, and 214 ppm at ss, 125 C. The ratio of 1.86
   is more than the 1.75 that the window allows, so no scaling of the fine span
   brings both in. The fine legs run in weak inversion from their own gate line
   while the band legs run in strong inversion. A fix would derive the fine
   unit from the base leg's current. That was not attempted.

The taps run 6 to 7 % long
   With the preamplifiers on the taps the mean tap spacing at 500 MHz is 265.9
   to 266.8 ps at tt and 267.2 to 267.9 ps at ss, 125 C (taps bench,
   schematic). That is inside the specification's 225 to 275 ps but more than
   the 5 % above 250 ps we designed for. A line cell on PRBS7 edges is slower
   than a ring cell, because a ring stage switches before its input has
   finished its swing.

The fine LSB spread too far over the corners
   The ring bench read a fine LSB of 213.6 ppm at ss, 125 C and 397.4 ppm at
   ff, -40 C (schematic), wider than the 200 to 350 ppm the loop is designed
   for. Operating points of the bias block showed why. One fine unit gave
   33.1 nA of tail current at ss and 49.7 nA at ff, -40 C, while the band step
   moved by under 10 %, because the weak-inversion legs followed their own
   5/0.5 diode at a fixed 50 uA rather than iref. At ss, -40 C the legs also
   sat in triode, with 0.11 V on their drains under the cascodes.

   A first fix fed a diode of 86 unit fingers from a 2.5/0.5 copy of
   ``pbias``, with a 2/1 cascode bias diode. The drains rose to 0.28 to
   0.46 V, but the short PMOS copy still lost 8 % at ss to its lower drain
   voltage. The diode is now fed from iref through a 5/2 NMOS and a 20/2 PMOS
   mirror, so a fine unit is a fixed share of iref as a band step is. The unit
   spreads 32.6 to 36.7 nA over the corners, and with 81 fingers the ring bench
   reads an LSB of 244.3 to 303.8 ppm at every corner and temperature.

``vbp`` settled in 8.04 ns at ss, 125 C
   After the fine-leg change it settled in 7.63 ns there, and at ff, -40 C
   every step near fine 239 left a 2 % bump on ``vbp`` 3 to 6 ns later. The
   steered leg kicks the cascode gate line, which recovered in about 3 ns. A
   1 pF MIM capacitor on ``fine_cascode`` removed the bump. Smaller
   compensation capacitors then set the pace at ss, 125 C (single parts of the
   ring bench on scratch copies of the cells): 50 fF gave 6.88 ns, and 40 fF
   gave 6.41 ns but rang at about 700 MHz at ff, -40 C with wiggles of 3 % of
   the step. 40 fF with 3 kohm of res_high_po in series settles in 6.83 ns
   with a monotonic response and went in. The ring bench now reads 4.02 to
   6.63 ns at every corner and temperature.

The ring's spread reached 2.0007 %
   After these changes ``ring_spread`` (30 seeds at tt, schematic) read
   2.0007 % against 2 %. New devices change every sample's draw, so the run is
   not paired with the one before. The replica amplifier's lvt mirror went
   from 2/0.5 to 3/0.75, and the same 30 seeds read 1.858 %.

A band step settles in 20 ns, not 8
   A band change kicks the iref gate line by 3 mV through the channel charge
   of the band switch, and it recovers with a 4 ns time constant. At ss,
   125 C the ring was +4,200 ppm off 8 ns after band 4 to 5, +1,300 ppm at
   13 ns and +100 ppm at 21 ns, while a fine step alone was within 125 ppm at
   9 ns. The old ring bench gave each code 8 ns, so every band's lowest code
   read 0.1 to 0.5 % high. The logic's 0.25 us band windows do not notice.
   Steering the band legs as the fine legs are would shrink the kick, and is
   not tried yet.

The ring bench over its CPU budget
   The ring bench took 329 CPU s a corner and temperature (tt, one worker, old
   and new benches run side by side) against 240 s. Three attempts:

   1. Codes in rising frequency with 5 ns of settling. Every code then follows
      a band change, and codes read 0.3 to 0.6 % off a 12 ns run. Dropped.
   2. Each band's fine 0 then fine 255, 16 ns after a band or supply change and
      8 ns after a fine-only change, shorter windows, and a 15 ps step for the
      band and third-mode runs. Against a 10 ps run with 28 ns after every
      change it reads frequencies 0.02 to 0.15 % low and the LSB within 1 %
      (ss, 125 C). This went in and takes 279 CPU s.
   3. A 20 ps step halved the band runs but read the ring up to 0.37 % low
      and the LSB up to 2 % low. Not taken.

   The band step's 4 ns tail takes 15 of each 16 ns settle, so ``ring_cpu``
   stays pending at 279 CPU s.

   With the drawn block's extraction the bench takes 397 to 503 CPU s a
   corner and temperature. At tt, -40 C it took 403 CPU s, of which the two
   band sweeps took 123 and 134 s, the ``vbp`` steps over bands 4 to 6 took
   100 s, the third mode 28 s, the loop probe 14 s and the fine DAC 5 s. We
   tried three cuts on the ``vbp`` steps, each a rerun of that run's deck:

   1. A 100 ps step instead of 50 ps took 69 CPU s, but 17 of the 18 steps
      read 0.14 to 0.18 ns fast and one read 1 ns slow.
   2. Leaving out the clock buffer, preamplifiers and converter, which sit
      still while the ring is held, took 69 CPU s with the same misreadings,
      because the bias block's other lines lose their loads.
   3. A relative tolerance of 1e-5 instead of 1e-6 took 102 CPU s and
      misread the same way.

   The waveforms also show that both holds before each measured step are
   needed. After the first hold ``vbp`` still moves by 5 to 6 % of the step
   following a fine jump at ss, 125 C (probe deck) and by 7 % following a band
   change at tt, -40 C. Every variant that we tried reads the same steps
   within 0.02 ns of each other and 0.15 ns faster than the bench's own
   setting, so we keep the slower, tighter setting, and ``ring_cpu`` stays
   pending.

The replica loop had almost no phase margin when cold
   The ring bench now opens the replica loop at the sense pair's gate and
   takes its gain from two AC runs, one injecting a voltage and one a
   current, combined as Middlebrook's double injection. The deck is the
   schematic of ``delay_ring`` with the extraction's wiring capacitance on
   every net of the replica and of the block, with the ring held, in one
   ngspice start for bands 0, 4, 8 and 15 at fine 0 and 255. Its known-answer
   tests are two- and three-pole loops and a bilateral break whose loop gain
   is known exactly.

   On the old replica (60 uA tail on ``vbn_buf``, 4/1 pair, 3/0.75 lvt
   mirror, 40 fF with 3 kohm) the probe read these margins (scratch runs of
   the probe, schematic with the extraction's capacitances):

   ==================  ========  ========  ========  ========
   corner              band 0    band 4    band 8    band 15
   ==================  ========  ========  ========  ========
   ff, -40 C, fine 0   -2.4      12.2      26.8
   tt, -40 C, fine 0   2.1       22.8      39.5      57.4
   ss, 125 C, fine 0   116.8     91.7      85.3      88.5
   ==================  ========  ========  ========  ========

   The loop crossed 0 dB at 861 MHz at ff, -40 C, band 0 and at 80 MHz at ss,
   125 C. At the low bands the loads carry little current and sit near
   saturation, so ``vbp`` moves the sense node 2.4 times as far at ff, -40 C,
   band 0 as at ss, 125 C, band 15 (0.4 times), and the fixed tail gave the
   amplifier the same transconductance everywhere.

   The tail now runs on ``vbn`` at 4/22 of a stage tail, so the amplifier's
   current follows the band current, which is the self-biased replica
   bias's idea (J. G. Maneatis, "Low-Jitter Process-Independent DLL and PLL
   Based on Self-Biased Techniques", IEEE JSSC, 1996). That took the spread
   between bands within a corner out, but not the spread with temperature.
   The trials, scratch runs of the probe at ff, -40 C, band 0 and ss, 125 C:

   ==========================================================  ==================  ===============
   change from the old replica                                 ff, -40 C, band 0   ss, 125 C
   ==========================================================  ==================  ===============
   tail on ``vbn`` 4/0.5, pair 8/1, mirror 8/1, 40 fF, 3 kohm   -2.7 deg, 589 MHz   swing -3.0 %
   and 80 fF with 6 kohm                                       14.7 deg, 601 MHz   58 deg
   160 fF with 2 kohm                                          36.8 deg, 393 MHz   band 15 at 69 MHz
   mirror 8/0.5, follower 80/0.15, 200 fF, 1.5 kohm            43.4 deg, 409 MHz   band 15 swing +3.5 %
   pair 16/1, mirror 16/1, 400 fF, 1.5 kohm (went in)          51.2 deg, 249 MHz   swing within 1.5 %
   ==========================================================  ==================  ===============

   The replica that went in reads these margins in degrees, fine 0 / fine 255
   (ring bench, the drawn block's extraction, the probe on the schematic with
   its capacitances):

   ===========  ===========  ===========  ===========  ===========  ===============
   corner       band 0       band 4       band 8       band 15      swing error
   ===========  ===========  ===========  ===========  ===========  ===============
   tt, -40 C    53.2 / 56.9  64.3 / 67.5  72.8 / 75.0  81.5 / 82.8  -0.84 to +0.34 %
   tt, 125 C    69.8 / 72.3  76.1 / 77.6  80.1 / 81.2  85.4 / 87.0  -1.10 to +1.44 %
   ss, -40 C    58.2 / 63.8  73.2 / 76.5  81.4 / 83.3  87.5 / 88.6  -1.35 to -0.08 %
   ss, 125 C    76.2 / 78.7  82.2 / 83.5  85.6 / 86.6  90.5 / 93.2  -1.36 to +1.47 %
   ff, -40 C    52.0 / 53.9  58.2 / 60.5  64.7 / 66.6  73.3 / 74.8  -0.34 to +0.71 %
   ff, 125 C    64.5 / 66.6  70.0 / 71.5  74.0 / 75.1  79.7 / 81.2  -0.68 to +1.79 %
   ===========  ===========  ===========  ===========  ===========  ===============

   At band 0 the loop crosses 0 dB at 232 to 242 MHz when cold and at 83 to
   110 MHz when hot. Over 30 mismatch samples at tt, -40 C, band 0, fine 0
   the margin reads 50.9 to 55.6 deg (``replica_margin`` bench). The larger
   pair also cut the ring's mismatch spread at band 8, fine 64 from 1.62 to
   1.08 % sigma over mean (``ring_spread``, 30 samples at tt, extraction).

The replica's swing fell 26 % short at ss, 125 C
   The old 3/0.75 lvt mirror dropped 0.96 V at 32 uA at ss, 125 C, band 0,
   which left the sense pair 0.24 V of drain, in triode. The amplifier's
   output stopped at 1.34 V, and ``vbp`` could not rise to the 0.68 V that
   band 0 needs there, so the swing read 25.8 % under vdd/6 (scratch run of
   the probe's operating point). The 16/1 pair and mirror drop 0.75 and
   0.56 V there and leave the pair 0.46 V, and the 80/0.15 follower's lower
   Vgs lets ``amp`` reach ``vbp``. The mirror's length sets the error at the
   hot corners' top band, where ``amp`` sits far below the diode. An 8/0.5
   mirror gave +3.9 % at ff, 125 C, band 15 against +1.8 % at 16/1.

``vbp`` settles in 11 ns at ss, 125 C
   With 400 fF the loop crosses 0 dB at 60 to 65 MHz at ss, 125 C around band
   8. After a 16-code step ``vbp`` took 10.2 to 11.5 ns to settle to 1 % at
   bands 6 to 9 where it settled inside the bench's 12 ns segment, and 11 of
   the 24 steps had not settled by then (ring bench, extraction). The old
   replica settled within 6.6 ns there. The bench reads 9.28 ns at tt, 125 C
   and 8.12 ns at ff, 125 C (bands 6 to 9 at both), and 4.54, 7.04 and
   4.71 ns at tt, ss and ff, -40 C, where the bands are 4 to 6, 4 to 7 and 3
   to 6.
   The crossing falls by about four times from ff, -40 C to ss, 125 C at the
   same band, because the pair's transconductance and the replica's gain both
   fall when hot. Trials (scratch settling runs at ss, 125 C, band 8, schematic
   with the extraction's capacitances, and the probe for the margin):

   ============================================================  ===============  ====================
   change                                                        ``vbp``, 1 %     ff, -40 C, band 0
   ============================================================  ===============  ====================
   200 fF                                                        6.3 to 8.6 ns    31 deg
   follower's tail on ``vbn``, so ``vbp`` steps with the band    10.7 to 11.5 ns
   pair 8/1, 200 fF, 2.3 kohm                                    8.0 to 9.6 ns    48.7 deg
   ============================================================  ===============  ====================

   A grid of 48 probes over the follower's tail (400 and 800 uA), the pair
   (12 and 16 um), the mirror (16/1 and 12/0.75), 160 to 200 fF and 2.3 to
   3.1 kohm found no point with 45 deg at ff, -40 C, band 0 that crosses
   above 90 MHz at ss, 125 C, band 8. The margin went first, so
   ``ring_vbp_settling`` stays open at ss, 125 C. A compensation that follows
   temperature, or an amplifier whose transconductance does not fall when
   hot, is the next thing to try.

``vbp`` waits for ``vbn`` at ss, 125 C
   A fine step first has to move ``vbn``, and the bias block's own node
   settles to 1 % in 2.2 to 5.1 ns after the 16-code steps at ss, 125 C,
   band 8, with a time constant near 1 ns. ``vbp`` barely moves in the first
   nanosecond and then falls with a time constant near 2.1 ns, so the replica
   loop sets most of the 11 ns but ``vbn`` alone takes 5 ns of the 8 ns row.
   These are scratch transients of the probe deck, described below, with
   ``vbn`` saved.

   We tried more ideas with the loop probe. Each trial is a scratch run of
   the probe deck (the schematic with the extraction's capacitances, ring
   held) for the margin at ff, -40 C, band 0, fine 0, and for the crossover
   and the six 16-code steps at ss, 125 C, band 8. The step times come from a
   transient of the same deck with the fine bits stepped. On the unchanged
   replica they agree with the ring bench's 10.2 to 11.5 ns at ss, 125 C.
   Sizes are the changes from the replica as drawn (two replica stages, pair
   16/1, mirror 16/1, 400 uA follower tail, 14 x 14 um capacitor of about
   410 fF, 1.5 kohm).

   ====================================================  =================  ==========  ================
   change                                                ff, -40 C, band 0  ss, 125 C   ``vbp``, 1 %
   ====================================================  =================  ==========  ================
   none                                                  52.0 deg, 232 MHz  60-65 MHz   10.8 to 11.5 ns,
                                                                                        3 of 6 unsettled
   nfet 2/1, gate on vdd, for the resistor               47.6 deg, 237 MHz  69 MHz      5 of 6 unsettled
   nfet 2/1.4 for the resistor, 310 fF                   39.0 deg, 287 MHz  92 MHz      10.1 to 11.1 ns
   four stages, 310 fF                                   47.6 deg, 266 MHz  74 MHz      7.9 to 9.6 ns
   six stages, 310 fF                                    49.5 deg, 269 MHz  74 MHz      7.9 to 9.6 ns
   four stages, 260 fF                                   42.4 deg, 283 MHz  82 MHz      6.1 to 8.0 ns
   four stages, 260 fF, 2.2 kohm                         46.0 deg, 309 MHz  84 MHz      7.5 to 9.1 ns
   four stages, 260 fF, 2.9 kohm                         46.2 deg, 345 MHz  89 MHz      8.6 to 10.0 ns
   four stages, 230 fF, 2.2 kohm                         42.1 deg, 319 MHz  91 MHz      6.1 to 8.0 ns
   four stages, 230 fF, 2.9 kohm                         42.8 deg, 351 MHz  95 MHz      7.4 to 9.0 ns
   four stages, 310 fF, 2.2 kohm                         51.3 deg, 297 MHz  77 MHz      9.2 to 10.5 ns
   four stages, 310 fF, 2.9 kohm                         50.6 deg, 339 MHz  81 MHz      10.1 to 11.1 ns
   four stages, nfet 2/1.4 for the resistor, 310 fF      44.7 deg, 298 MHz  93 MHz      10.2 to 11.1 ns
   four stages, 600 uA follower tail, 260 fF             44.6 deg, 282 MHz  81 MHz      6.3 to 8.2 ns
   four stages, 800 uA follower tail, 260 fF             45.8 deg, 281 MHz  81 MHz      6.4 to 8.3 ns
   four stages, 800 uA follower tail, 230 fF             42.2 deg, 294 MHz  87 MHz      5.5 to 7.3 ns
   four stages, 600 uA, 240 fF, 1.7 kohm                 43.6 deg, 298 MHz  86 MHz      5.9 to 7.8 ns
   four stages, 600 uA, 215 fF                           39.3 deg, 301 MHz  90 MHz      6.3 to 7.1 ns
   four stages, 270 fF                                   45.0 deg, 274 MHz  77 MHz      7.0 to 8.8 ns
   four stages, pair 12/1, 260 fF                        47.8 deg, 280 MHz  76 MHz      7.1 to 9.0 ns
   four stages, pair 12/1, 230 fF                        44.0 deg, 293 MHz  82 MHz      6.0 to 7.9 ns
   four stages, pair 8/1, 175 fF                         43.6 deg, 308 MHz  85 MHz      5.3 to 7.2 ns
   four stages, pair 8/1, 600 uA, 175 fF                 46.2 deg, 308 MHz  84 MHz      5.6 to 7.5 ns
   four stages, mirror 12/0.75, 260 fF                   41.3 deg, 319 MHz  85 MHz      7.4 to 9.1 ns
   four stages, mirror 12/0.75, 230 fF                   37.1 deg, 332 MHz  91 MHz      6.3 to 8.1 ns
   four stages, mirror 8/0.5, 260 fF                     42.3 deg, 358 MHz  87 MHz      8.0 to 9.5 ns
   ====================================================  =================  ==========  ================

   The nfet in triode tracks the loop's crossover as we hoped. It reads
   1.31 kohm at ff, -40 C and 3.19 kohm at ss, 125 C (2/1, gate on vdd, an
   operating point at 10 mV), where the kit's 1.5 kohm poly reads 1.40 and
   1.97 kohm. The higher crossover did not buy settling, though. The
   compensation zero falls to about 130 MHz when hot, and we read the slow
   tail as a closed-loop pole left near that zero. A longer poly resistor
   slows the steps the same way at every corner.

   More replica stages lower the sense node's resistance while the sense
   pair's gate capacitance stays, so a smaller capacitor keeps more of the
   cold margin. Six stages gave 2 deg more than four and no faster step. A
   larger follower current buys one to two degrees for every 200 uA. Along
   every line of the table the cold margin and the hot settling trade at 3 to
   4 deg a nanosecond, and the pair-16/1 points that hold 45 deg settle in
   8.3 ns or more at band 8 alone, before the 2.3 deg that mismatch takes at
   tt, -40 C. Only the 8/1 pair reaches 46 deg and 7.5 ns, and it doubles the
   pair's flicker noise power, which is the largest share of the noise on
   ``vbp``. No device was changed.

   Two quick operating points also ruled out a tail current that rises with
   temperature. A 4/0.5 nfet with its gate at vdd/3 carries 1.27 uA at ff,
   -40 C and 1.92 uA at ss, 125 C, and 0.1 V more gate reverses the ratio,
   because the process and temperature shifts of the threshold cancel between
   the two corners that matter. The kit's poly rises 1.4 times from ff, -40 C
   to ss, 125 C, so a degenerated pair or a constant-gm bias, whose
   transconductance goes as one over a poly resistor, would fall about as
   much as the bare pair's, which we estimate at 1.5 times from the square
   root of the mobility. The degenerated pair would also add the resistor's
   noise. We expect the rest of the four-times fall to come from the replica
   stage's own gain, which no amplifier bias removes.

The replica loop lost its margin with res and cap low
   Low res and cap shrink the compensation capacitor and its zero resistor
   together, so the loop crosses 0 dB higher and has less phase there. With
   the 14 x 14 um capacitor the probe read 44.6 deg at 261 MHz at tt, -40 C,
   1.89 V with res and cap low. The crossed corners were run as extra corners
   in a scratch copy of the limits, with the ``replica_margin`` probe (the
   schematic with the extraction's capacitances, ring held). We sized the
   capacitor at band 0, fine 0, -40 C, where the margin is least:

   ===========================  ===================  ===================
   capacitor, resistor length   tt, 1.89 V, low      ss, 1.89 V, low
   ===========================  ===================  ===================
   14 x 14 um, 6 um (before)    44.6 deg, 261 MHz
   14 x 14 um, 8 um             46.2 deg, 288 MHz
   14.5 x 14.5 um, 6 um         47.1 deg, 256 MHz    41.7 deg, 268 MHz
   15 x 15 um, 6 um             49.4 deg, 250 MHz    44.1 deg, 263 MHz
   15 x 15 um, 7 um             50.4 deg, 264 MHz    44.7 deg, 278 MHz
   15 x 15 um, 8 um             50.5 deg, 280 MHz
   15.5 x 15.5 um, 6 um                              46.4 deg, 258 MHz
   16 x 16 um, 6 um (went in)   53.9 deg, 241 MHz    48.7 deg, 254 MHz
   ===========================  ===================  ===================

   A longer resistor raises the loop gain above the zero about as much as it
   adds phase, so the crossover moves up with it and the margin hardly
   changes. The 14.5 um capacitor met the tt corner (45.2 to 49.2 deg over 30
   mismatch samples), but the full grid then found ss, -40 C, 1.89 V with res
   and cap low lower still, at 41.7 deg. The capacitor is now 16 x 16 um
   (about 520 fF, 460 fF with cap low) and the resistor stays at 1.5 kohm.

   Margins of the 16 x 16 um capacitor in degrees, fine 0 / fine 255, at
   every crossing of process, supply and res and cap (``replica_margin`` at
   scratch corners, the drawn block's extraction for the wiring):

   ==============================  ==============  ==============  ==============  ==============
   corner, res and cap             -40 C, band 0   -40 C, band 15  125 C, band 0   125 C, band 15
   ==============================  ==============  ==============  ==============  ==============
   tt, 1.71 V, low                 59.6 / 63.4     83.9 / 85.0     73.9 / 76.1     87.6 / 89.9
   tt, 1.71 V, high                69.7 / 73.6     94.4 / 95.1     84.1 / 85.9     94.2 / 96.0
   tt, 1.89 V, low                 54.3 / 57.5     82.3 / 83.6     70.1 / 72.7     85.6 / 86.7
   tt, 1.89 V, high                62.5 / 65.6     93.5 / 94.6     81.3 / 83.8     93.5 / 94.2
   ss, 1.71 V, low                 56.9 / 62.1     84.5 / 85.7     73.5 / 76.0     88.5 / 91.4
   ss, 1.71 V, high                66.7 / 72.4     94.4 / 94.9     83.7 / 85.7     94.4 / 96.7
   ss, 1.89 V, low                 49.1 / 54.0     83.6 / 84.7     68.9 / 72.2     86.4 / 87.6
   ss, 1.89 V, high                56.4 / 61.5     94.5 / 95.3     80.3 / 83.3     93.6 / 94.4
   ff, 1.71 V, low                 64.3 / 66.6     83.4 / 84.8     75.0 / 76.7     88.2 / 91.8
   ff, 1.71 V, high                75.2 / 77.4     94.3 / 95.3     84.8 / 86.2     95.0 / 98.2
   ff, 1.89 V, low                 61.3 / 63.1     81.4 / 82.7     72.0 / 74.0     85.3 / 86.5
   ff, 1.89 V, high                71.2 / 72.6     92.6 / 93.8     82.9 / 84.7     93.6 / 94.5
   ==============================  ==============  ==============  ==============  ==============

   The least is 49.1 deg at 253 MHz at ss, -40 C, 1.89 V with res and cap
   low, band 0, fine 0. Band 15 never falls under 81 deg. Over 30 mismatch
   samples at band 0, fine 0, -40 C:

   ==============================  ===================  ==================
   corner, res and cap             nominal              30 samples
   ==============================  ===================  ==================
   tt, 1.80 V, typical (locked)    62.3 deg, 225 MHz    59.7 to 64.8 deg
   tt, 1.80 V, low                 56.8 deg, 221 MHz    54.6 to 59.1 deg
   tt, 1.89 V, low                 54.3 deg, 240 MHz    52.3 to 56.5 deg
   ss, 1.89 V, low                 49.1 deg, 253 MHz    46.2 to 52.1 deg
   ff, 1.89 V, low                 61.3 deg, 210 MHz    59.9 to 62.7 deg
   ==============================  ===================  ==================

   The typical corner's nominal figure is the ring bench's. Sample 20 is the
   least at every corner.

   The larger capacitor costs settling. The ring bench at tt (extraction)
   reads ``vbp`` settled to 1 % in 11.48 ns at 125 C (bands 6 to 9) against
   9.28 ns with 400 fF, and 6.02 ns at -40 C (bands 4 to 6) against 4.54 ns.
   Its other figures at -40 C / 125 C:

   ===============================  ===================  ===================
   figure                           -40 C                125 C
   ===============================  ===================  ===================
   lowest, highest                  346.6, 760.0 MHz     296.3, 662.6 MHz
   with the 6 % spread              367.4, 714.4 MHz     314.0, 622.8 MHz
   gap between bands                0                    0
   third mode ratio, settling       1.000, 3.65 ns       1.000, 0.95 ns
   fine step, min to max            0.977 to 1.040 LSB   0.980 to 1.032 LSB
   fine LSB                         278 to 283 ppm       235 ppm
   supply pushing                   0.36 %               0.53 %
   replica margin, bands 0 to 15    62.3 to 90.1 deg     77.6 to 91.6 deg
   replica swing error              -0.84 to +0.34 %     -1.10 to +1.44 %
   ``vbp`` settling                 6.02 ns              11.48 ns
   ===============================  ===================  ===================

   The ring bench was not run at ss or ff with the new capacitor.

The top band lost 2.6 % at ss, 125 C
   With the swing restored, the ring at band 15, fine 255 runs at 643.0 MHz
   at ss, 125 C against 659.8 MHz before, and the highest frequency less the
   6 % spread reads 604.5 MHz against 600 (ring bench, extraction). The bands
   were not re-centred in ``bias.sp``. The lowest frequency with the spread
   reads 367.7 MHz at ff, -40 C, so a 3 % move would keep both ends, but it
   would move every bench's codes, and it waits for a run of all of them.

The mission clock
   The logic other than the edge counters is timed at a mission clock, the
   fastest the ring can run once the band search has chosen a band. A part
   whose ring runs a factor k from the typical, with k within the 6 % spread,
   can be given band b only if k times the band's fine 0 frequency is at
   most 500 MHz, so it reaches at most f255(b) min(1.06, 500/f0(b)) at fine
   255. The ring bench prints the largest of these over the bands whose fine
   range holds 500 MHz with the spread (``ring.mission_mhz``), and the
   ``ring_mission_clock`` row holds it under 540 MHz, which is a 3.7 ns
   ``clk250``.

   =============  ======  ==========  ===========  ============
   corner         temp    bands       worst band   mission
   =============  ======  ==========  ===========  ============
   tt_025C_1v80   -40     4 to 6      5            536.3 MHz
   tt_025C_1v80   125     6 to 9      8            530.3 MHz
   ss_125C_1v71   -40     4 to 7      5            535.4 MHz
   ss_125C_1v71   125     6 to 9      8            528.7 MHz
   ff_n40C_1v89   -40     3 to 6      5            537.6 MHz
   ff_n40C_1v89   125     6 to 9      8            531.6 MHz
   =============  ======  ==========  ===========  ============

   The six figures were computed with ``mission_mhz`` from the band sweeps
   of the ring bench in the clean-clone CI run of 62d8fc6 (extraction), whose
   circuits are those of today. The ring bench itself was run once with the
   figure, at ff, -40 C, where it printed 537.63 MHz in band 5 (extraction,
   435 CPU s). In all six the worst band is the one whose fine 0 frequency sits
   just under 500 MHz, because there the whole 6 % spread is allowed. The
   margin to 540 MHz is 2.4 MHz at ff, -40 C.

A trained link was lost as the die warmed or cooled
   Band and boost are held after training and only the fine code tracks.
   Its span is about 1.4 band steps (about 7 %), while the ring at a held
   code runs 6.1 % faster at -40 C and 8.4 % slower at 125 C than at 25 C
   (model tables from the schematic bias and the extracted ``delay_ring``,
   band 6, fine 87, tt). The model bench now trains the link at its corner's
   temperature and then moves the ring linearly over 300 us to its tables
   at the two other temperatures, in PRBS7 self-check. In the clean-clone CI
   run of 800ed61 the loop railed and ``ready`` fell with ``link lost`` in
   every run. At tt it fell 116 us into the drift to -40 C (about 25 C of
   cooling) and 155 us into the drift to 125 C (about 52 C of warming), at ss
   after about 21 C of cooling, and at ff after about 11 to 13 C of warming, with
   108, 156 and 185 errors counted before it fell. The rows
   ``model_temperature_drift_errors`` and ``model_temperature_drift_held``
   stay on ``signoff/pending``.

   Three attempts at a temperature law on the ring's tail current were made
   and none was kept. The first degenerated every NMOS mirror of the
   bias block by 150 mV and copied ``iref`` twice from n-diffusion into
   high_po (tc1 1.42e-3 against 0.51e-3), with the coarse PMOS mirror twice
   as wide for headroom. It held the ring at a held code within -1.2 to
   0 % of its 25 C frequency at tt, -1.8 to +0.4 % at ss and -0.3 to -1.2 %
   at ff (scratch ring runs at bands 4, 6 and 9, extraction, with the coarse
   mirror four times as wide). The model bench on it held both drifts at tt
   (0 errors in 1,279,904 bits, fine 123 to 160) and at ff (fine 195 to
   253), but at ss the training took band 7 at fine 227 and the drift to
   -40 C railed at 255. The ring bench at tt met every row but ``vbp``
   settling, which read 14 ns at both ends because the 3 pF on the new gate
   line slowed the band changes before each step. A reading of the change
   for faults between the parts then found the replica's swing at band 15,
   fine 255 at ff, 125 C, 1.89 V 5.4 % high against 3 %, because the law
   raised that code's tail current from 192 to 231 uA, the replica loop's
   margin at ss, -40 C, 1.89 V, band 0 down to 46.4 deg (44.3 deg over 30
   mismatch samples), the ring's frequency tied to the ratio of two sheet
   resistances that the kit's corners move together (ss read 5 to 8 % slow
   against tt at 25 C), and the ``vbn`` mirror's mismatch sigma up from 1.1
   to 2.0 %. The second took the input resistors from p-diffusion, whose
   spread and curvature follow high_po more closely. In scratch runs it left
   the ring at a held code within +1.0 to -0.5 % at tt, +0.3 to -0.6 % at ss
   and +1.7 to -0.9 % at ff, and the ring at band 6, fine 128 within 3 % of
   tt at ss and ff, but the top code's tail current at 125 C still rose to
   211, 192 and 224 uA at tt, ss and ff against 190, 180 and 195 uA, and
   band 0 fell to 65, 62 and 68 uA at -40 C against 70, 68 and 71 uA. The
   third kept that law and narrowed the bands so that the replica sees its
   old range, with the base leg 8 % stronger and the band step 25 % smaller
   (the fine span then 1.8 band steps). The top code's tail current at 125 C
   came back to 188, 175 and 198 uA and band 0's at -40 C to 70, 66 and
   73 uA, but the top of the bands at ss fell to 632.5 MHz at 25 C and
   630.6 MHz at 125 C, 592.8 MHz with the 6 % spread against 600 (scratch
   ring runs, extraction). The law leaves ss 3 % slower than tt, and the
   narrowed bands have no room for it.

   Any law that cancels the ring's drift moves band 0 about 10 % lower when
   cold and band 15 about 10 % higher when hot, outside the range over which
   the replica now holds its swing and its margin, and the bands can't be
   narrowed by that much without losing 400 to 600 MHz with the 6 % spread.
   The next attempt needs the replica to hold that wider range (its
   amplifier biased without the law, its loads sized for about 235 uA) or a
   band step in READY that the loop rides through. In the first attempt the
   band DAC's steps also moved from 0.66 to 1.35 of the mean to 0.88 to
   1.12, because the wider coarse mirror no longer left the legs in triode at
   the top bands.

Drawn delay_ring
----------------

``layout/delay_ring.tcl`` draws the block from the kit's device generators
in Magic, and ``make layout`` writes ``build/layout/delay_ring.gds``. Every
bench that lists the block simulates its extraction (capacitance only), and
``signoff/delay_ring.toml`` judges its DRC, LVS and tap spacing on its own.

The drawn wires slowed the ring by a third
   The first drawn block had 14.1 to 16.6 fF of wiring on every cell output
   and 7.4 to 7.6 fF on the cells' inner nodes, where the schematic carried
   7.5 fF and nothing. The p to n coupling alone was 3.9 fF, and it counts
   twice on a differential edge. The ``line`` bench (extraction, tt, ss, ff)
   needed 456, 518 and 426 uA in the ``vbn`` diode for 500 MHz against 333,
   363 and 314 uA on the schematic, and the ``taps`` bench at ss reached
   500 MHz only at band 15, fine 171. Scratch copies of the schematic with
   those wire loads and every cell device scaled by 1.5, 2 and 2.5 needed
   413, 368 and 342 uA at ss. The pair, the tail, the loads, the hold devices
   and the follower are now twice as wide, and each tail is two thirds of the
   ``vbn`` diode.

The doubled tails slowed ``vbn``
   With twice the gate area on ``vbn`` and the same diode, the ring bench at
   ss, 125 C (extraction) read a ``vbp`` settling time of 9.6 ns, and the top
   band with the 6 % spread came to 567 MHz at ss, 125 C and 596 MHz at ff,
   125 C. The ``vbn`` diode is now 66/0.5 um, three tails wide again, and the
   coarse and fine copies into it are 6.6:1 and 33.88 um, 10 % over twice
   their first ratios to re-centre the bands. That gave 626 MHz and 8.6 ns at
   ss, 125 C, and the top band came no further with more current, because
   ``vbp`` ran down into the follower tail's headroom. The loads are now
   8 um wide, which gives 660 MHz (620 MHz with the spread).

``vbp`` settled late on the doubled cells
   With the amplifier's tail at 40 uA, ``vbp`` took 8.6 ns to settle to 1 %
   after a 16-code fine step at ss, 125 C (ring bench, extraction). A
   scratch run that saved the chain showed ``trim`` settling in about 4 ns,
   ``vbn`` in 6 ns and ``vbp`` 2 ns after it, so the fine path and not the
   replica loop set the time. The trials, all at ss, 125 C unless named:

   ====================================================  ===============
   change                                                ``vbp``, 1 %
   ====================================================  ===============
   amplifier tail 60 uA                                  8.3 ns
   amplifier tail 80 uA                                  band 0 swung only 195 mVppd: the mirror had no headroom
   40 fF to 33 fF and 3.6 kohm                           8.05 ns, and the loop wandered at ff, -40 C
   40 fF to 36 fF and 3.3 kohm                           8.1 ns
   follower tail doubled to 800 uA                       8.8 ns
   ``vbn`` diode 1.5 times wider, copies to match        9.1 ns
   ``xtrim`` and ``xtrim_out`` at 0.35 um, same W/L      7.0 ns, and 5.2 ns at ff, 125 C
   ====================================================  ===============

   The doubled ``xtrim_out`` had loaded ``trim`` with twice its gate. The
   trim mirror now runs at 0.35 um with the amplifier's tail at 60 uA, and
   the rest went back.

   Every step at ss, 125 C now settles without overshoot. At ff and tt, -40 C
   the step from fine 136 to 120 (the major carry) overshoots by 11.7 and
   9.9 % and rings at about 1 GHz for 3 ns, while the other steps stay within
   0.6 %. The loop's phase margin has not been measured on its own.

A resistor's guard ring shorted vdd to the substrate
   The layout script asked the generators for a metal 1 side on every guard
   ring, which it meant for the MOS devices. A poly resistor's ring then
   carried metal under the wire from its head to ``vdd``, and LVS found
   ``vdd`` and ``vss`` shorted. Only MOS devices get the ring's metal side.

Cuts on the half grid were lost
   A via centred on a 2.5 nm half step came out 5 nm short, and Magic wrote no
   cut for it, which left a resistor's head open. Cut centres are snapped to
   the 5 nm grid first.

Other first-pass faults
   A via with 0.26 um of metal each way fails via.5a, so the metal is drawn
   0.35 um long one way. A wire painted over a cut removed part of it, so
   cuts are painted last in every cell. Unused gate pads grown upwards came
   0.125 um from the strips' ends, so they grow sideways. The tap loads were
   tied to ``vss`` only through the substrate, which the LVS check refuses,
   so each has a metal tie. The replica's two mirror pfets sat 0.49 um apart
   in separate wells, so the second moved out.

The larger compensation capacitor sat too close to metal 3
   The replica was redrawn for the new amplifier: the pair and the mirror as
   two single-finger halves each, so that each half's drain rises straight
   from the nfet to the pfet above it, the follower with eight fingers, the
   tail's gate on ``vbn`` through metal 3 from the stage bar, and the
   14 x 14 um capacitor right of the resistor. That took the replica from 55 to
   80 um wide, into the empty space beside the line's row. The first
   placement left the resistor's metal 3 landing 0.8 um from the capacitor,
   and DRC failed capm.2b_a (1.2 um from the bottom plate to other metal 3)
   and capm.11 (1.34 um from the capacitor). The capacitor moved 1.5 um right,
   and ``signoff run signoff/delay_ring.toml`` then passed DRC, LVS and
   ``drawn_tap_spacing`` (2.94 % at ss, the line bench on the extraction).
   At 16 x 16 um the capacitor stays about 2 um from that metal 3 on its
   left and grows to the right and by 1 um at the top and bottom. Its vss drop (via 2 on the bottom plate's metal 3
   tab) moved 1.7 um right, clear of the capacitor, and the vss rail under it
   was lengthened to match. ``signoff run signoff/delay_ring.toml`` passed
   DRC, LVS, the layout fault and ``drawn_tap_spacing`` (2.14 to 2.92 %, the
   most at ss, from the line bench on the extraction).

The ring bench's window for the low bands
   The bench's 6.5 ns windows for the low bands held four crossings down to
   310 MHz. Band 0 at ss, 125 C now runs at 296 to 341 MHz, and a 296 MHz run
   gave three crossings, so the windows are 8 ns.

The balanced line lost its operating point at ff, -40 C
   With the drawn line as the equaliser's load, the pad bench's operating
   point at ff, -40 C failed gmin and source stepping at boost code 5, and
   ngspice's transient fallback let the bench's negative source resistors
   lift the pads to 3.06 V, so the return loss read 0.71 dB. The CTLE block of
   the characterisation failed the same way, and its step response began at
   zero. The seven cells sit at their balanced point with equal inputs. With
   ``.options rshunt=1e12`` (1 pA a volt on every node) source stepping
   converges in both decks, and the pad bench reads 20.3 dB at ff again.

The characterisation went over its CPU budget again
   With the drawn line as the CTLE block's load and the ring and line blocks
   on the extraction, the characterisation took 282, 273 and 221 CPU s at tt,
   ss and ff (``signoff run`` of the working tree) and 341, 325 and 368 CPU s
   in the clean-clone CI run of 014ec7f, against 180 s a corner. It stays on
   the pending list.

The tap loads are lighter than the preamplifiers
   A preamplifier's input reads 10.2 fF at 1 GHz but 38 fF at 10 GHz, and it
   loads a tap more than the 9.5 fF tap_dummy does. On the schematic the line
   then ran 5.9 to 7.3 % slow against the ring (``line`` bench), and it runs
   2.5 to 3.1 % slow on the drawn block. Heavier dummies (10/0.2 um) would
   bring it under 2.2 % at about 19 % more tail current. That was not done,
   because the tap spacing rows hold with margin.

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

Output timing at the logic's pins
   The logic captures ``data`` and ``edges`` on the rising edge of
   ``clk250``, half a cycle after the outputs change on its falling edge.
   The flow takes fixed input-delay budgets for them, and the
   ``deserializer_timing`` bench checks that the deserializer's changes lie
   inside those budgets at every corner. The bench drives the deserializer
   from its own clock path as the slice does (a ring source through the
   clock buffer, the spine and the tap 3 converter). Each converter output
   carries a PRBS7 word, and every output is loaded with the stated pin load
   of 20 fF, which is the logic's port buffer and its wire (at most 5 fF,
   ``set_max_capacitance``) plus 100 um of wire from the slice. The ring runs
   at 540 MHz, the mission clock's shortest cycle. Every change of every
   output, rising and falling, is timed from the last fall of ``clk250``
   before it.

   =============  ======  ===========  ===========  ==================  ======
   corner         temp    earliest     latest       20 to 80 % edges    CPU s
   =============  ======  ===========  ===========  ==================  ======
   tt_025C_1v80   -40     0.272 ns     0.386 ns     0.086 to 0.149 ns   16.4
   tt_025C_1v80   125     0.256 ns     0.358 ns     0.115 to 0.148 ns   15.5
   ss_125C_1v71   -40     0.376 ns     0.530 ns     0.107 to 0.190 ns   17.3
   ss_125C_1v71   125     0.344 ns     0.468 ns     0.139 to 0.180 ns   14.9
   ff_n40C_1v89   -40     0.213 ns     0.308 ns     0.077 to 0.133 ns   20.8
   ff_n40C_1v89   125     0.205 ns     0.286 ns     0.095 to 0.133 ns   18.1
   =============  ======  ===========  ===========  ==================  ======

   The table comes from ``signoff sim`` of that bench at each corner and
   temperature, on the schematic (124 changes over 16 outputs a run). The
   SDC's budgets are these extremes widened by 0.1 ns, a ``-min`` of
   0.10 ns and a ``-max`` of 0.63 ns, and the slews widened by 0.05 ns, as
   the deserializer's wiring is estimated and not yet extracted. The latest
   change then leaves about 1.2 ns of the 1.85 ns half cycle of a 3.7 ns
   ``clk250``. Note that the slow corner is slower cold than hot. The
   lane still loads each output with 11 fF (the slice's 40 um and a 5 fF
   input). With 11 fF the same bench reads the earliest change at ff,
   125 C as 0.174 ns against 0.205 ns, which is still above the ``-min``.

The first timing pattern left outputs nearly idle
   With bit 8n+k of one PRBS7 on converter k in ring cycle n, every output
   takes every sixteenth bit, which is again a PRBS7 with its runs of seven,
   and over 48 ring cycles some outputs rose only twice after start-up. Each
   output now carries a PRBS7 phase of its own, chosen from those whose 14
   bits rise and fall at least three times each, and the bench fails when an
   output makes fewer changes.

The timing bench was too slow at first
   48 ring cycles with a 20 ps step took 29 to 36 CPU s a temperature at tt.
   With 28 cycles and a 50 ps step it takes 15 to 21 s, and its delays stay
   within 1.3 ps of a 10 ps run (tt, -40 C).

An edge cut off at the end of the run failed the slew measure
   At ff, 125 C an output crossed half the supply 10 ps before the run
   ended and never reached 20 %, so the bench stopped with an error. Changes
   in the last nanosecond of the run are now left out.

Preamplifier
------------

Body effect ate the follower's headroom
   The first preamplifier (lvt follower 12/0.4, body on ground) sat 0.87 V
   below the tap at tt, left 0.11 V on the gain pair's tail and gave a gain of
   1.7 (preamplifier ac and op decks, schematic). Body effect at 0.8 V of
   source voltage caused it. Each follower now sits in its own p-well inside
   deep n-well with its body on its source.

The bootstrap was lost at the line's frequencies
   With a 40/0.5 follower and a 24/0.3 gain pair the tap load read 13 fF at
   100 MHz and 43 fF at 3 GHz (schematic), from the wide follower's overlap and
   an output pole near 6 GHz. A 20/0.5 follower at 0.3 mA into a 16/0.3 pair
   gives 6.6 fF at 100 MHz and 9.7 fF at 1 GHz at tt. ``tap_dummy`` went from
   4/0.15 (6.0 fF) to 5/0.2 a side (9.5 fF) to match.

Kit well diodes stall the transient
   With ``sky130_fd_pr__model__parasitic__diode_pw2dn`` or
   ``sky130_fd_pr__diode_pw2nd_05v5`` on the follower outputs a 3.9 ns
   transient took steps near 1e-14 s and did not finish in minutes, against
   1.7 s without (sampler bench at tt, schematic). Both models' series
   resistance scales to about 1e-11 ohm. The junction (about 20 fF a side,
   1.4 fF of tap load at 1 GHz) is left out, and the netlist says so.

Samplers
--------

The first latch did not regenerate
   With nfet_01v8 throughout and a w=3 cross-coupled pair, the outputs sat
   at 2 mV. The kit's nfet has an effective threshold near 0.65 V, so at
   0.4 mA the pair ran at 0.3 to 0.5 V of overdrive and gm R stayed below 1. A
   w=8 low-threshold cross-coupled pair brings the loop gain to about 2. The
   pair was later widened to 12 um for the falling-edge samplers (below).

The clock pair did not switch fully
   With a w=4 clock pair the 0.4 mA tail split only 75/25 at ss, and the held
   swing fell to 0.1 to 0.17 V. The stacked clock device sits in triode and a
   300 mV clock can't turn the other side off. A w=8 low-threshold clock pair
   and a clock common mode 0.15 V lower fixed it. Drops of 0.45 V or more
   starve the tail at ss. The clock buffer's common-mode resistor was later
   raised from 53 to 79 ohm for the crossed corners (see Clock buffer).

The falling-edge samplers failed at ss in the whole lane
   The first whole-lane run at ss_125C_1v71 made 74 errors in 308 bits, all
   in the four bits from the falling-edge samplers, while the eyes were
   open (344 mVppd at the CTLE, 0.78 UI at tap 3). The MSM's first latch
   opens at the rising edge just as the master of the flop behind it
   closes. At ss its held value of about 240 mV was too weak against its
   input pair, still partly on while the clock steered, and it followed the
   first latch's new value. A 70 ns run at ss counted 14 wrong falling-edge
   decisions in 28. A clock swing raised from 504 to 660 mVppd left the 14, and
   a cross-coupled pair widened from 8 to 12 um brought them to none. The clock
   swing has grown again since (see Clock buffer).

The latch stopped tracking on the preamplifier's common mode
   At tt and 125 C the offset search returned -18.25 and +17.75 mV for nominal
   devices (sampler bench, schematic). The preamplifier's outputs sit 0.2 V
   below the taps, which pulled the latch's track node down until the clock
   pair no longer steered, and the hold pair of the transparent latch kept 290
   of 390 uA. PMOS bleeders on the outputs cut the preamplifier's gain to 2.5.
   An nfet_01v8_lvt 4/0.15 tracking pair in place of nfet_01v8 2/0.15 lifts the
   track node, and the hold pair now keeps 147 uA.

The lvt tracking pair in two fingers failed the model check
   At ff and -40 C ngspice stopped on a fatal BSIM4 parameter check (Pclm
   negative, ``nlowvt_model.24``) with 2 um fingers of nfet_01v8_lvt 4/0.15.
   The tracking pair is one 4 um finger.

The planted regeneration fault crashed the sampler bench
   With the latch's regenerative pair wired as two diodes, the whole CI run
   at ss and 125 C ended the sampler deck with an error instead of a figure,
   so signoff counted the fault as not caught. The offset search had run to
   the end of its +-64 mV range and the deck quit on it. A search that ends
   there has found an offset of at least 64 mV, so the deck now prints the
   range end, which fails the offset rows, and measures the resolution there.
   The faulty sampler then reads 1.9 ns at -40 and 125 C against 1.0 ns, and
   the sound one reads as before.

The falling-edge samplers raced at ff, 125 C with low res and cap (R27)
   At ff, 125 C, 1.89 V with res and cap low the lane had read 76 errors in
   305 bits, in half the bits of every word. The MSM's first latch reopens on
   the rising edge as the flop's master closes on it. In a scratch copy of the
   sampler bench with a reversing input (schematic, same corner, 125 C) its
   output crossed zero 14.9 ps after the clock's rising crossing, and a
   replica master fed a 40 ps edge through 750 ohm still took a change that
   crossed 23 ps after it (it ignored one at 31 ps). The old bench never saw
   this, because its input alternated once a clock period, so the first latch
   always reopened on the bit it held. A slow CML stage (``cml_delay``: 2 kohm
   loads, 0.15 mA, 30 fF of MIM a side) between the first latch and the master
   moved the change to 59.8 ps and gave a margin of 36.1 ps (sampler bench,
   125 C, scratch copy at dcb75af). The first latch drives the same tracking
   pair as before, plus a 1.5 fF wire estimate, and the falling-edge aperture
   that the lane bench's characterisation measured at tt read 37.0 ps against
   39.5 ps in the CI run of 014ec7f, inside that search's 5 ps step.

The slaves took the next decision on the falling edge
   With that first fix the lane at ff, 125 C, 1.89 V with res and cap low
   still read 76 errors in 305 bits and could not place its phase (32 of 180
   votes invalid). A rerun of its main deck with the latches' nodes saved
   showed the master holding at every rising edge, and the real fault one edge
   later: both flops' masters reopen on the falling edge as their slaves
   close, the masters' outputs moved 3.5 to 4.8 ps after the falling crossing
   and the slaves took the new bit 51 to 56 ps after it. The deserializer
   closes its banks just after the falling edge, so it captured each tap's
   next falling-edge decision in both the MS and the MSM bits. Before any
   change the lane had read the same count at this corner, which the slave
   race explains on its own, since a slave that takes its master's new value
   on the falling edge overwrites whatever the master held. The clock at the
   latches crossed at 2.7 V/ns in the lane against 3.75 V/ns in the sampler
   bench, and the slower edge keeps every closing latch open longer. Every
   slave now sits behind its own slow stage, and the stage was raised to 3
   kohm at 0.1 mA with the same 30 fF, which gives a pole near 110 ps. The
   bench times this hand-over too (``sampler_slave_margin``), on the MSM's
   slave.

The hold search disagreed with itself at its boundary
   At ss, -40 C the replica master took, in the final run, an edge that an
   earlier pass at the same time had found ignored. At the boundary the
   decision turns on a fraction of a ps, and the other edge's time moves the
   time steps enough to flip it. The final run now places each edge one
   bisection step (2.3 ps) past the earliest ignored one, so the hold time
   reads 2.3 to 4.7 ps long.

The falling-edge sampler was missing from the cell netlist
   The characterisation inside the lane bench stopped on an unknown
   ``sampler_msm``. signoff's cell netlist holds the listed cells and their
   children only, so ``sampler_msm`` is a cell of its own, built from latches
   so that no listed cell sits inside it. The netlist then carries
   ``cml_latch`` twice, once under each sampler. ngspice keeps the first
   definition, and the characterisation's device list now reads only that
   one, since two copies would have given every latch device two mirror
   images.

The characterised regeneration slowed behind the slow stages
   The characterisation fits each sampler's regeneration at its second
   latch, the MS slave and the MSM master, and both now sit behind a slow
   stage whose pole enters the fit. Inside the lane bench at ff, 1.89 V,
   125 C with res and cap low the fitted time constants read 88.5 and
   96.0 ps for the rising and falling samplers, against 65.4 and 85.9 ps
   with the first slow stage ahead of the MSM master only. At tt the lane
   bench's characterisation read 59.5 and 62.2 ps, against 22.6 ps for the
   slower of the two in the CI run of 014ec7f. The fit was left as it is, so
   the model now takes the slower figures. Fitting at the first latch would
   need a window of half a period, since that latch reopens then.

After the change the sampler bench (schematic, ``signoff sim`` of the
working tree) reads the margins below at the locked corners. A change is
the zero crossing at the next latch's input after the clock crossing, the
smaller of the falling and rising cases, and a hold is the longer of the
replica's two. The offset search returns half its last step (0.25 mV) for
nominal devices at every corner.

===============  ======  ========  ======  ===========  ========  ======  ===========  ================
corner           temp    master    master  realignment  slave     slave   slave        resolve rise /
                 (C)     change    hold    margin       change    hold    margin       fall (ns)
                         (ps)      (ps)    (ps)         (ps)      (ps)    (ps)
===============  ======  ========  ======  ===========  ========  ======  ===========  ================
tt_025C_1v80     -40     104.8     3.4     101.4        105.8     1.0     104.8        0.078 / 0.077
tt_025C_1v80     125     108.7     9.2     99.4         111.9     9.1     102.8        0.155 / 0.153
ss_125C_1v71     -40     130.3     4.8     125.5        130.7     0.0     130.7        0.089 / 0.089
ss_125C_1v71     125     138.9     7.6     131.3        141.5     7.1     134.4        0.189 / 0.190
ff_n40C_1v89     -40     82.2      1.6     80.6         83.7      1.4     82.4         0.081 / 0.080
ff_n40C_1v89     125     77.5      19.0    58.5         81.5      18.7    62.7         0.141 / 0.141
===============  ======  ========  ======  ===========  ========  ======  ===========  ================

The ff corner at 125 C is the crossed corner of R27 (ff, 1.89 V, res and
cap low), since the locked ff corner carries low res and cap and the rows
run at both temperature ends. Each nominal run of the sampler bench now
takes about 47 CPU s (ff, one worker) against about 13 s before (tt, one
worker), because of the realignment run and the eight runs of the hold
search. The mismatch samples skip both.

Over 30 fixed-seed mismatch samples at tt the offsets read -20.4 to
+17.4 mV for the rising-edge sampler and -21.4 to +18.7 mV for the
falling-edge one, as the mean plus and minus 3 sigma (sampler bench,
schematic, 000895a), against the specification's 30 mV.

Clock buffer
------------

The latches stopped holding at hot corners with low resistance
   At ff_125C_1v71 the master latch did not hold, and at ss_125C_1v71_rclow
   neither latch held (sampler bench, schematic). The clock at the latches had
   fallen to +-0.179 V and +-0.168 V about 1.43 V, so each idle clock device
   carried 72 to 81 uA of its 0.39 mA. At 125 C the first stage's swing no
   longer steered the 32 um output pair fully. The stage loads went from 750 to
   965 ohm and from 105 to 130 ohm, the output pair to 64/0.15 and the
   common-mode resistor from 53 to 79 ohm. Both corners now pass with +-0.308 V
   about 1.32 V, at a cost of resolution (0.112 against 0.083 ns at ss, 125 C).

The lumped spine hid the skew between the taps
   The spine was 250 um of capacitance on one clock pair, so every latch saw
   the same clock and no bench could show the skew that the drawn block's
   tap spread of 250 um brings. With the spine as a ladder of minimum-width
   metal 1 (0.89 ohm/um) fed at the tap 0 end, tap 3's clock came 31.4 ps
   after tap 0's and the skew was 31.6 ps (clock_path, tt, 125 C,
   delay_ring extracted). The spine is now 2 um of metal 3 at 0.028 ohm/um
   inside ``clock_buffer``, with a port for each tap, and the same bench
   reads 1.01 to 1.09 ps at every corner and both temperature ends (see the
   floorplan).

The output stage's edge time was stated too short
   The output loads' reason gave edges under 90 ps at the latches. At the
   top code the clock_path bench reads 150 ps from 20 to 80 % with the old
   lumped load and 153 ps at tap 3 on the spine (tt, 125 C, delay_ring
   extracted). The sampler bench resolves as before on the spine (0.1009
   against 0.1008 ns rising and 0.0972 against 0.0971 ns falling at tt,
   125 C, schematic). The reason now gives the measured edge.

The clock_path bench ran over its CPU budget
   At a 10 ps maximum step the bench took 83 to 87 CPU s a temperature at
   tt on a shared machine. Halving the points with a 20 ps step moved the
   skew from 0.99 to 1.01 ps and the duty-cycle error from 0.06 to 0.09 ps,
   and read the ring 0.38 % slower (671.27 against 673.80 MHz, tt, 125 C),
   which is on the safe side of the 600 MHz floor. At -40 C the operating
   point then took half the run, because gmin and source stepping both
   failed before ngspice's transient operating point found it (tt, 6,255 of
   13,987 iterations). Going straight to the transient operating point
   failed at ss, 1.71 V, -40 C with a time step too small, and a transient
   operating point of 1 ns steps over 100 ns ran over 3 CPU minutes without
   finishing at tt, -40 C. Skipping gmin stepping alone works at every
   corner and temperature end: source stepping finds the point at four of
   the six, and the transient operating point at tt and ff, -40 C. It cut
   the operating point at tt, -40 C to 2,446 iterations, and every figure
   stayed as it was. The six pairs then took 75.2, 44.2 (tt), 70.2, 48.7
   (ss), 83.9 and 56.1 (ff) CPU s at -40 and 125 C, 378 s in all, on a
   loaded machine.

Logic
-----

Kp one step too high at an LSB of 200 ppm
   The first fine search took the LSB from its 1 us and 2 us windows only, and
   the 1 us count steps by 2000 ppm. On the synthetic 200 ppm table it read
   182 ppm, so Kp came out 4 instead of 3 and the dither rose to 0.093 UI
   (logic bench lock case, RTL). The LSB now comes from the first and last
   windows over 32 codes or more. A sweep of the target over a band step still
   gives -21 % to +18 %, so Kp can land one step off.

Locked dither over the budget
   With both words' votes registered in the gearbox, the dither on the 200 ppm
   table was 0.070 to 0.074 UI against 0.067 UI for (2D + 1) x 16 UI x Kp x LSB
   at D = 3 (logic bench, RTL, Kp 3). The newer word's votes now reach the
   ``clk125`` flops directly, and the loop prepares both outcomes so that the
   vote sign only selects, which saves one ``clk250`` cycle. The dither fell to
   0.057 to 0.062 UI at 200 ppm and 0.072 to 0.076 UI at 350 ppm.

The drift case failed with the larger Kp
   With Kp x LSB of at least 700 ppm, ``drift_to_rail`` read ``locked`` still
   high 7 us after ``fine`` first read 255 (logic bench, RTL, 200 ppm table,
   Kp 3.625). The bench stopped its ramp 1 us (250 ppm) after that first 255,
   but the proportional path reaches 700 ppm past the integral path's code, so
   the ring could still follow and the loop rightly kept lock. The ramp now
   runs 4 us (1000 ppm) past the first 255, and ``locked`` is low 6 us after
   the ramp stops.

The 30 dB channel reached ready
   On the synthetic 30 dB channel the training ended in ``ready`` with every
   boost code judged open. An eye closed by ISI alone gives smooth, wrong
   decisions, so the lock windows saw plenty of crossings and no invalid
   pattern. The CTLE search now also bounds the imbalance between crossings
   after a run and after a single bit at 96 of 512, and the case ends in
   ``eye closed`` 7.9 us into the CTLE search (logic bench, RTL).

The model's delay line stopped while start held the ring
   With ``start`` held for 256 ns the model's delay line asserted that tap 0
   held 256 segments not yet sampled, because the transmitter kept sending
   while the ring was stopped. ``START_HOLD`` now resets to 8 reference cycles
   (64 ns, eight times the transistor lane's 8 ns).

Simulator keywords
   Icarus 13 does not read ``inside``, and Verilator rejects ``before`` and
   ``checker`` as names. The sequencer's state tests use comparisons, and the
   names were changed.

A failure at its time-out read as late
   With the vote sign fault the 30 dB case failed at 12.01 us in a state whose
   time-out is 12 us, because the time-out's own register and the bench's state
   watcher add a few reference cycles. The failure cases now allow 0.05 us past
   the time-out, which the bench reads from ``TIMEOUT``.

Lock dropped while tracking jitter
   In the model bench's jitter tolerance run ``locked`` fell from 0.4 UIpp at
   1 MHz upward while the data stayed error-free (model). Tracking jitter
   unbalances the votes and moves the integral path by more than a code a
   window. Balanced votes and a still integral path are now needed only to
   declare lock, and with 0.2 to 0.8 UIpp applied after ``ready``, ``locked``
   then stayed high for 20 us (model).

A ring that cannot reach 500 MHz still reached ready
   With a quarter of the fine span (band 7 stops at 499.68 MHz) the model bench
   reached ``ready`` and ``locked`` with a -3439 ppm hand-over and 17293 errors
   in 76240 bits (model). The 37 ppm LSB was under the measurement's 100 ppm
   floor, so every jump fell short, and the loop sat at fine code 255 slipping
   cycles while its votes balanced. The fine search now ends in
   ``fine out of range`` when a 1.2 us check window at the hand-over code
   counts two or more off its 600. A window that pushed the integral path to
   code 0 or 255 neither declares nor keeps lock (logic bench, RTL).

A shorter divider moved the hand-over
   Cutting the divider to its ten significant bits, to win back time for the
   check window, shifted the later fine windows against the ring and moved one
   hand-over from +74 to +668 ppm (logic bench, RTL, 200 ppm table). Both
   figures are chance, because the LSB estimate can be 24 % off. The divider
   was put back, so every hand-over code stays as verified.

Hand-over and dither over budget on the first fine search
   The model bench (model characterised from the schematic) then read hand-over
   errors of 392.8 ppm at tt_025C_1v80, 198.4 ppm at ss_125C_1v71 and 854.8 ppm
   at ff_n40C_1v89, against the 500 ppm of R3, and dither of 0.084, 0.082 and
   0.152 UI against 0.07 UI. The next note has the fix.

Hand-over and dither past their rows at ff (R3, R4)
   At ff, band search left 500 MHz 13 codes from fine 128, so the first jump
   was shorter than the 32 codes that the LSB measurement needs. The nominal
   275 ppm stayed against a true 404 ppm, every jump came out 30 % short, and
   Kp came out 3 (1,212 ppm). ``FINE_LSB`` read 274 ppm at ss and ff, which was
   the nominal value. The dither also grew with Kp x LSB at every corner: with
   Kp forced through ``LOOP`` it was 0.052 UI at 300 ppm and 0.083 UI at
   600 ppm at tt (scratch runs of the model bench's jitter step, seed 1), and
   the phase swung with a period of 16 ``clk125`` cycles, a loop latency of
   about 3.5 cycles.

   We tried three things, each on the model bench's lock and jitter steps:

   1. A first-order noise shaper on ``fine`` with Kp in eighths of an LSB, the
      loop still on ``clk125``. At tt it gave 0.061 to 0.079 UI at the 550 to
      600 ppm that R4 asks for (seeds 1 to 3), so this alone misses the row.
   2. The proportional path and the noise shaper on ``clk250``, from each
      word's votes, with the integral path and the lock detector left on
      ``clk125``. The proportional path then waits one ``clk250`` cycle and
      each update covers 8 UI. At tt it gave 0.044 to 0.048 UI at 600 ppm, and
      at ff 0.049 to 0.052 UI at 606 ppm, with the jitter tolerance at 0.45 to
      0.75 UIpp. Kp is the smallest number of eighths of an LSB, from 1 to 4
      LSB, with Kp x LSB of at least 550 ppm.
   3. A new fine search. Two 1 us windows at codes 0 and 255 measure the LSB
      over the whole range (4 % at 400 ppm, 9 % at 170 ppm). The search jumps
      to the predicted code, then counts one unbroken 10 us span and jumps
      again at its middle from the first 4 us. The span's count less the
      jump's known effect sets a last trim, so the hand-over is within one
      count of 10 us (200 ppm) plus half an LSB. The second half of the span
      is the check against a failed search.

   The third step failed at first on synthetic tables with a 170 ppm LSB: 4 to
   7 of 32 cases ended in "fine out of range", because the band windows
   resolve 7,800 ppm and band search picked a band whose reach ends at
   500 MHz. When the end windows put 500 MHz within 16 codes of either end,
   the search now moves once to the band on that side (2.2 us). 66 synthetic
   tables (LSB 170 to 420 ppm, 500 MHz across a band step) then all locked,
   with hand-over within 318 ppm. Lock takes 17.4 to 17.9 us on the model,
   against 15.4 us before, since the fine search takes 13 us instead of 12.

The ring-side logic missed the mission clock by a wide margin
   The slow library (sky130hd ss_100C_1v60) is about twice as slow as the
   plan assumed. A flop's clock-to-output is 0.8 to 1.0 ns, a carry through
   ``maj3`` 0.7 to 0.9 ns, and a buffer tree for a net of a few hundred loads
   2 to 3 ns. A 20-bit register-to-register add took 10.4 ns with Yosys's
   default adder and 7.0 ns with a Kogge-Stone carry, and the stock flow's
   full-adder cells took 1.2 ns a sum (Yosys, then OpenROAD's buffering and
   sizing without placement, 5 % derate). So every adder on ``clk250`` was cut
   to a few bits a cycle: the pair sums are split accumulators whose carry
   reaches the high bits on the cycle between two pairs, window and code
   judgements run bit-serially over 16 or 17 pairs, the vote counts are
   registered two positions at a time, the noise shaper keeps eighths and
   picks between codes prepared three steps ahead, and modules keep their own
   copies of the phase flop. The remaining misses are listed in the pending
   row ``logic_timing``.

The proportional path stays one cycle and misses the mission clock
   The sign of a word's eight votes alone takes about 3.4 ns at the slow
   library, and with the select into ``fine`` the path from the capture
   register missed 3.45 ns by 4 to 5 ns over the synthesis runs of the
   re-timing work. A register after the first counting step shortens it, but
   it raised the dither of ``dither_lsb200`` from 0.050 to 0.068 UI against
   the 0.07 UI row (logic bench, RTL), so the path keeps its single cycle.
   Through the stock flow to the clock tree and its repair (slow library,
   5 % derate) the path read -6.53 ns from ``latest_data`` to ``fine``. Three
   changes took it to -2.58 ns (same flow, adder map off, see below): the
   early and late flags are formed on the input path before the capture
   register, the sign comes from two four-vote thermometers instead of an
   adder, and the pick among the three prepared codes moved after the
   registers, so the cycle ends at two sign flags. With the platform's adder
   map, which the path no longer uses, it read -2.36 to -3.45 ns over four
   runs, and -1.63 ns on the final RTL without the map. What is left is a
   clock-to-output of 0.85 ns, seven gates of 3.3 ns (an unsized ``or3_1``
   alone takes 1.0 ns), about 0.5 ns of wire between the capture flags near
   the data ports and the sign flags near the loop, 0.25 ns of clock skew and
   0.29 ns of setup. The flow's repair, bounded at 400 moves, did not reach
   it among the other misses. The miss is carried in ``logic_timing``.

The first early and late flags had their sign swapped
   The flags formed ahead of the capture register first called a crossing
   late when its edge sample equalled the older bit. The gearbox's counts
   call it late when it equals the newer bit, so the loop pushed the ring the
   wrong way and 22 of the 31 logic-bench cases failed, the lock cases with
   the clock drifting 35 to 44 UI over the record (logic bench, RTL, scratch
   copy). The flags now compare with the newer bit, and the new gearbox gave
   the same outputs as the old one on every cycle of 250,000 random words and
   edges (Icarus, both gearboxes side by side).

The platform's adder map made every sum a ripple of full-adder cells
   The stock sky130hd flow maps adders onto ``fa`` and ``ha`` cells
   (``ADDER_MAP_FILE``) before ABC sees them, so each stays a ripple carry
   whatever delay ABC aims at. With the same RTL, the integral path's 10-bit
   step read -5.40 ns with the map and -4.22 ns without it (stock flow to the
   clock tree, slow library). The fraction step and the code's increment are
   now written as runs of ones or zeros above the step, which no map turns
   into a chain, and they read -1.99 ns (adder map off). The other
   accumulators still add. On the final RTL the whole logic read -3.90 ns on
   ``clk250`` and -3.79 ns on ``ref_clk`` with the map and -2.30 and
   -2.20 ns without it, so the flow's configuration is worth about 1.6 ns.

Decoded flags in front of every adder
   After the proportional path, the worst ring-side paths through the flow
   began at a decode (the lock window's end, the CTLE search's reach flags
   and state) and ran on through an accumulator's add, -3.90 ns at the slow
   library (stock flow to the clock tree). The lock window's end is now a
   register, the split accumulators add the registers alone and take the
   restart and add flags only at the final select, and the CTLE search forms
   its four possible difference steps from the votes and lets the open flags
   pick one. The frequency detector's divider shifted its dividend and
   quotient instead of selecting a bit by its index. The logic bench printed
   the same line for every case after each of these changes. Placement moves
   a given path by up to 0.8 ns from run to run (the proportional path read
   -2.36 to -3.45 ns over runs with the same sign logic), so single runs
   judge these changes only roughly. After them the worst path read -3.95 ns
   in the CTLE search's difference sum, now in the add itself, and the
   divider's steps dropped out of the worst paths on ``ref_clk``, which read
   -3.87 ns in the span error's add (stock flow to the clock tree, slow
   library, RTL of 5551c2f).

The generated ``clk125`` failed hold on an edge where ``rx_word`` never moves
   Timed against a clock generated on the ``clk125`` port, ``rx_word`` failed
   hold by 1.84 ns at the slow library and 3.43 ns at the fast one, on the
   ``clk250`` edge where ``clk125`` rises. ``rx_word`` moves only on the other
   edge, so that check is false. The constraints move the hold check back
   one word clock, and it then read +5.87 and +4.22 ns.

``loop_rail`` ended in ``no lock``
   With the lock detector on word pairs and its verdicts a few pairs later,
   ``loop_rail`` ended in failure 6 instead of 3 (logic bench, RTL). The ring
   at the rail slips cycles, which leaves about one window in four without a
   clamped step, and at the time-out the last window happened to be one of
   them. ``railed`` now holds until four windows in a row are free of clamped
   steps, and the case ends in failure 3.

Icarus and slang read less than Verilator
   The reset test stopped because Icarus does not take a function argument
   with unpacked dimensions, and Yosys's slang reader refused a signal used
   before its declaration. The gearbox's counts are packed arrays declared
   ahead of their use.

The edge counters' prescaler copies were merged
   Three copies of each prescaler, each toggling itself, were merged by
   synthesis into one flop with eight loads, and the counters met 2.5 ns by
   only 0.08 ns. Each prescaler now has an inverted copy taken one cycle
   behind, which is different logic and stays separate. The margin was still
   0.08 ns (Yosys and OpenSTA at ss_100C_1v60, 5 % derate), under the 0.3 ns
   that placement usually takes.

A skewed CTLE result reached ready (R29)
   ``done`` and ``eye_closed`` crossed into ``ref_clk`` through separate
   synchronisers, and the sequencer moved on ``done`` alone. With
   ``eye_closed`` forced low until a reference cycle after ``done``, the 30 dB
   case reached ``ready`` (logic bench case ``ctle_result_skew`` on the earlier
   RTL). The sequencer now synchronises ``done`` only and takes ``eye_closed``
   a cycle after it, while the search still holds its result, and the case
   ends in ``eye closed`` 7.9 us into the CTLE search.

A new training ran into the old search (R30)
   The frequency detector cleared ``no clock`` only when the next band search
   began, a cycle after the sequencer had read it, and a fine search in
   progress ran on through a new training. A training after ``no clock``
   failed with ``no clock`` again, and trainings written 1, 3 and 9 us into
   fine search ended in the band time-out (logic bench, earlier RTL). START
   now holds the detector idle and clears its flags and span counter, and all
   four cases reach ``ready``.

A stopped transmitter kept ready high (R31)
   After the transmitter stopped low in PRBS7 self-check, the checker synced
   again on the zeros, which both polynomials predict, and the sequencer
   ignored the loop's evidence in READY (logic bench case ``dead_link_prbs7``
   on the earlier RTL, ``ready`` still high 10 us later). An all-zero history
   now counts as a word of errors, and READY ends in ``link lost`` when
   ``locked`` falls or a window has no data, 0.86 us after the stop.

Loop-hold written with a training froze the loop (R32)
   With ``train`` and loop-hold written together the loop never moved ``fine``,
   and on the 350 ppm table at +300 ppm the training reached ``ready`` with the
   ring 452 ppm off the data. The other three table and offset pairs never
   reached ``ready`` (logic bench, earlier RTL). The mode now takes effect in
   READY only.

Band overrides the mission clock is not timed for (R37)
   Bands 2 and 10 were accepted as overrides and ran into fine search, where
   the ring-side logic would run at a ring outside the bands that the mission
   clock covers (logic bench, earlier RTL, both ending in ``fine out of
   range``). The sequencer now refuses an override outside bands 3 to 9 in
   START.

The PRBS checker missed the mission clock by 10 ns
   A Yosys synthesis of ``prbs_check`` alone on sky130_fd_sc_hd at
   ss_100C_1v60, read by OpenSTA with ideal clocks, the 5 % derate and
   0.25 ns of uncertainty, gave -10.1 ns at the 3.7 ns mission clock. The
   path ran from the mode flop through the self-check's 16 predictions, a
   16-bit count of their errors and the sync logic in one cycle, and the
   32-bit counters took 6.2 ns on their own. The checker now registers the
   self-check apart for each polynomial, sums a word's errors in four stages
   and builds its counters from 3-bit and 4-bit segments. The same synthesis
   gives -1.0 ns, on the generator's own path from its state through the
   next word (``prbs_gen``), and -0.4 ns at worst on the checker's own
   registers. The synthesis does not size or buffer the mode's fan-out as the
   flow does, and its result moved by up to 0.5 ns between small edits. The
   checker grew from 671 to 1,146 cells and from 135 to 268 flops. A
   known-answer bench of the checker (``tests/cases/prbs_check_bench.sv``)
   counts 900 of 900 flipped bits with PRBS7 and with PRBS31.

A retraining case read the old failure
   The first run of ``retrain_after_no_clock`` ended at once with failure 1,
   because the bench waited for the outcome while the state was still FAILED
   from the first training. The bench's ``train`` task now waits for START
   before it returns.

Icarus and named struct patterns
   The register block's reset values were first a named assignment pattern
   of the settings struct, which Verilator and Yosys read and Icarus 13 does
   not (reset bench). They are now a plain concatenation in the struct's
   order.

The Gray check fired on counts sampled by the reference side
   With the rule checker bound into ``rx_logic``, ``gray_one_bit`` fired in all
   18 cases of the logic bench, 140 ns after reset, where the rising-edge count
   went from 1 to 3 between two reference cycles (logic bench, RTL on the slice
   model, no corner). The counters were right and the property was not. A ring
   of 500 MHz moves the rising-edge count by 4 in each 8 ns reference cycle,
   so a sampled count must move several bits. The rule is one bit a step of
   the counter's own clock, and ``edge_counter_checks`` now checks each Gray
   count on its own ``clk250`` edge inside ``edge_counter``. It fired in none
   of the 31 cases.

The bind named a signal the sequencer no longer has
   After the sequencer took the CTLE result through a handshake, the bind
   still read ``ctle_closed_sync``, so the logic bench's Verilator build and
   the bind's lint test failed. The checker now reads the result as the
   sequencer takes it (``ctle_taken`` and ``ctle_closed``).

Verilator has no ranged cycle delay
   Verilator 5.046 rejects ``##[1:N]`` in a property, so the checker's start
   rules count reference cycles since the training in a register and test the
   count instead.

The flow's copy of the constraints lost the interface file
   The first flow run stopped at the end of synthesis because the stock flow
   copies ``flow/rx_logic.sdc`` into its results folder and reads the copy,
   so a ``source`` beside it found no ``interface.sdc``. ``flow/config.mk``
   now exports the project's folder as ``KOSRIN_ROOT``, and the constraints
   source the interface file from there.

The floorplan's timing repair ran on for thousands of moves
   With today's RTL about 18 ns short at the slow library, the repair that
   the floorplan step runs on the synthesised netlist was still at WNS
   -18.4 ns after 1,290 moves and 90 s, and would have gone on. The
   floorplan now only takes out the synthesis buffers
   (``REMOVE_ABC_BUFFERS``), and timing is repaired once, after the clock
   tree, with at most 400 iterations.

Two clocks on the ring's port stopped the tree builder
   ``clk250_count`` on the ``clk250`` port beside the mission clock stopped
   clock tree synthesis with CTS-0114 (a clock overlaps a previous clock).
   The constraints now create ``clk250_count`` and its exceptions only once
   the tree is built, which the post-tree script sets before it reads them
   again. Placement and the tree see the counters at the mission clock.

Detailed routing converged slowly, and pin access ran twice
   The first full run (30 % utilisation, placement density 0.45, the
   platform's 0.2 adjustment on every routing layer) left 5,187 violations
   after the first detailed-route pass and 2,734 after the second, most of
   them shorts (2,848) and spacing faults (1,046) on metal 1, at about 6 CPU
   minutes a pass on three threads. It was stopped there. Pin access took 437
   CPU s inside global routing and 484 s again at the start of detailed
   routing, because the stock flow computes it in both steps. The placement
   now spreads to a density of 0.35 with one site of padding beside every
   cell, and global routing gives up 40 % of metal 1 instead of 20 %, so that
   longer nets leave it. The next run left 3,490 violations after the first
   pass and none after the ninth, and pin access in global routing fell to
   183 CPU s (flow bench, today's RTL). Detailed routing still took 1,658 CPU
   s, so the flow stays over its CPU budget until the cells come down.

The counters' clock reached the mission registers
   In that run ``clk250_count`` read -10.5 ns at the slow library. It timed
   ``ref_clk`` paths into the loop's ``fine`` register at 2.5 ns, because
   ``clk250_count`` lives on every register of the ``clk250`` port and the
   crossing bound named it as a destination. ``clk250_count`` now has no
   paths from ``ref_clk`` and none launched from the mission registers, and
   the counters read -1.46 ns at slow and +0.75 ns at fast (flow bench,
   today's RTL, extracted routing).

The flow ran over its CPU budget
   On the RTL before re-timing the flow took 2,364 CPU s against 1,500,
   1,658 of them in detailed routing. Each change below was measured on the
   merged RTL (10,345 cells after synthesis) with the constraints that name
   the edge counters by instance. The runs marked "from the tree" restart at
   global routing on one clock tree, so their routing compares directly. CPU
   seconds on this shared machine move by about a quarter with its load: the
   same pin access took 202 CPU s inside one run and 259 and 267 s when run
   alone twenty minutes later.

   ====================================================  ==========================================================
   change                                                measured effect
   ====================================================  ==========================================================
   first detailed route without pin access               same first pass as with it (5,187 violations on an earlier
   (``-no_pin_access``), global routing's kept           run's global routes), and the 200 to 260 CPU s of a second
                                                         pin access gone
   the same on every detailed route                      failed: the route after an antenna round stopped on an
                                                         assertion in its guide processing, because the new diodes
                                                         had no access points. Only the first route skips it now
   antenna repair in global routing with a 30 % margin,  61 nets repaired with 52 jumpers and 19 diodes, and still 5
   jumpers and diodes                                    violations after detailed routing, so one more round
   diodes only, 30 % margin (from the tree)              102 diodes, and 3 nets still over after detailed routing;
                                                         the round cost 264 CPU s of pin access and about 160 s of
                                                         routing
   diodes only, 60 % margin (from the tree)              170 nets flagged and 617 diodes over five repair passes,
                                                         and still 2 violations after detailed routing; the round
                                                         cost 242 s of pin access and 194 s of routing
   metal 1 80 % and metal 2 50 % withheld from global    metal 3 and 4 carry 28 % and 18 % of their capacity instead
   routing, against 40 % and 20 % (from the tree)        of 6 % and 5 %; the first pass leaves 2,243 violations
                                                         instead of 3,367 and the first route takes 617 CPU s
                                                         instead of 951 (679 in an earlier run at lower load)
   ``OMP_WAIT_POLICY=PASSIVE`` for pin access alone      259 against 267 CPU s, inside the load's spread, not kept
   ====================================================  ==========================================================

   The antenna rounds after detailed routing are the part still open. The
   global router judges its own guides, and a few nets' detailed routes
   differ from them by more than even a 60 % margin. Each round computes pin
   access afresh for the new diodes.

   The whole flow with all the kept changes took 1,793 CPU s and 15 min 49 s
   on three threads (first detailed route 511 CPU s, one antenna round 404 s,
   global routing 305 s of which pin access 207 s, flow bench's configuration
   run by hand with the constraints above), against 2,364 s before.

The frequency detector's span arithmetic missed the reference clock
   At the start of this round the detector's worst paths on ``ref_clk`` ran
   from the span count through the span error's 25-bit sum and the
   second-half check into the search step, -2.13 ns, and from the LSB and the
   jump through the jump offset's two products, -2.08 and -1.92 ns (stock flow
   to the clock tree, slow library, adder map off, RTL of aabca06). The
   values these paths compute are still for many cycles before they are
   read, so the arithmetic now runs outside the search steps. The jump offset
   is multiplied one LSB bit a cycle, the span error is registered from the
   count on every cycle, the second-half check is a counter of its own that
   starts at the middle of the span, the probe's error comes from a counter
   that starts at minus its target, the band step compares each count
   against bounds registered from the stored distances, and the LSB in ppm,
   the jump and the target take registered copies of their inputs. No window
   or code moved by a cycle: an Icarus bench ran the old and new detectors
   side by side on one ring whose frequency follows the old detector's codes,
   over 150 random band and fine searches with restarts (final RTL, 128 span
   ends, 640 divides), and every output matched on every reference cycle, as
   did the span error and check at every span end and the dividend at every
   divide. ``less_tree`` gave the same answer as ``<`` on 200,000 random
   pairs at 10 and at 16 bits. With the jump offset deliberately halved the
   same bench reported 35,976 mismatched cycles.

The counters' reset synchroniser released from the reference reset's tree
   The synchroniser's flops took their reset from the reference side's
   synchronised reset, whose tree reaches every register on ``ref_clk``, and
   missed the 3.7 ns crossing bound by 0.53 ns (same run). They now take it
   from a register of their own on ``ref_clk``, so the counters leave reset
   one reference cycle later.

The edge counters' enables were not needed
   The increment holds for two edges and the count for two edges, offset by
   one, so the count can take the increment on every edge and the Gray bits
   can load on every edge. The enables, the prescaler copies and their
   multiplexers are gone, and the old and new counters gave the same Gray
   codes on 17,000 edges of a randomly timed clock with resets between
   (Icarus). In the first flow run after it the hold repair put a 1.5 ns
   delay gate on the counters' reset, which then missed its recovery on
   ``clk250_count`` by 0.16 ns, and the falling-edge flops met theirs over a
   half cycle by only 0.11 ns. The falling-edge counter now has a reset
   synchroniser of its own on the falling edge.

The synthesis maps for no clock period
   The stock flow takes the first ``-period`` in the constraints (8.0, the
   reference clock) as ``ABC_CLOCK_PERIOD_IN_PS`` and passes it to ABC as
   ``-D 8.0``, which ABC reads in picoseconds. The speed script
   (``abc_speed.script``) holds no ``{D}``, so the target is never used and
   the mapping is delay-driven against the typical library
   (``tt_025C_1v80``) whatever the period. ABC knows no clocks either. It
   maps for the depth of the deepest path in the whole logic and then
   recovers area on every path shorter than that, so a compare on the
   reference side came back as a ripple of eight ``maj3`` cells (6.9 ns at
   the slow library) even when the RTL wrote it as a tree. The detector's
   band and rising compares are now a small module (``less_tree``) whose
   levels carry ``keep``, so ABC maps each level alone. Setting the period to
   the mission clock would change nothing here, and the adder map stays the
   setting that matters.

Reference-side attempts that did not close
   Each figure is the worst setup slack of that group at the slow library
   through the stock flow to the clock tree with the adder map off.

   * Band compares against registered signed bounds: -0.96 ns, and -1.96 ns
     in the next run, from ``count`` to the compare flags (a ripple of
     ``maj3``).
   * The same compares as a tree written in a function: -0.97 ns, mapped
     back into the ripple. The kept tree (``less_tree``) cleared them.
   * The read data as a table indexed by ``paddr[6:2]`` instead of a case on
     the whole address: -1.15 ns before, -0.67 to -0.90 ns over three runs
     after, from ``paddr`` (2 ns input delay) into ``prdata``.
   * The span error as a 17-bit sum registered from the count: passed in one
     run and read -1.18 and -0.39 ns in others. It passed again in the run
     after the kept trees, and the cause of the spread was not isolated.

The ring-side sums still missed the mission clock after the first re-timing
   Through the stock flow to the clock tree with the adder map off (slow
   library, 5 % derate), the ring-side paths of the RTL of aabca06 read
   -2.65 ns in the CTLE search's difference sum, -2.19 ns into its difference
   step, -2.0 to -1.3 ns in the other split accumulators' low adds (the
   loop's vote sum -2.36 ns), -1.97 ns from the phase flop through the PRBS
   bit counter's enable, -1.97 ns in the PRBS generator's state, -1.86 ns in
   the checker's error count and -1.41 ns in the gearbox's word counts. Most
   of these registers move only on ``word_enable`` edges, so each path really
   has two cycles, which the timing cannot see. The work is now split so that
   the cycle between the edges does half of it into registers, and the
   result on every ``word_enable`` edge is unchanged: the split accumulators
   add the held value to their low bits in two halves before the edge, the
   PRBS generator registers its next word, the checker registers its
   predictions, zero flags, load decision, drop, low sum and segment flags,
   and the gearbox sums each word into a register without an enable, with
   its vote counts offset by 2 per pair of positions, so every sum adds
   unsigned counts. The CTLE search sums the run and single votes apart and
   takes their difference four bits a pair in the judgement's first three
   pairs, and the magnitude compares start three pairs later within the same
   17, so a code takes exactly as long as before. Each module was run side by
   side with the old one in Icarus: the split accumulators over 2,000,000
   cycles of random values, add and restart flags (0 differences on every
   cycle, signed and with a reach flag), the gearbox over 100,000 cycles of
   random data and edges (0 differences on every output and cycle), the PRBS
   checker over 600,000 cycles of PRBS7 and PRBS31 with errors, random words,
   zeros, mode changes, clears and enables (0 differences in ``synced``,
   ``errors`` and ``bits`` on every cycle, counts up to 4,865 errors) and the
   CTLE search over 400 searches with per-code synthetic votes (270 ending
   open, 130 closed, the same boost, open codes and eye flag in all, ``done``
   on the same cycle). The logic bench printed the same line for all 31
   cases as on aabca06 (RTL, no corner). The same flow then read -1.60 ns on
   ``clk250`` and -1.57 ns on ``ref_clk``, with the ring-side paths at worst
   -1.60 ns in the gearbox's word sums, -1.14 ns in its pair sums, -1.12 ns
   in the checker's low sum, -0.51 ns in its saturation check and -0.45 ns
   in the CTLE search, and every check at the fast library met (RTL of
   8644ad3, the paths of the PRBS generator no longer among the misses).

A size cast made the CTLE difference wrong
   The first serial subtraction read ``5'(~subtrahend[3:0])``, which widens
   the operand before the inversion, so every digit carried a stray 16 and
   the differences came out 240 to 272 off. The side-by-side run of the two
   searches caught it on its first search (boost 5 against 4). The operand
   is now written as ``{1'b0, ~subtrahend[3:0]}``.

The CTLE search first ended three pairs a code later
   With the subtraction in three pairs of its own ahead of the judgement, the
   search ended 192 ns later, and so did ``ready``. That moved the
   measurement window of ``dither_lsb200``, which then read 0.0528 UI instead
   of 0.0552 UI with every earlier figure unchanged (logic bench, RTL). The
   subtraction now runs inside the judgement's first pairs, so ``ready``
   comes on the same cycle as before.

The PRBS checker predicts its enable instead of copying the phase flop
   A local copy that toggles from reset only stays in step with
   ``word_enable`` when both leave reset together, which ``rx_logic`` gives
   but the checker's own known-answer bench does not. The checker's copies
   are the inverse of ``word_enable`` a cycle earlier, each taken from the
   one before, which is right whenever the enable alternates and keeps
   synthesis from merging them. The generator resets to zero, because its
   set flops took 1.30 ns from clock to output at the slow library against
   0.9 ns for a reset flop, and a load always replaces the state before its
   words count.

Mapping for the slow library did not help
   Synthesis maps with ABC on the typical library (the platform's
   ``LIB_FILES``), and its clock period is taken from the first period in
   the constraints, which is ``ref_clk``'s 8.0. The speed script holds no
   ``{D}``, so that value reaches nothing. Carries come out as ``maj3`` cells,
   0.75 to 0.96 ns each at the slow library. Mapping with the slow library
   (``LIB_FILES`` set to ss_100C_1v60 on the command line) used 141 ``maj3``
   against 145, and the run read -1.88 ns on ``clk250`` and -1.59 ns on
   ``ref_clk`` against -1.95 and -1.73 ns with the typical library, on RTL
   that differed only in the width of one operand, which is inside the
   run-to-run spread (stock flow to the clock tree, adder map off).

The gearbox's word sums kept a select and a signed carry
   Taking the older word's sum without a separate newer register first moved
   only part of the miss: the sum's enable select (0.63 ns) came off, and the
   unsigned fields' paths gained about 1.1 ns, but the top bits of the signed
   vote sums still read -1.74 ns (same flow, RTL of 238d2e8). The vote counts
   are now offset counts of set flags, so all seven sums are unsigned, and
   the offset comes off when the older word is copied.

The loop still missed the mission clock after its first re-timing
   The proportional path, the kp add, the integral's steps and the lock
   detector's still check missed 3.7 ns by 1.3 to 2.3 ns, the slice codes
   were timed against ``ref_clk`` with a 2 ns output delay they never see,
   and the mission reset's recovery missed because one net reached every
   ring-side register. Each change below was run through the stock flow to
   the clock tree and its repair at the slow library with the platform's
   adder map off (``ADDER_MAP_FILE`` empty), in scratch runs 0 to 5 of this
   work (run 0 on the RTL before it, run 1 for the still compare and the
   port's select, and the run before for a row that follows another), and the logic bench printed the same figures for every case after
   each. Placement moves a path by up to 0.8 ns from run to run, so single
   readings judge a change only roughly.

   =====================================================  =====================================  ======  ===========================
   change                                                 path                                   before  after
   =====================================================  =====================================  ======  ===========================
   ABC's delay target 3.7 ns, not the first clock's 8 ns  whole logic, ``clk250``                -2.652  -2.652 (run 0)
   sign from the loop's own pair thermometers             flags to ``steer_up``                  -1.35   -1.28, -1.85, -1.84 (runs 1, 2, 5)
   pair's vote sign registered a cycle early              vote to ``integral_code``              -1.91   -1.03 (run 2)
   fraction step and code increment as wide ANDs          step to ``up_carry``                   -2.03   -0.77 (run 2)
   kp add's low six bits as two halves, one cycle         kp to ``down_low_borrow``              -1.98   -2.20 (run 1)
   every kp add as generate terms over wide ANDs          kp to ``down_low_borrow``              -2.20   -2.02 (run 2)
   every kp add formed for both carries a step early      kp to the prepared codes               -2.02   -0.52 (run 5)
   still-integral compare registered a cycle early        ``integral_code`` to the compare       -2.29   -1.70 (run 2)
   integral_last's neighbours registered beside it        ``integral_last`` to the compare       -1.70   -0.68 (run 5)
   each choice shaped with all three residues             into the candidates                    -1.71   -1.89 (run 5)
   start code copied on the ring side                     start code to ``integral_code``        -0.58   +0.31 (run 2)
   one mission reset copy for each ring-side block        recovery                               -0.04   +0.43, +0.04, +0.05 (runs 1, 2, 5)
   inverted copy of ``active`` selects the port's code    ``active`` to ``fine``                 -1.22   off the worst paths (run 2)
   codes timed against their own clock, 0.5 ns outside    sign flags to ``fine``                 -2.19   -0.71, -0.95 (runs 2, 5)
   =====================================================  =====================================  ======  ===========================

   ABC read the same result with either delay target, to the picosecond,
   because the flow's speed script holds no ``{D}`` for Yosys to fill in.
   The two attempts at the kp add without registers between its halves
   failed for the same reason: ABC rebuilt a ripple of ``maj3`` cells from
   every form of the sum, at 0.85 to 0.95 ns a cell. The sign flags still
   miss because the last gate of the sign, an ``o2111ai`` or ``or4``, drives
   about 90 fF of wire to ``steer_up``, which placement puts beside the code
   select it feeds (0.99 ns for the gate and 0.62 ns of setup behind its
   slow edge, run 2). The
   mission reset's copies each hold themselves once set, because Yosys
   merged plain copies into one register even with ``keep`` on them.

   Run 3, on the RTL with every kp add prepared for both carries, stopped
   twice at the same step: OpenSTA failed an assertion (a ``sta::Delay``
   vector read out of range) at the 230th move of the repair after the clock
   tree, with the adder map off. The same RTL ran through with the stock
   configuration and its adder map (run 4), reading -3.84 ns on ``clk250``,
   -2.93 ns on ``ref_clk`` and -0.11 ns on ``clk250_count``, against -3.95,
   -3.87 and -0.14 ns before this work. Its figure for the prepared kp adds
   (-1.88 ns) was taken with the map. Run 5, on the final RTL with the map
   off, ran through and read -2.43 ns on ``clk250`` (the CTLE search's
   difference sum), -2.18 ns on ``ref_clk`` and +0.09 ns on
   ``clk250_count``, with hold at slow +0.22 ns and setup and hold at fast
   +0.71 and +0.07 ns. Of the loop's own paths the sign flags read -1.96 ns,
   the shaping into the candidates -1.89 ns, the integral's fraction step
   -1.65 ns, the integral code's update -0.84 ns and the codes to the slice
   -0.95 ns. Shaping each choice with all three residues moved the shaper's
   add in front of the sign's pick rather than out of the cycle, so the path
   now starts at the candidates' eighths. The ``fine`` port's worst path ends
   in an unsized ``o21ai_0`` (0.94 ns) and a ``clkdlybuf4s15_1`` port buffer
   (0.77 ns).

The word-enable copies kept their phase only through one reset edge
   Each copy of ``word_enable`` (the loop's, the CTLE search's, one in every
   split accumulator, and the gearbox's vote phase) toggled itself, so a copy
   that left reset one edge late stayed out of phase until the next training,
   and with the loop's copy one edge off every lock case ended in ``no data``.
   Every copy now loads ``next_word_enable``, the D of the gearbox's phase
   flop, and heals on the next edge. Synthesis merges the copies of one block
   into a single register, since they share a D and a reset, so the enable
   load is one register per block. The ``word_enable_slip`` case holds the
   loop's copy over one edge after the mission reset's release and reaches
   ``ready`` (lock 16.98 us, logic bench, RTL on the slice model), and the
   rule checker sees the one disagreement and no copy that fails to heal.

The mission logic ran before anything showed the ring inside its clock
   The ring side left reset at FINE, and a band override accepted by the
   bands 3 to 9 set could run it well above 540 MHz on a cold, fast part.
   The ring side now leaves reset in LOCK, after two monitor windows have
   closed there and the last one counted fewer than 138 edges (540 MHz is
   138.2 edges a window). In any tracking state a window of 138 or more ends
   the training in ``band refused`` (11). On a cold, fast table (band 7 at
   fine 0 is 532 MHz) band overrides 7 to 9 end in ``fine out of range`` from
   FINE, the same with fine 128 end in 11 from LOCK, and start fine codes 0
   and 255 reach ``ready`` at 500 MHz, with no ``clk250`` edge above
   540.5 MHz while the mission logic was out of reset (eight ``cold_*``
   cases, logic bench, RTL on the slice model). The wait moved the lock
   cases' ``lock_us`` from 16.62 to 16.98 us. The fixed set stays as a first
   screen, because a band outside it holds 500 MHz at no corner and is
   refused before the ring runs.

The detector kept searching after a failure
   ``restart`` was high only in START, so a training that failed in FINE
   left the search stepping the slice codes in FAILED. It is now also high
   in FAILED. With a 1 us fine time-out the ``fine_timeout_frozen`` case
   ends in failure 4 and the codes do not change in the 20 us after it.

The loop's flags crossed one bit at a time
   ``locked``, ``no data``, ``eye bad`` and ``railed`` went through separate
   synchroniser bits, so a failure code decided in the cycle between two of
   them could be wrong. The ring side now sends them as one word with a
   toggle and holds the word 15 ``clk250`` cycles after each change, and the
   sequencer takes it the cycle after the toggle arrives. The
   ``loop_rail_railed_late`` and ``dead_link_no_data_late`` cases hold one
   bit back a reference cycle after every change and still end in failure 3
   and in ``link lost`` with ``lost data``. ``eye bad`` never changes in the
   rail case, so ``railed`` is the bit held back there.

The word clock could be cut short by the mission reset
   ``clk125`` was a flop on the asynchronous mission reset, so a training or
   failure with ``clk125`` high ended its high phase at any time. The flop
   now has no reset and loads ``!phase && rst_n``, so it changes only on
   ``clk250`` edges and stops low. In ``word_clock_stops`` the mission reset
   met ``clk125`` high once and low once, a dead link followed, and the
   shortest high and low phases were each 1.000 ``clk250`` periods.

The sequencer's run and hold outputs were decodes of its state
   ``ring_run``, ``loop_run``, ``eye_check``, ``ctle_run`` and the two mode
   decodes (loop-hold and the PRBS checker's enable) reached ``clk250``
   synchronisers through gates and could glitch into them. They are now
   registered on ``ref_clk``. The loop, the CTLE search and the eye check
   start one reference cycle (8 ns) later, and ``ring_run`` keeps its old
   timing because it replaces the register that used to copy it. Through the
   stock flow to the clock tree at the slow library (scratch runs of the
   merged RTL and of this one, same configuration), the decode's paths into
   the PRBS checker's and the loop's synchronisers read -0.88 and -0.56 ns
   against the 3.7 ns crossing bound before, and no longer appear among the
   worst twelve after, in two runs of the changed RTL. The worst ``ref_clk``
   to ``clk250`` path is now a static setting (``eye_bound`` into the loop's
   eye check, -0.32 and -0.004 ns in the two runs), and the mission reset's
   recovery read +0.05 and +0.10 ns against -0.16 ns before.

The word clock case met clk125 high at every reset
   Its first version wrote eight trainings from ``ready`` a little later each
   time, and the mission reset met ``clk125`` high in all eight, because the
   write lands on a reference edge and ``clk125`` runs within 300 ppm of the
   reference, so its level there drifts by only about 8 ns a training. The
   case now waits until ``clk125`` reads the wanted level at eight reference
   edges in a row before each write.

The reset test stopped on the registered run outputs
   Icarus refused the sequencer's run-output register because it read the
   fault decode above its declaration, which Verilator and slang accept. The
   register now follows the decode. The word clock's flop, which takes the
   mission reset as data, carries Verilator's waiver for a signal used both
   ways, as the reset synchroniser does.

The counters' reset comment
   The constraints say the counters take nothing from ``ref_clk`` but the
   release of their reset synchronisers. That holds on this RTL:
   ``count_release`` is a detector register reset from the reference side's
   synchroniser, and its path to ``count_reset`` and ``fall_reset_meta`` is
   timed by the 3.7 ns crossing bound under ``clk250``. The comment needed
   no change.

Flow settings for setup at the slow library
   With the re-timed RTL the stock flow still missed ``clk250`` by 1.93 ns at
   the slow library (flow bench, merged RTL of 13,091 synthesised cells,
   extracted routing, 1,347 CPU s). Each line below is one full run of the
   flow bench, with the bench's printed worst setup slack at the slow library
   and the flow's CPU seconds.

   * Timing-driven global placement: -1.151 ns (``clk250``; ``ref_clk``
     +0.153), hold at slow -0.018 ns, 1,498 CPU s (global placement 101 s
     against 41 s). Kept.
   * The same with ten weak cells in ``DONT_USE_CELLS`` and a hold-only
     repair pass: -1.022 ns (``clk250``; ``ref_clk`` +0.320), hold at slow
     +0.100 ns, 1,903 CPU s. Kept. The CPU rise is detailed routing (1,140
     s against 775 s), which needed an antenna diode round, not the settings.

   The setup repair after the tree was not given more moves or a margin. In
   the stock run its worst slack sat at -1.457 ns from its 652nd iteration to
   its last (1,307th), so more moves do not reach the worst endpoint, and a
   margin only widens the set of endpoints it works on. Pin placement was not
   tried either, because the pins already follow a first global placement
   and none of the worst paths touch a port. Synthesis against the slow
   library with a real delay target was not run again. The stock flow picks
   ABC's script from its own scripts folder (speed or area, by ``ABC_AREA``),
   so a design can only name a script by replacing the whole synthesis
   script (``SYNTH_SCRIPT``). The platform sets ``LIB_FILES`` after the
   design's configuration, so only the command line changes the mapping
   library. Both levers were measured earlier (above) inside the run-to-run
   spread. The worst paths left are the loop's candidate carries, two
   ``maj3`` cells of 0.65 ns each, which are logic depth.

Timing-driven placement left the counters' reset removal short
   With timing-driven placement the falling-edge counters' reset
   synchroniser drove 13 reset pins with a 0.71 ns slew, their removal time
   grew to 1.08 ns, and hold at the slow library read -0.018 ns. The repair
   after the tree stopped at -0.003 ns (RSZ-0064), because a buffer there
   costs recovery slack on the same net. ``flow/post_cts.tcl`` now runs a
   hold-only pass that may spend setup slack, and hold at slow read +0.100 ns
   with the counters' recovery still +0.349 ns (flow bench, extracted
   routing).

A fourth round of re-timing for setup at the slow library
   After the clean-clone CI run of d749d76 (-1.055 ns on ``clk250``) the
   worst paths were read from the flow's own timing session after the clock
   tree and its repair, with placement parasitics (scratch runs of the stock
   flow outside the bench, same configuration). Four groups stood within
   0.3 ns of the worst: the shaper's loop (a 3-bit add of eighths, two
   majority gates of 0.65 ns, then the carry picking eight code bits through
   a buffer), the integral path's fraction step (a ripple of ten AOI gates),
   the gearbox's word sums, and the lock detector's and CTLE search's wide
   enables, several starting at flops with a set (1.3 to 1.4 ns from the
   clock against 0.8 ns for a reset flop). The changes:

   * The shaper's candidates keep both codes and the carry between them, and
     the carry picks the code after the register.
   * The fraction step is formed in two registered halves of five bits, the
     upper half for each carry out of the lower, which picks after the
     registers. An exhaustive check of the halves against the old ten-bit
     step (every fraction, ``ki_shift`` 0 to 15, both directions) found one
     mismatch first, an upper half that took a carry where the step lay
     below it, and none once the upper half takes its own step only when the
     step lies in it.
   * The integral code's neighbours are registered on the cycle between
     ``word_enable`` edges, as the fraction's step is.
   * The ``word_enable`` copies hold the enable's inverse, so that they reset
     to 0.
   * The lock detector's restart is decided on the cycle before each
     ``word_enable`` (``doc/logic.rst``, Loop).
   * ``DONT_USE_CELLS`` refuses every majority gate, every four-input mux and
     every flop with a set; synthesis then builds a register that resets to
     1 from a reset flop between two inverters.

   The first four changes keep the loop's outputs cycle for cycle. An
   Icarus co-simulation of the old and new ``bb_loop`` (random votes and
   words, and ``kp``, ``ki_shift``, the start code, ``run``, ``hold`` and the
   eye check drawn afresh every 3,000 cycles) found no mismatch on any
   output over 120,000 cycles at each of three seeds with the shaper, the
   halves and the enable copies changed, and over 45,000 cycles at each of
   two seeds with all five RTL changes and the eye check held at 0. The
   co-simulation bench was a scratch file and is not committed.
   The logic bench's 44 cases read the same figures as before (hand-over
   -152 ppm, lock 17.49 us, dither 0.0579 UI). Through the whole stock flow
   (scratch runs, extracted routing, worst setup slack at the slow library):

   =====================================================  ===========  ============
   run                                                    setup, slow  endpoints < 0
   =====================================================  ===========  ============
   shaper, fraction halves, enable copies, no majority    -0.800 ns    not counted
   the same, detector restart, no set flop, no 4-mux      -0.460 ns    95
   the same, the integral code's neighbours registered    -0.545 ns    111
   =====================================================  ===========  ============

   The last two differ by the spread of placement between netlists that
   differ slightly (a path such as ``locked`` moved from -0.04 to -0.54 ns
   between them; the CI run of 62429bf placed the last netlist again and
   read the same -0.545 ns); the integral code
   left the worst list after its change. What is left is spread over four
   groups: the vote sign into ``steer_up`` and ``steer_down`` (-0.38 to
   -0.47 ns), which the dither budget keeps at one cycle, the gearbox's word
   sums (-0.38 to -0.53 ns), the shaper's loop (-0.28 to -0.37 ns) and the
   lock detector's streaks (up to -0.54 ns in one run). ABC builds the
   shaper's loop with the sign's select ahead of the add whichever way the
   RTL orders them. Hold stayed above +0.03 ns at both libraries and the
   routes closed with no violation in all three runs.

The flow ran past its time-out on two cores
   In the run of ``.ci/run`` pinned to two cores (clean clone of 7b4e330,
   ``taskset -c 0,1``), the flow bench started 107 minutes into sign-off
   beside one other job and was stopped at its 35-minute time-out in
   detailed routing, which alone had run 19 minutes at 133 % of a core
   (1,528 CPU s, against 596 s in the eight-core run of d749d76). Its three
   threads shared two cores with the other job, and the threads past its
   share spun. The flow now runs ``NUM_CORES`` threads on six cores or more
   and one thread a pair of cores below that (``flow_threads`` in
   ``scripts/kosrin/flow.py``), and its time-out is 70 minutes, which holds
   the 1,441 to 1,903 CPU s of the eight-core runs at half a core. The same
   run had the ring bench's pairs at 880 to 1,060 CPU s and up to 19 minutes
   each against a 20-minute time-out, and a run on six cores of a loaded
   machine (8ce64ce, beside the two-core run) stopped one pair at 20 minutes,
   so the ring's time-out is now 40 minutes. No run pinned to two cores was
   made after these changes.

Model
-----

The CTLE output was not a sum of steps
   The first model summed measured step responses, and its PRBS7 eye at tt came
   out 200 mV at boost 4 where the transistor lane measured 303 mV. The CTLE's
   output stage runs near its limit, so a sum of its compressed steps puts too
   much of the long runs' level into the ISI of isolated bits. The model is now
   a linear sum u followed by S tanh(u/S). With S = 287 mV, bisected to match
   the transistors' eye at boost 4, the eyes follow the lane within about 10 %
   at codes 3 to 7 (characterisation at tt, schematic and model).

The ring table cost too much
   A stepped ring sweep over every band took 243 CPU s at tt, against 180 s for
   the whole characterisation. Because the replica holds the swing, the
   frequency is a smooth function of the tail current. Forty operating points
   of the bias block (2 CPU s) now give the current at all 4096 codes by
   superposition, within 0.17 % of 2,500 codes simulated directly, and a few
   ring codes give the frequency law.

The ring sweep outran the slower replica
   With the replica's larger compensation, ``vbp`` takes over 14 ns to settle
   at ss, 125 C after a large code step. The characterisation's ring sweep
   waited 10 ns after each step, and under the band-DAC fault its window at
   band 3 still drifted (cycles 2450 to 2506 ps, clean-clone CI run of
   62d8fc6 at ss), so the model bench stopped and the fault was not counted
   as caught. The sweep now waits 20 ns, which costs about 15 CPU s a
   characterisation. The faulty bias then trains to no lock at ss (tolerance
   0) and the clean bench still passes (scratch runs at ss).

The pre-driver is not a limiter
   The characterisation stopped because the line's pre-driver delays the CTLE's
   crossings by 20 ps at tt while its output slope gives a 39 ps time constant,
   which a single-pole limiter can only match with a negative delay. The
   pre-driver is a resistor-loaded stage with a gain of about 1.7 on a signal
   not yet limited. The model takes it as a pure delay (``buffer_delay_ps``)
   and keeps limiters for the six line cells and the buffer's copy.

The replica settling fit read a slow tail
   The replica's time constant read 0.69 ns on one netlist and 3.7 ns on the
   next, because the fit took its end value 8 ns after the 16-code step, before
   ``vbp`` had settled. It now fits a + b exp(-t/tau) over 12 ns after the
   step, with tau on a log grid from 50 ps to 50 ns. The same run reads
   1.51 ns.

Ring windows failed their check
   The stepped ring run failed its 1 % window check twice (characterisation,
   schematic). At tt the cycles spread 1515 to 1571 ps after a step to the top
   code with 3 ns of settling, and 2010 to 2059 ps with 6 ns, because the
   period rings by about 2 % for over 10 ns after a large step. At ff_n40C_1v89
   the lowest code alternated between cycles of 2736 to 2814 ps, which is the
   ring's own behaviour. The sweep now runs four codes 10 % of the log current
   range inside its ends, highest first, with 10 ns of settling each.

An ngspice note garbled an operating-point line
   The first model bench run at ss_n40C_1v71 stopped on an operating-point line
   that an ngspice note on stderr had split. The currents now go to a file of
   their own with ``print ... >> file``, and every line is checked.

The sampler's offset readings were not linear
   The sampler block reads the sampler's balance point with each device's
   threshold nudged, and takes the offset sigma from those shifts and each
   device's threshold sigma from the kit's mismatch constants for its W and L.
   The first runs read the shifts where the step run had grown to 20 and
   40 mV, with a 1 mV step and 2 mV moves, and the balanced run decided fully
   within 150 ps, so the two readings disagreed (6.1 against 4.8 mV, tt,
   schematic). The step is now 0.2 mV, the threshold moves 0.5 mV and the
   resistor moves 0.1 %, read at 4 and 8 mV of growth, and a run fails once
   any output passes 30 mV before it is read.

The MSM read two thirds of the MS's sensitivity
   Both samplers share the preamplifier, and the MS master starts tracking
   again at the MSM's sampling edge from a decision whose sign changed from run
   to run, so its kickback changed too. The MSM's sensitivity to the
   preamplifier's devices came out 0.56 against 0.99 for the MS. Each sampler
   now gets its own runs, with the ring started so that its own edge comes
   first, and both read 1.0.

The deserializer slowed every sampler run sixfold
   With the deserializer in the sampler deck, each short run took 7 ms a time
   point against 0.5 ms without it. The deserializer is now a second circuit
   in the same ngspice start, on its own clock buffer and converter, and its
   delay from the ring is the first circuit's ring-to-``ck500`` delay plus the
   second's ``ck500``-to-``clk250`` delay. At ss, ``clk250`` rises 461 ps and
   falls 494 ps after ``ck500``, so the first check, which asked every edge to
   agree within 30 ps, stopped the bench. Each edge's delays must now agree
   within 10 ps, and the model takes the mean of the rising and falling delay.

The model's fine LSB read 20 % low at ss
   In the CI run of 19dcaf3 the logic measured a fine LSB of 196 ppm on the
   model at ss_125C_1v71, where the ring bench measures 244 ppm on the
   transistors. The model's band 7 spanned 488.7 to 513.8 MHz against 486.3 to
   517.4 MHz. The ring table's curve ran through the four sweep points and the
   line bench's code near 500 MHz, and at ss that code (band 7, fine 126,
   502.3 MHz) lay 67 codes from a sweep point (band 7, fine 193, 508.0 MHz).
   Each sweep point still carries a few tenths of a per cent from the band step
   before it, so the curve between the two close points bent to 167 ppm a
   code. The curve now runs through the sweep points alone, and the whole table
   is scaled to pass through the line bench's code. The same CI data then give
   242 ppm at ss, and the model bench read 235 ppm (ss), 274 ppm (tt) and
   306 ppm (ff), with the hand-over at 3.5 to 223 ppm and the dither at 0.038
   to 0.046 UI (model bench, characterised from the schematic).

The characterisation went over its CPU budget
   With the sampler block added, the CI run of 19dcaf3 printed ``char_cpu_s``
   of 214 (tt), 198 (ss) and 214 (ff) against 180 CPU s a corner. Each block's
   deck rerun alone from the CI's tt folder took 26.6 (bias), 44.0 (ring),
   37.8 (line), 20.2 (CTLE) and 32.1 CPU s (sampler). The bias block's 286
   operating points should take about 3 s. ngspice slowed with every plot it
   kept (the first 36, 72, 144 and 286 points took 1.0, 1.9, 5.0 and 26.3 s),
   so each point's plot is now destroyed once printed, and the block takes
   3.8 s with a currents file identical to the CI's. The CTLE block drops its
   plots too (21.1 to 19.0 s), and the line block runs KLU (37.5 to 27.5 s,
   figures within 1e-9). Run side by side from two copies of the tree, the
   characterisation took 107.8 against 138.5 CPU s at tt, with every line of
   ``model.params`` the same at all three corners.

   Shorter settling in the ring block was tried and not kept. With 7 ns
   instead of 10 ns after each code change, every code after the first read
   0.3 to 0.5 % lower, so the ring is still settling at 10 ns.

The CTLE block took half of the characterisation
   With the drawn ``delay_ring`` in every block, the characterisation took 221
   to 368 CPU s a corner in CI against its 180 s. Every ngspice run now prints
   its own CPU seconds to stderr, read from the child's resource use when it
   is reaped, and ``characterise.json`` keeps them by block. The model bench
   at tt_025C_1v80 (extracted ``delay_ring``, machine shared with other runs)
   took 208 CPU s for the characterisation: bias 4.4, ring 42.3, line 32.7,
   CTLE 102.0 and sampler 26.8 s. The CTLE block carries the drawn line, 435
   devices and 981 capacitors, through all nine of its transients, and ran
   them at the lane's 10 ps step although it measures no ring.

   Three changes were kept:

   1. The CTLE block's step and PRBS runs use a 20 ps maximum step. The block
      alone, run twice side by side at tt, took 82.9 CPU s against 133.9 s at
      10 ps. The step tables moved by 1.9 mV at most, against steps of about
      500 mV from the settled level before to the one after, the PRBS eye
      from 299.9 to 299.8 mV and the compression from 293.1 to 292.8 mV.
   2. The CTLE deck runs KLU. One step run took 2.62 s of transient analysis
      against 3.12 s with Sparse 1.3, on the same 1,017 time points and with
      its step within 0.2 uV.
   3. The ring sweep and the line run release ``start`` at 1 ns instead of
      5 ns, and every later time of the line run comes 4 ns earlier. Every
      source is constant until the release, so the operating point already is
      the held circuit's steady state. The four sweep frequencies came out the
      same to 0.01 MHz, and the ring table within 8 ppm.

   The characterisation of the tree before these changes and after them, run
   at the same time on the same machine with one ngspice process each, took
   246 and 169 CPU s at tt:

   ========  ======  =====
   block     before  after
   ========  ======  =====
   bias      3.6     3.8
   ring      37.5    39.2
   line      30.6    29.0
   CTLE      142.2   65.0
   sampler   31.7    32.4
   total     246     169
   ========  ======  =====

   Every entry of ``model.params`` stayed within 0.2 % at tt and ss, the ring
   table within 8 ppm. Runs of the same decks at other times took 3 to 20 s
   more or less a block, so the machine's load moves each block's figure by
   up to a fifth. At ss the characterisation took 183 CPU s in the lane bench
   and 223 s in the model bench, against 248 s for the earlier tree run alone
   beside the lane.

   The model bench's rows moved as follows (model bench, characterised from
   the extracted ``delay_ring``; at ss the earlier parameters were rerun
   through the same model runs):

   ==================  ================  ================
   figure              tt before, after  ss before, after
   ==================  ================  ================
   ``lock_us``         17.92, 17.41      18.43, 17.92
   ``jtol_1mhz_uipp``  0.70, 0.70        0.65, 0.65
   hand-over (ppm)     159.1, 166.6      152.4, 148.8
   dither (UI)         0.055, 0.051      0.057, 0.057
   fine LSB (ppm)      266, 266          235, 227
   Kp                  2.125, 2.125      2.375, 2.5
   ==================  ================  ================

   The logic's own LSB measurement moved by 3 % at ss with a ring table that
   moved by 4 ppm, so that figure carries a few per cent of count noise of its
   own. Every row stays met.

   The sampler deck was profiled and left as it is. Of its 26 CPU s, the
   twenty 0.85 ns offset runs take 9 s, the aperture bisection 6 s, the
   regeneration run 2.7 s and the deserializer's words 2.9 s, and each serves
   a model entry at the resolution it has now.

   Three more attempts were not kept:

   1. One ngspice start for the whole characterisation, as the plan has it.
      Reading and expanding the CTLE deck costs 1.3 CPU s, a second circuit
      brought in with ``source`` 1.3 s and each ``reset`` 0.4 s. A circuit
      costs as much inside a shared start as in a start of its own, so
      merging the five decks would save next to nothing and would run the
      blocks one after another instead of two at a time.
   2. No ``reset`` between the CTLE step runs. Each operating point then
      starts from where the previous run ended, and the boost 1 and 2 steps
      moved by 16 and 56 mV.
   3. Device bypass in the CTLE deck. One step run took 2.51 s of transient
      analysis against 3.81 s without it, run one after the other, but its
      step moved by 0.9 mV, and the operating point that needs the 1 Tohm
      shunts at ff, -40 C was not tried with it.

The model runs under 1 Mbit a CPU second
   The model with the logic ran 0.24 to 0.44 Mbit a CPU second in CI. A
   profile of the training run shows about 3 simulator time slots a ns (ring
   edges, transmitter transitions, the deserializer's delayed outputs and the
   reference clock), each costing about 7,300 instructions, of which
   Verilator's scheduling takes 46 %. Three attempts, each on the model bench
   at tt:

   1. Verilator and compiler flags (``-O3``, ``--x-assign fast``,
      ``--x-initial fast``, ``-fno-math-errno``): 2.19 to 2.00 CPU s for the
      jitter step, output identical.
   2. Exact trims (one exponential a Newton step in the ring and none while it
      is settled, the tap segments keep the crossing the line already works
      out, no sine without sinusoidal jitter): no change above the 5 % spread
      from run to run.
   3. A cubic for the CTLE's exponential tails while a crossing is refined:
      2.00 to 1.83 CPU s, every figure the same except ``tap2_offset_ui``
      (1.3e-8 UI).

   The best figure is 0.68 Mbit a CPU second (model bench, tt, lighter load).
   Fewer time slots would need the transmitter to hand its transitions to the
   channel in batches, which changes the model's ``tx_bit`` input. That is
   not done, and ``model_speed`` stays pending.

The ring's jitter was stated, not measured (R41)
   The model's ring adds a random walk of ``ring_jitter_ps`` rms a period, and
   that figure was a stated 0.2 ps. The characterisation now measures it at
   every corner (``kosrin.ring_noise``, deck ``benches/char_ring_noise.sp``,
   one ngspice start of about 6 CPU s). One ring cell is held at its crossing
   on the corner's own bias block and the drawn block's replica, at the code
   that the line bench runs (the ring's 500 MHz code). Its second sub-stage
   drives the next cell, a tap load and the drawn wire of a ring node, taken
   from the extraction by ``wire_caps``. The ring in the drawn block is held by
   ``start`` so that no node of it sits at a metastable crossing. The cell's
   differential output noise, integrated from 1 MHz to 20 GHz with flicker,
   over the differential slope at the ring's crossing in the line bench's
   transient, gives the time error of one crossing, and 32 crossings a period
   add as independent.

   Noise on ``vbp`` does not show at a crossing, because both loads see it.
   It moves every cell's load resistance at once, so it moves the frequency,
   and all 32 crossings of a period move together. The same run takes the
   noise spectrum of ``vbp`` and, from two operating points 8 codes either
   side, the slope of ln f against ``vbp`` along the ring table. The time that
   this frequency noise adds up over n periods is integrated from its
   spectrum, and the model's random walk is set to match the largest of those
   variances over n up to the lock detector's 1024 UI. Inside that span the
   walk is never smaller than the run, and slower wander is the loop's to
   track. The two parts add in power.

   =======================================  ==============  ==============  ==============
   figure (characterisation, extracted)     tt_025C_1v80    ss_125C_1v71    ff_n40C_1v89
   =======================================  ==============  ==============  ==============
   code (band, fine)                        5, 217          7, 96           4, 178
   cell noise at the crossing               0.611 mV rms    0.666 mV rms    0.563 mV rms
   slope at the ring's crossing             2.96 V/ns       2.34 V/ns       3.18 V/ns
   cells, 32 crossings a period             1.17 ps         1.61 ps         1.00 ps
   ``vbp`` noise, 1 MHz to 20 GHz           741 uV rms      924 uV rms      861 uV rms
   d ln f / d ``vbp``                       -2.38 /V        -1.63 /V        -3.33 /V
   shared part as a walk a period           3.57 ps         4.33 ps         3.64 ps
   ``ring_jitter_ps``                       3.76 ps         4.62 ps         3.77 ps
   =======================================  ==============  ==============  ==============

   Each column comes from the characterisation inside the model bench at that
   corner (``signoff sim signoff/kosrin.toml model --corner C``, ``delay_ring``
   extracted, the other cells schematic). The cells' part agrees with the
   1.28 ps of R41 (tt, fine 204). The approximations lean the safe way.
   Every crossing is given the load of a cell output with its tap load, while
   the mid nodes carry about 12 fF less, and a crossing's time error grows as
   the square root of its node's capacitance. The stage's flicker is counted
   as if it were white, and a slow differential offset delays one crossing of
   a period as much as it advances the other. The shared part takes the ring's frequency as
   inversely proportional to the load resistance, which is the C V / I law
   the ring table follows, and a cell whose swing grows also switches the
   next one a little earlier, so this too errs high.

The driving sub-stage doubled the cell's noise
   The first noise run read 1.18 mV rms at the crossing (tt). The per-device
   summary showed the cell's first sub-stage, which drives the one under test,
   as the largest part: its noise reaches the output through the second
   sub-stage's gain. That noise is the crossing before, which is counted on
   its own, so the driver's devices are now left out of the sum (0.61 mV).
   The kept devices must add up to the run's total within 1 % before any are
   left out, and none may read negative or not a number, which is how the
   kit's fully-on ``nfet_g5v0d10v5`` would show.

The noise summary came from the wrong plot
   ngspice numbers its plots across analyses (op1, op2, noise3, ...), so
   ``setplot noise2`` after two operating points printed the spectral curves
   (243,000 lines) and the next ``setplot`` failed. The deck prints the
   integrated plot that a noise analysis leaves current, then steps to
   ``setplot previous`` for its spectrum.

``vbp``'s noise sets the ring's jitter
   At tt, ``vbp`` carries 741 uV rms, about 25 nV/sqrt(Hz) up to 500 MHz and
   rising to 70 nV/sqrt(Hz) at 1 MHz with flicker. With 2.38 /V of ln f a volt
   this is 0.18 % rms of frequency noise. The largest parts are the replica
   amplifier's input pair (300 and 287 uV), the bias block's iref mirror
   (196 uV), the amplifier's mirror (168 uV) and tail (149 uV), the replica
   stages' tails (133 uV each) and the swing divider's resistors (about
   125 uV each), per device at ``vbp``. So the replica, which forces every
   cell's swing to follow its own reference, hands its own and the bias
   block's noise to every cell at once, inside a bandwidth of a few hundred
   MHz. Taken over one period this part alone is 2.1 ps, and 3.6 ps as a walk
   over the loop's span, against 1.17 ps from the cells (tt). Cutting it
   needs less noise or less bandwidth in the replica loop (larger amplifier
   devices, a quieter swing reference, or a filter on ``vbp`` that the 8 ns
   settling row still allows). The replica belongs to ``delay_ring``, and
   this characterisation measures whatever the drawn block holds.

The locked dither misses its row with the measured jitter (R41, R4)
   With the measured jitter the model bench at tt read 0.226 UI of dither in
   the worst 1024-UI window (0.230 UI over the 20,000-UI record) against
   0.07 UI, and the 1 MHz tolerance 0.45 UIpp, with the loop as it was
   (Kp x LSB of at least 550 ppm, model bench, tt_025C_1v80, characterised
   from the extraction). Scratch runs of the model bench's jitter step on
   that corner's parameters, with the jitter set by hand, the loop changed
   in a scratch copy and nothing else changed, gave:

   =====================================  =========  ==========  ==================  ============
   loop                                   jitter     seed        dither (1024 UI)    tolerance
   =====================================  =========  ==========  ==================  ============
   Kp x LSB 550 ppm (as it was)           1.17 ps    1           0.075 UI            0.6 UIpp
   Kp x LSB 270 ppm                       1.17 ps    1           0.080 UI            0.5 UIpp
   Kp x LSB 350 ppm                       1.17 ps    1           0.068 UI            0.5 UIpp
   Kp x LSB 700 ppm                       1.17 ps    1           0.083 UI            0.7 UIpp
   Kp x LSB 860 ppm                       1.17 ps    1           0.086 UI            0.8 UIpp
   550 ppm, Kp halved at a vote of +-1    1.17 ps    1           0.073 UI            0.6 UIpp
   700 ppm, Kp halved at a vote of +-1    1.17 ps    1           0.073 UI            0.7 UIpp
   Kp x LSB 550 ppm (as it was)           3.76 ps    1, 2, 3     0.229, 0.182,       0.2, 0.4,
                                                                 0.201 UI            0.45 UIpp
   Kp x LSB 700 ppm                       3.76 ps    1, 2, 3     0.193, 0.169,       0.55, 0.5,
                                                                 0.184 UI            0.5 UIpp
   Kp x LSB 860 ppm                       3.76 ps    1, 2, 3     0.190, 0.168,       0.6, 0.65,
                                                                 0.181 UI            0.65 UIpp
   700 ppm, Kp halved at a vote of +-1    3.76 ps    1           0.208 UI            0.55 UIpp
   =====================================  =========  ==========  ==================  ============

   The same runs on the ss and ff parameters (4.62 and 3.77 ps), seeds 2
   and 3 (seed 1 is the model bench's own run, in the next table):

   =====================================  ==============  ==================  ===============
   loop, corner                           seed            dither (1024 UI)    tolerance
   =====================================  ==============  ==================  ===============
   Kp x LSB 700 ppm, ss_125C_1v71         2, 3            0.207, 0.236 UI     0.3, 0.45 UIpp
   Kp x LSB 700 ppm, ff_n40C_1v89         2, 3            0.174, 0.189 UI     0.5, 0.45 UIpp
   Kp x LSB 860 ppm, ss_125C_1v71         2, 3            0.191, 0.227 UI     0.6, 0.65 UIpp
   Kp x LSB 860 ppm, ff_n40C_1v89         2, 3            0.171, 0.196 UI     0.65, 0.65 UIpp
   =====================================  ==============  ==================  ===============

   Lock took 17.4 to 20.5 us in every one of these runs, against 40 us.

   The 1.17 ps rows are the cells' part alone, which the ring would show with
   ``vbp``'s noise well under it. There the dither sits at 0.068 to 0.086 UI
   for every gain, so even the cells alone leave little or no margin. With the whole
   measured jitter no gain comes near the row. The loop's delay from a
   sample to the ring is about 3 ``clk125`` cycles (48 UI), and over that time
   the ring's walk alone spreads 0.026 UI rms. Six times that is 0.16 UI,
   close to what the runs read, and no loop of this delay can pull it back.
   Even a loop with no delay that corrected the phase every ``clk250`` cycle
   would leave 0.011 UI rms between corrections, which is 0.064 UI at six
   times that, before its own step.

   What the gain does decide is the tolerance. At 550 ppm it fell to
   0.2 UIpp on one seed at tt, and at 700 ppm to 0.3 UIpp on one seed at ss,
   so Kp x LSB is now at least 860 ppm, which held 0.6 UIpp or more on
   every seed run. At that gain the dither with the cells' jitter alone reads
   0.086 UI (tt, seed 1, 1.17 ps set by hand, tolerance 0.8 UIpp), so once
   ``vbp``'s noise is cut the gain should come back down toward 350 ppm,
   where the tolerance still read 0.5 UIpp. ``model_dither`` stays pending
   until then.

   ====================================  ==============  ==============  ==============
   model bench, Kp x LSB 860 ppm         tt_025C_1v80    ss_125C_1v71    ff_n40C_1v89
   ====================================  ==============  ==============  ==============
   ``ring_jitter_ps``                    3.76 ps         4.62 ps         3.77 ps
   measured LSB, Kp                      266 ppm, 3.25   227 ppm, 3.875  297 ppm, 3
   ``dither_ui`` (1024 UI, 19 windows)   0.183 UI        0.248 UI        0.188 UI
   ``dither_record_ui`` (20,000 UI)      0.192 UI        0.255 UI        0.188 UI
   ``jtol_1mhz_uipp``                    0.60 UIpp       0.60 UIpp       0.65 UIpp
   ``lock_us``                           17.92 us        18.43 us        17.42 us
   ``handover_abs_ppm``                  159 ppm         152 ppm         322 ppm
   ``ber_log10``                         under -40       under -40       under -40
   ====================================  ==============  ==============  ==============

   These are the model bench's own runs (``signoff sim signoff/kosrin.toml
   model --corner C``, seed 1, characterised with ``delay_ring`` extracted),
   which took 306 to 361 CPU s a corner with other simulations sharing the
   machine, of which the characterisation took 238 to 285 and its ring noise
   run about 6 (5.5 CPU s when run alone at tt).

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
   second stage limits and hides over-equalisation, while the eye width barely
   moved. The lane's search then took, among codes with an open eye, the one
   whose crossings after a run and after a single bit come closest together,
   which is code 4 at tt (-8 ps, against +16 ps at code 3 and -26 ps at code
   5). The lane has since dropped its own boost and ring searches and runs on
   the codes of the logic's training, whose CTLE search uses the same rule.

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
   The samplers and the clock buffer's input now sit within that 30 um run, so
   the slice adds no wire there. The taps now carry 9.5 fF of preamplifier
   against about 6 fF at the clock buffer, which speeds the ring slightly.

The eye width ignored the bits (R14)
   ``measure.eye_width`` returned one minus the spread of whatever crossings it
   found, so a 1 GHz tone read 1.000 UI whatever bits were sent and missing
   crossings simply dropped out. It now takes the sent bits aligned to the
   trace and returns the widest run of phases, on a 1/1000 UI grid, at which
   every bit has the right sign. It reads 0 unless exactly one crossing lies
   within half a UI of every sent transition.

``vbp`` drivers went uncounted (R15, R22)
   The driver count walked only the X cards of ``$SIGNOFF_NETLIST``, so a
   source, resistor or kit diode on ``vbp`` inside ``delay_ring`` was missed,
   and a flat extracted netlist would count each follower finger.
   ``netlist.drivers`` counts every card that can carry current into the net
   and fails on an unknown kind. ``slice_op`` reads the schematic
   ``spice/delay_ring.sp``, so the row keeps its meaning after extraction.

Codes printed that were never simulated (R17, R23)
   When the third pilot still asked for a retune, ``fine`` moved after the main
   run's codes were fixed and the bench printed the new code. The lane now
   takes band, fine and boost from the logic's training on the model and never
   retunes. The pilot measures the ring those codes give, and the 1 % bound on
   ``rate_pct`` stays, so a model table far off the transistors fails the
   bench.

The lane ran on Sparse 1.3
   Every time step of the pilot and main run sits at the 10 ps maximum step,
   each takes about 3.1 Newton iterations, and about three quarters of the time
   goes to loading the 1,031 MOSFETs. The lane deck set no solver, so it ran
   Sparse 1.3, while the ring sweeps behind the model's table ran KLU. With
   ``.options klu`` the pilot deck took 145 CPU s against 197 s, with the same
   33,764 iterations and its ring period and tap crossings within 0.03 ps, and
   side by side the main deck took 416 against 561 CPU s with the same figures.
   The lane now runs KLU and takes its step from ``ring.MAX_STEP``.

The main run over its CPU budget
   After KLU the main run printed 1.18 CPU s a bit (lane bench,
   ss_125C_1v71, loaded machine) and 1.20 with Sparse at tt, against 1 CPU s a
   bit. Five more attempts, each on copies of the lane's decks at tt:

   1. Device bypass cut a 60 ns pilot from 78 to 68 CPU s, but its operating
      point took 20,000 iterations and the ring ran 497 ppm fast.
   2. Looser tolerances (``abstol=1e-10 vntol=1e-5``, ``reltol=2e-3``) cut
      the iterations by 1 to 2.4 % and moved the ring 47 ppm.
   3. A 20 ps step with ``trtol=1`` still moved the ring 1,336 ppm. The
      ring's frequency goes as the square of the step (+553 ppm at 5 ps,
      -707 ppm at 14 ps and -2,172 ppm at 20 ps against 10 ps), and the model's
      ring sweep moves with it within 25 ppm. At 14 ps the main run took
      0.90 CPU s a bit and at 20 ps 0.73, both with no errors. We kept 10 ps,
      because 14 ps costs about 700 ppm of the ring's accuracy, two fine LSBs,
      against a converged step.
   4. A snapshot of the shared start-up (operating point and 24 ns of
      preamble, 14 % of the main run): ``snload`` then ``resume`` crashed on
      signal 11 under KLU, and under Sparse the resumed taps were 0.3 V off an
      uninterrupted run by 12 ns.
   5. A shorter pilot: its 28 votes scale with the sweep's length, and 16 are
      the least that ``aperture_offset`` takes.

   In the clean-clone CI run of 19dcaf3 the main run took 1.16 to 1.25 CPU s
   a bit, against 2.2 to 2.7 before KLU, and the whole CI took 25 minutes
   against 44. The run of 4c15b3f, with the same lane decks, printed 0.85 to
   0.94 CPU s a bit and took 21 minutes, the run of 86b2ab9 1.19 to
   1.23 CPU s a bit in 21 minutes, and the run of 7d8872c 0.79 to 0.81 CPU s
   a bit in 16 minutes. The figure moves by a quarter with the
   machine's load, so ``lane_cpu`` stays pending until it holds in every
   run.

The lane's start-up ran longer than it needed
   Both lane runs held ``start`` until 8 ns and sent the 1100 preamble up to
   24 ns. The bias, ``vbp`` and the tails sit at the operating point from the
   first time step, because every source but the transmitter is constant and
   the transmitter's first transition reaches the pads after about 7 ns.
   ``start`` now falls at 2 ns and the preamble ends at 18 ns, still 16 ns
   after the release, so the pilot's period window (from 12 ns after the
   release) and the edge it extrapolates from keep their place on the ring.
   The main run also stops 4 ns after the last bit's arrival instead of 8 ns,
   which leaves the last word in the deserializer.

   With the logic's codes at tt (band 5, fine 204, boost 4) the pilot and main
   run ran with both timings side by side on the same machine (lane bench and
   a scratch copy of its two runs, extracted ``delay_ring``):

   ==========================  ===========  ===========
   figure                      8 and 24 ns  2 and 18 ns
   ==========================  ===========  ===========
   ``phase_ui``                -0.0203      -0.0203
   ``tx_ppm``                  -7.8         -6.5
   ``rate_pct``                -0.0194 %    -0.0193 %
   pilot ring                  499.903 MHz  499.904 MHz
   edge samplers' offset       +72.0 ps     +73.3 ps
   ``bits`` (errors)           313 (0)      312 (0)
   ``ctle_eye_mv``             311.7        311.6
   ``tap3_eye_ui``             0.784        0.784
   ``tap_spacing_ps``          255.23       255.23
   ``energy_pj``               28.81        28.81
   pilot time points           10,661       10,025
   main run time points        20,994       19,957
   pilot CPU s                 240.2        244.3
   main run CPU s              395.9        374.7
   ==========================  ===========  ===========

   The pilot lost 6 % of its time points and still read 2 % more CPU, which
   is the machine's load. The whole lane bench took 877 CPU s at tt
   (characterisation 196, training 50, pilot 244, main run 375), against its
   budget of 900 s a corner.

   At ss_125C_1v71, with the codes band 7, fine 70, boost 3 and the same pair
   of runs, the phase moved:

   ==========================  ===========  ===========
   figure                      8 and 24 ns  2 and 18 ns
   ==========================  ===========  ===========
   ``phase_ui``                +0.001       -0.028
   votes late, early           78, 76       44, 109
   edge samplers' offset       +95.8 ps     +81.7 ps
   ``tx_ppm``                  -6.2         -5.9
   pilot ring                  499.964 MHz  499.965 MHz
   ``bits`` (errors)           309 (0)      304 (0)
   ``ctle_eye_mv``             347.2        346.8
   ``tap3_eye_ui``             0.775        0.775
   ``energy_pj``               27.15        27.15
   pilot CPU s                 244.6        215.0
   main run CPU s              493.8        445.4
   ==========================  ===========  ===========

   The pilot's offset is the split of its 27 votes that the fewest disagree
   with, taken midway between two neighbouring votes. Over the sweep's
   0.8 UI or so those lie about 15 ps apart. With the earlier release the
   ring starts before the preamble reaches the pads, the votes fell at other
   offsets, and the offset moved by 14 ps and the main run's phase by
   0.029 UI. That is inside the bench's 0.1 UI and about the resolution the
   pilot already had. The whole lane bench
   took 894 CPU s at ss (characterisation 183, training 37, pilot 215, main
   run 446).

Crossed corners
---------------

CI runs the locked corners only. The benches below were also run once, outside
CI, from a scratch copy whose limits file adds four crossed corners. That copy
was never committed. The corners are ss at -40 C and 1.71 V (``ss_n40C_1v71``),
ff at 125 C and 1.71 V (``ff_125C_1v71``), ss at 125 C with resistors and
capacitors low (``ss_125C_1v71_rclow``) and ff at -40 C and 1.89 V with
resistors and capacitors high (``ff_n40C_1v89_rchigh``).

The samplers stopped working there. Their latches stopped holding at
``ff_125C_1v71`` and ``ss_125C_1v71_rclow`` because the clock swing fell, which
the clock buffer now mends (see Clock buffer). The table gives the figures after that change, all
from the schematic except the model bench's.

==================================  =============  =============  ==================  ===================
figure                              ss_n40C_1v71   ff_125C_1v71   ss_125C_1v71_rclow  ff_n40C_1v89_rchigh
==================================  =============  =============  ==================  ===================
sampler resolve rise / fall (ns)    0.081 / 0.077  0.111 / 0.110  0.142 / 0.139       0.071 / 0.067
pad ``rl_min_db`` (boost 7)         21.02          22.59          22.09               21.10
``slice_op`` tap 0 swing (%)        0.00           -4.24          -3.37               0.00
deserializer setup / hold (ns)      0.72 / 1.14    0.70 / 1.18    0.72 / 1.12         0.68 / 1.22
tap spacing (ps)                    264.1..265.0   266.2..267.2   266.7..267.4        263.8..265.1
tap jitter (ps)                     3.7            3.0            4.0                 8.4
model ``lock_us``                   14.91          15.79          15.94               15.94
model ``jtol_1mhz_uipp``            0.75           0.60           0.55                0.95
model ``handover_abs_ppm``          165.7          411.3          248.2               740.8
model ``dither_ui``                 0.094          0.098          0.055               0.161
model ``ber_log10``                 under -40      under -40      under -40           under -40
==================================  =============  =============  ==================  ===================

The pad, operating-point and deserializer benches held every row. The model
bench's error rate is an estimate with 1 ps rms of random transmitter jitter,
0.2 ps rms a cycle of ring jitter as a random walk, 1 mV rms of sampler noise
and sampler offsets drawn once from 7 mV sigma (seed 11). As at the locked
corners, the hand-over misses the 500 ppm of R3 at ``ff_n40C_1v89_rchigh`` and
the dither exceeds 0.07 UI at three corners. The logic bench runs the RTL on
synthetic tables and has no corners, so the training inside the model bench is
the logic's result here.

The ring bench ran at every crossed corner, at ``ff_125C_1v71`` at both
temperatures and at the other three at the corner's own temperature only. Every
row held except the fine LSB at ff and -40 C (403 ppm at ``ff_125C_1v71`` and
397.5 ppm at ``ff_n40C_1v89_rchigh``, against 350), the same miss as at the
locked ff corner. The ring barely notices the resistor corner, since only the
swing reference's ratio depends on it (``ss_125C_1v71_rclow`` reads 320.0 to
645.7 MHz against 319.9 to 645.6 MHz at the locked ss corner). The lane bench
was not run at the crossed corners.

After the fine legs moved onto iref (see Delay line, ring and bias) the ring
bench ran again at all four crossed corners, each at both temperatures, and
held every row. The fine LSB read 244.4 to 306.1 ppm, ``vbp`` settled in 4.0
to 6.6 ns, the ends with the spread bound were 375.97 MHz at most and
609.45 MHz at least, and the fine steps stayed within 0.978 to 1.040 LSB
(ring bench, schematic, scratch copy of 19dcaf3).

The model bench, with the sampler and deserializer now characterised, ran
again at the four crossed corners from a scratch copy of 86b2ab9. At
``ss_125C_1v71_rclow`` the characterisation stopped: the resolve times of the
five regeneration decisions read 104, 169, 255, 1070 and 1062 ps and did not
fall as ln(level). With low resistors the latch regenerates slowly (tau about
109 ps), and the 4 and 2 mV decisions were still open after half a period, so
they came out through the next clock phase. The fit now takes only the
decisions resolved inside half a period, at least three of them. The locked
corners' parameters did not move (ss_125C_1v71 read tau 45.089 ps before and
after).

===============================  =============  =============  ==================  ===================
figure (model bench)             ss_n40C_1v71   ff_125C_1v71   ss_125C_1v71_rclow  ff_n40C_1v89_rchigh
===============================  =============  =============  ==================  ===================
sampler tau (ps)                 18.3           89.4           109.0               9.9
sampler offset sigma (mV)        5.91           7.36           8.30                5.23
``clk250`` after the ring (ps)   750            615            764                 532
``lock_us``                      17.41          17.92          17.41               17.92
``jtol_1mhz_uipp``               0.55           0.60           0.60                0.50
``handover_abs_ppm``             246.6          173.2          125.2               214.8
``dither_ui``                    0.046          0.038          0.045               0.048
``ber_log10``                    under -40      under -40      under -40           under -40
===============================  =============  =============  ==================  ===================

The hand-over and the dither now hold at every crossed corner as well. The
figures at ``ss_n40C_1v71`` and ``ff_n40C_1v89_rchigh`` come from the run
before the fit changed, in which every decision resolved inside half a
period.

The falling-edge samplers' hand-overs (R27) were checked at crossed corners
from a scratch copy of the working tree at 2931264, whose limits file adds
each corner with both temperature ends. The ff corner at 125 C with res and
cap low needs no crossed entry, because the locked ff corner carries low res
and cap and its rows run at 125 C too (see Samplers: 58.5 and 62.7 ps). Every
figure comes from the sampler bench on the schematic. A corner without res
and cap named has them typical.

====================  =====  ===========  ======  ===========  ======  ================
corner, res and cap   temp   realignment  master  slave        slave   resolve rise /
                      (C)    margin (ps)  hold    margin (ps)  hold    fall (ns)
                                          (ps)                 (ps)
====================  =====  ===========  ======  ===========  ======  ================
ff, 1.89 V            -40    103.9        0.3     107.0        -2.2    0.074 / 0.073
ff, 1.89 V            125    99.9         7.4     102.6        7.3     0.132 / 0.132
ff, 1.89 V, high      -40    129.9        -0.9    131.9        -3.2    0.073 / 0.072
ff, 1.89 V, high      125    133.1        3.5     134.9        3.1     0.115 / 0.116
ff, 1.71 V, low       -40    81.6         1.1     83.4         0.8     0.089 / 0.089
ff, 1.71 V, low       125    55.9         20.9    58.1         23.0    0.154 / 0.154
tt, 1.8 V, low        -40    79.7         2.9     82.0         2.7     0.089 / 0.090
tt, 1.8 V, low        125    57.3         21.3    62.1         21.0    0.161 / 0.161
tt, 1.8 V, high       -40    127.1        2.5     131.9        -2.3    0.076 / 0.075
tt, 1.8 V, high       125    133.3        4.8     135.7        4.4     0.131 / 0.131
ss, 1.71 V, low       -40    77.4         6.0     80.2         5.7     0.138 / 0.138
ss, 1.71 V, low       125    50.3         26.9    53.5         28.9    0.205 / 0.202
ss, 1.71 V            -40    102.0        3.6     103.6        3.5     0.105 / 0.105
ss, 1.71 V            125    99.1         9.9     101.0        11.9    0.215 / 0.210
ss, 1.89 V, low       -40    78.6         4.1     81.3         3.8     0.094 / 0.094
ss, 1.89 V, low       125    53.1         24.9    58.1         24.7    0.165 / 0.164
====================  =====  ===========  ======  ===========  ======  ================

The margins are least with res and cap low at 125 C, where every latch's hold
is longest (19 to 29 ps) and the slow stage's pole is shortest. The smallest
is 50.3 ps at ss, 1.71 V, 125 C with res and cap low. With the first slow
stage (2 kohm, 0.15 mA, 30 fF) the bench read 36.1 ps at ff, 1.89 V, 125 C
with res and cap low, 93.4 and 95.5 ps with res and cap high (-40 and 125 C),
from a scratch copy at dcb75af.

The lane bench ran twice at ff, 1.89 V, 125 C with res and cap low, each
time on the logic's codes from its training on the model (band 7, fine 140,
boost 5), with ``delay_ring`` extracted and the other cells schematic.

===============================  =========================  ================
figure                           first slow stage only      final samplers
                                 (30cabc9)                  (4328b6b)
===============================  =========================  ================
bit errors / bits compared       76 / 305                   0 / 309
sampling phase from the votes    not placed, 32 of 180      +0.003 UI
                                 votes invalid
transmitter against the ring     -12.5 ppm                  -10.3 ppm
CTLE eye                         230 mVppd, 0.785 UI        230 mVppd, 0.785 UI
tap 3 eye                        0.754 UI                   0.754 UI
energy per bit                   33.0 pJ                    33.5 pJ
CPU seconds (main run a bit)     900 (1.33)                 1096 (1.71)
===============================  =========================  ================

The lane shows the eye open at that corner over 309 bits with no noise and
proves no low error rate. The energy is the figure at this hot, fast corner
and not the typical one of the energy row. The twelve slow stages draw
0.1 mA each, about 1.1 pJ a bit at 1.8 V. The lane at tt, run once after the
change from the working tree (band 5, fine 204, boost 4, ``delay_ring``
extracted), read 0 errors in 313 bits, a phase of -0.028 UI, 29.9 pJ a bit
against 28.8 pJ before, and 973 CPU s (1.39 a bit in its main run). The lane
at ss, 125 C (band 7, fine 70, boost 3) read 0 errors in 309 bits, a phase
of -0.001 UI, a tap 3 eye of 0.775 UI, 28.2 pJ a bit and 852 CPU s (1.17 a
bit). The lane at the locked ff corner, -40 C (band 4, fine 171, boost 5),
read 0 errors in 313 bits, a phase of -0.010 UI, a tap 3 eye of 0.767 UI,
31.7 pJ a bit and 948 CPU s (1.27 a bit).

The lane ran once more at ff, 1.89 V, 125 C with res and cap low on the
merged slice (replica with 520 fF, the clock spine and the final samplers,
commit 62d8fc6, scratch copy with that extra corner). The logic's training
on the model gave band 8, fine 65, boost 5, and the lane read 0 errors in
304 bits with a phase of -0.015 UI, a CTLE eye of 230 mVppd and 0.784 UI, a
tap 3 eye of 0.754 UI, 33.9 pJ a bit and 979 CPU s. The other crossed corners
were not run on the merged slice.
