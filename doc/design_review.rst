Design review
=============

The plan was reviewed before design work began, by reading it against the
specification with hand calculation and small numerical integrations of its
own equations. A second reading of the plan added three cases (C1 to C3). The
first transistor lane was then read as a design review (R10 to R18), and the
plan for the logic, the model, the layout and the flow once more (R19 to R23).
Each row gives the failing case, its severity, the fix now in the design and
the test or run that covers it. A row whose covering test belongs to a later
part names that test and stays on ``signoff/pending`` until it exists.

The drawn lane, the logic and the model were read once more (R24 to R35),
the revised plan after them (R36 to R40), and a noise run of the delay cell
added R41. R33 belongs to the error-rate estimate, which comes later, so its row
names the test still to be written. The logic's re-timing, which repairs
R28 to R32, R34, R37 and R40, changed a clock and the sequencer's paths, so
it was read once more (L1 to L8, at the end).

The fixes of R3 and R4 now differ from the reviewed plan: the fine search
measures its LSB over the whole fine range and ends on a 10 us span, and the
loop's proportional path runs on clk250 with Kp in eighths of an LSB. These
changes have not yet been read as a design review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lane holds its codes, so the ring's start-up decides where the
       clock lands, and a transmitter rate taken from another deck drifts.
     - blocking
     - The lane runs a pilot with the same netlist, codes and start-up. It
       measures the ring period and the latency to tap 1, and sweeps tap 1's
       crossings across the clock so the edge samplers show where they
       really decide. The main run sets the bit time to a quarter period
       and places the crossings there.
     - The lane's ``phase_ui``, ``tx_ppm`` and ``rate_pct``, with the bench
       failing when one is out (+0.005 UI, -1.5 ppm and -0.003 % at tt).
       Tests of the phase measure with known +0.2 and -0.2 UI offsets, a
       misordered stream standing for a swapped clock polarity, and a
       truncated waveform, and of the pilot's aperture split
       (``tests/test_measure.py``).
   * - R2
     - A 125 ps single-pole cell makes the line's delay depend on the data.
     - serious
     - Each delay cell is two limiting sub-stages of about 62 ps, and the
       line's buffer ends in a copy of the cell.
     - The ``taps`` bench at every corner on the extracted ``delay_ring``,
       ``lane.tap3_eye_ui`` at ss on the same extraction, the ring bench's
       start-up and seeded third mode, and ``line.spacing_error_pct`` of
       ``signoff/delay_ring.toml`` (the drawn block on its own bench).
   * - R3
     - The counter frequency detector can't reach 500 ppm in 12 us.
     - serious
     - Both edges counted. The fine LSB is measured from 1 us windows at
       fine 0 and 255, the search jumps to the predicted code, and one
       unbroken 10 us span sets a last trim, so the hand-over is within one
       count of 10 us plus half an LSB. The fine search takes 13 us, one more
       than first budgeted.
     - The logic bench's lock cases from band 0 and band 15 at +-300 ppm on
       tables of 200 and 350 ppm (hand-over within 186 ppm), the model's
       hand-over row at every corner (56 to 293 ppm), and ``model.lock_us``
       at every corner (17.4 to 17.9 us).
   * - R4
     - Loop latency and dither eat the jitter tolerance.
     - serious
     - At most 3 clk125 cycles of latency, ``vbp`` settling to 1 % in 8 ns,
       and Kp from the measured LSB. The proportional path and a first-order
       noise shaper on ``fine`` run on clk250 from each word's votes, and Kp
       is the smallest number of eighths of an LSB with Kp x LSB of at least
       550 ppm.
     - ``model.jtol_1mhz_uipp`` at every corner (0.6 UIpp), the ring bench's
       ``vbp`` settling row and the model's dither row (0.038 to 0.052 UI).
   * - R5
     - Calibration that can't succeed still ends in ready.
     - serious
     - Evidence is counted: a crossing floor, a bound on invalid Alexander
       patterns and a stopped-clock failure, none of which asserts ready.
     - The logic bench's cases for an idle transmitter, a 30 dB channel, a
       stopped ``clk250``, a ring whose fine range can't reach 500 MHz and a
       loop held at a rail of the fine code, each ending in its own failure
       code within its time-out with ``ready`` low.
   * - R6
     - The falling-edge sampler's resolution was measured after
       realignment.
     - serious, cheap
     - Resolution is measured at the second latch's output for both
       samplers.
     - The sampler bench's ``resolve_rise_ns`` and ``resolve_fall_ns`` at ss
       at -40 and 125 C (0.08 to 0.11 ns), and the known-answer row
       ``sampler_realigned_known_answer``: the same measure at the realigned
       output reads the half period plus 0.08 to 0.10 ns.
   * - R7
     - CI runs 45 to 50 minutes as first planned.
     - minor
     - One ngspice start for characterisation, 320-bit lanes, faults aimed
       at short benches.
     - CI's time, recorded on every landing.
   * - R8
     - A tap-spacing error moves the tap-0 data sample by delta UI.
     - minor
     - Carried in the timing budget and the model's sampling instants.
     - The model bench with spacings forced to 0.45 and 0.55 UI prints the
       data-sample offsets (tap 0 at -0.10 and +0.09 UI, tap 2 within
       0.004 UI) and the jitter tolerance (0.55 UIpp or more). The drawn
       block's own spacing is ``drawn_tap_spacing`` in
       ``signoff/delay_ring.toml``.
   * - R9
     - Two drivers on ``vbp``, no load on ``vbn_buf``.
     - minor
     - The replica inside ``delay_ring`` is the only driver of ``vbp``.
       ``vbn_buf`` feeds the line's pre-driver.
     - The ``slice_op`` bench, an operating point of ``rx_slice`` at every
       corner, and the project's rows ``vbp_single_driver`` (exactly one
       instance inside ``delay_ring`` conducts onto ``vbp``) and
       ``tap0_swing_match`` (tap 0 within 10 % of taps 1 to 3), and the
       ``lvs`` check of ``signoff/delay_ring.toml``, which matches the drawn
       block's ports and wiring, ``vbp`` and ``vbn_buf`` among them, to the
       schematic.
   * - C1
     - Nothing forces the ring into its fundamental mode. Sixteen
       sub-stages can also hold the third mode.
     - serious
     - ``delay_ring`` has a ``start`` input that holds one ring cell while
       the bias settles and then releases a single edge. Every ring cell
       carries the same hold device.
     - The lane releases the ring with ``start``. The ring bench's
       ``ring_third_mode_decay`` row: seeded with three edges, the ring ends
       at its fundamental (ratio 1.000) at every corner and both
       temperatures.
   * - C2
     - Band search runs the divided clock well above the 250 MHz at which
       the logic is timed.
     - serious
     - The ``clk250`` edge counters sit in their own module and are timed
       alone on ``clk250_count`` at 2.5 ns, the fastest ring of any corner.
       The other ring-clocked logic is held in reset during band search and
       timed at the 3.7 ns mission clock.
     - The logic bench's case at a 400 MHz ``clk250`` (edge counts exact,
       ``clk125`` stopped during band search), and the ``clock_path``
       bench, which runs the ring at band 15, fine 255 in the slice and
       finds ``clk250`` at exactly half the ring (649 to 794 MHz) at every
       corner and both temperatures. The ``flow`` bench's slack on
       ``clk250_count``, printed with the other clocks.
   * - C3
     - The timing between the deserializer's outputs and the gearbox is
       undefined.
     - serious
     - ``data`` and ``edge`` change on the falling edge of ``clk250``, so the
       gearbox captures on the rising edge with half a period either side.
     - The ``deserializer_timing`` bench at every corner and both
       temperature ends, whose rows ``deserializer_earliest`` and
       ``deserializer_latest`` hold the measured changes inside the input
       delays of ``flow/interface.sdc``.
   * - R10
     - The sampler's offset is about 70 mV at 3 sigma (21.5 mV sigma for the
       MS sampler and 24.6 mV for the MSM in a 30-sample run at tt).
     - blocking
     - A preamplifier per tap (``preamp``) with a gain of 3.3 to 5, shared by
       the tap's two samplers. Large bootstrapped followers carry the input
       area, so the latches' offset is divided by the gain.
     - ``sampler.offset_rise_mv`` and ``offset_fall_mv`` over 30 fixed-seed
       mismatch samples at tt (sigma 6.4 mV for the MS sampler and 7.7 mV for the MSM, so 3 sigma is 19 and 23 mV, on the schematic).
   * - R11
     - ``vbp`` settles in 12.3 ns after a fine step at low codes, because the
       trim diode's gm follows the fine code.
     - serious
     - Standing units in the trim and dump diodes and a cascode on every fine
       leg, so no leg drain moves when it steers.
     - The ring bench's ``vbp`` settling row at low, middle and high codes at
       every corner (4.0 to 6.6 ns, with the fine legs' cascode gate line held by 1 pF and 40 fF with 3 kohm for the compensation).
   * - R12
     - Fine DAC steps are uneven at the carries into bit 4 (three times the
       other steps at 15 to 16).
     - serious
     - Every fine leg is m copies of one unit finger.
     - The ring bench's fine-step rows (largest and smallest step against the
       mean LSB, and the mean LSB in ppm) at every corner (every step 0.978 to 1.040 LSB, and the mean LSB 244 to 304 ppm since the fine unit is a fixed share of iref).
   * - R13
     - The ring spreads 3.1 % sigma with mismatch at one code, so the bands
       miss at 3 sigma.
     - serious
     - Longer iref, base and band legs, a larger replica amplifier pair and
       mirror, and a replica of two stages. The swing reference stays.
     - The 30-sample spread row at tt and the band coverage rows with the
       stated 3-sigma bound at every corner (1.86 % sigma over 30 samples at band 8, fine 64, against the 2 % that the stated 6 % bound on 3 sigma allows). Supply pushing is
       printed by the ring bench.
   * - R14
     - The eye width counted crossings without comparing data (a tone read
       1.000 UI).
     - serious, cheap
     - The eye width is the span of sampling phases at which every sent bit's
       sign is right, with exactly one crossing near every sent transition.
     - Tests in ``tests/test_measure.py``: a tone, offset waveforms, a
       low-passed offset PRBS7 and jittered PRBS with known widths, and
       garbled inputs that must fail.
   * - R15
     - The ``vbp`` driver count saw only subcircuit cards.
     - minor
     - Every element card that can carry current into the net counts,
       capacitors aside, and an unknown kind is an error.
     - Tests in ``tests/test_netlist.py`` with V, B, E, R and diode cards on
       ``vbp``.
   * - R16
     - Return loss was taken on ``rx_pad`` alone.
     - minor, cheap
     - The pad bench runs the ac with the CTLE, the bias and the wire
       attached, at every boost code, and reports the worst.
     - ``pad.rl_min_db`` (19.2 dB at ss, boost 6, and 24.1 dB at tt).
   * - R17
     - A printed code may never have been simulated.
     - minor
     - The lane prints the codes handed to both runs and never retunes.
     - ``tests/test_lane.py`` runs the lane's bookkeeping with stand-in runs.
   * - R18
     - CI had no room left for the logic, the model and the block benches.
     - serious
     - Characterisation in one ngspice start a block, parallel workers inside
       a bench, a shorter pilot and a cheaper main run.
     - CI's time on a clean clone, recorded on every landing (16 to 25 minutes on 8 cores over four runs with the lane on KLU, and 32 minutes for both configurations with ``delay_ring`` extracted. The lane's main run at 0.79 to 1.25 CPU s a bit over those runs, the ring bench and the model's speed stay pending against their CPU budgets).
   * - R19
     - A swing reference from ``iref`` into a poly resistor would break band
       coverage at the resistor corners.
     - serious
     - The supply-derived swing reference stays.
     - The ring rows at every corner and both temperatures.
   * - R20
     - A larger sampler input would slow every cell of the line and the ring.
     - serious
     - The offset is bought with the preamplifier, whose bootstrapped input
       loads each tap with about 9.5 fF a side. ``tap_dummy`` copies it on
       every other cell output, and the bands were re-centred. The drawn
       wires added 21 to 24 fF a side on every cell output, so the cells were
       doubled and the bands re-centred again on the extraction.
     - The ring and taps rows at ss, and the sampler offset rows.
   * - R21
     - A bench with no corners can't hold cases that need each corner's ring
       table.
     - serious
     - R3's hand-over and R4's dither run in the ``model`` bench at each corner.
       The logic bench keeps its corner-free cases on stated synthetic tables.
       The flow takes committed input-delay budgets with a stated 20 fF pin
       load, and a deck checks them at every corner.
     - The ``model`` bench's hand-over and dither rows (hand-over 56 to 293 ppm and dither 0.038 to 0.052 UI), and the
       ``logic`` bench's cases on tables of 200 and 350 ppm. The
       ``deserializer_timing`` bench's two rows.
   * - R22
     - The ``vbp`` driver count would read 2 or 4 on an extracted
       ``delay_ring``.
     - serious, cheap
     - The count reads the schematic ``spice/delay_ring.sp``, and LVS is left
       to check the layout.
     - ``slice_op.vbp_drivers`` on the schematic, and the ``lvs`` check of
       ``signoff/delay_ring.toml`` on the drawn block.
   * - R23
     - The lane could still retune away from the logic's code.
     - serious
     - With the logic's codes the lane never retunes, and the transmitter
       follows the ring's measured frequency.
     - The lane's row of the model's ring against the pilot's, within 0.4 %,
       at every corner (0.001 to 0.116 %).
   * - R24
     - The replica loop has no phase margin at the low bands when cold. At
       ff, -40 C, band 0 a 1 fC kick into the closed loop starts an 855 MHz
       oscillation on ``vbp``, and the loop gain runs from 4 dB (ss, 125 C,
       band 0) to 41 dB (ff, -40 C, band 0).
     - blocking
     - The error amplifier's tail runs on ``vbn`` (4/0.5, about 4/22 of a
       stage tail), so its current follows the band current, with a 16/1
       pair and lvt mirror and 400 fF with 1.5 kohm as compensation. The
       spread left is over temperature: the loop crosses 0 dB about four
       times lower at 125 C than at -40 C, and the margin that the cold
       corners need makes ``vbp`` settle in 8.1 to over 14 ns at 125 C
       (R39).
     - ``replica_phase_margin`` in the ``ring`` bench at bands 0, 4, 8 and
       15, fine 0 and 255, every corner and both temperatures (52.0 deg at
       ff, -40 C, band 0, to 76.2 deg at ss, 125 C), from a Middlebrook
       loop break at the sense device's gate on the schematic with the
       extraction's capacitances, with known-answer tests in
       ``tests/test_ring.py``, and the ``replica_margin`` bench over 30
       mismatch samples at tt, -40 C, band 0 (50.9 to 55.6 deg).
   * - R25
     - The replica's error amplifier runs out of drain headroom at ss,
       125 C, so the swing misses vdd/6 by -10 % at the lane's ss code and
       -26 % at band 0.
     - serious
     - The 16/1 lvt mirror drops 0.56 V at ss, 125 C, band 0, where the
       old 3/0.75 one dropped 0.96 V, so the pair keeps 0.46 V of drain,
       and the 80/0.15 follower lets ``amp`` reach the ``vbp`` that band 0
       needs.
     - ``replica_swing_error`` at bands 0 and 15 at every corner and both
       temperatures (-1.4 to +1.8 %).
   * - R26
     - A 300 um clock spine of minimum-width metal fed from the tap-3 end
       skews tap 0 against tap 3 by 30 ps, while ``rx_slice.sp`` carried
       30 um of lumped wire.
     - serious
     - The spine is metal 3, 2 um wide, fed at the tap-0 end, and
       ``clock_buffer`` carries it as eleven R-C sections a side (0.028 ohm/um
       from the metal's highest sheet resistance, 0.15 fF/um) with one clock
       pair a tap. Every tap's five latches sit on their own tap's clock.
     - ``clock_path``'s rows ``tap_clock_skew`` (1.01 to 1.09 ps) and
       ``clock_duty_error`` (0.03 to 0.15 ps) at every corner and both
       temperatures, on the extraction of ``delay_ring``, and
       ``tests/test_clock_path.py`` and ``tests/test_clock_buffer.py``.
   * - R27
     - At ff, 125 C, 1.89 V with res and cap low the MSM's front latch moves
       3 to 8 ps after the rising crossing, before the next master has
       closed, so the falling-edge samplers repeat the rising-edge bit (76
       errors in 305 bits).
     - blocking
     - A slow CML stage (``cml_delay``, a pole near 110 ps) sits in every
       hand-over where one latch opens as the next closes: between the
       MSM's first latch and its master, and ahead of every slave, because
       the lane showed the same race one edge later at the slaves. The
       sampling latches keep their load, so neither sampling instant moved.
     - ``msm_realign_margin`` and ``sampler_slave_margin`` in the sampler
       bench on tap 3 of the spine, at least 15 ps at every corner and both
       temperature ends (58.5 to 131.3 ps on the schematic before the
       spine), with tests in ``tests/test_sampler.py``; the lane at the
       locked corners; and sampler-bench runs at crossed corners (50.3 ps
       at least) and the lane at ff, 125 C, 1.89 V with res and cap low
       (0 errors in 309 bits), recorded in the design notes.
   * - R28
     - The logic misses timing by up to 17 ns at the slow library with the
       5 % derate, and routing ends with 2,706 violations.
     - blocking
     - ``clk125`` is a 125 MHz word enable on ``clk250`` and leaves the
       logic only as ``rx_word``'s clock. Votes are counted in registered
       steps, the window sums are split accumulators, the lock detector and
       the CTLE search judge bit-serially, the frequency detector's
       arithmetic is spread over registered steps, the PRBS checker and
       generator are pipelined, and the flow maps adds with Yosys's own
       cells instead of the platform's full-adder map. The flow routes with
       no violation and no antenna, and meets hold at both corners and setup
       at fast. Setup at slow still misses on ``clk250`` and ``ref_clk``
       after three rounds of re-timing, so ``flow_setup_slow`` stays on
       ``signoff/pending`` with its best figure.
     - The ``flow`` bench's six rows and ``flow_antennas``.
   * - R29
     - A closed eye can still end in ready when ``ctle_done`` and
       ``ctle_eye_closed`` cross a cycle apart.
     - serious
     - The search holds its result from ``done`` until its run input falls.
       The sequencer synchronises ``done`` alone and takes ``eye_closed`` a
       reference cycle later, so both arrive as one result.
     - Logic-bench case ``ctle_result_skew`` (``eye_closed`` held back a
       reference cycle after ``done``): failure 7, where the earlier RTL
       reached ready.
   * - R30
     - A new training does not restart the frequency detector.
     - serious
     - START holds the detector idle and clears its flags and span counter.
     - Logic-bench cases ``retrain_after_no_clock``, ``retrain_in_band`` and
       ``retrain_in_fine_1us``, ``_3us``, ``_9us``, each reaching ready.
   * - R31
     - A dead link looks healthy after ready, because the PRBS checker
       re-syncs on all-zero words and READY ignores loss of lock.
     - serious
     - An all-zero history counts as a word of errors in the checker. In
       READY a loss of lock or data ends the training in ``link lost`` (10),
       with ``STATUS`` bits 14 and 15 held until the next training.
     - Logic-bench case ``dead_link_prbs7``: no re-sync, failure 10 0.86 us
       after the stop.
   * - R32
     - Loop-hold written with a training freezes the loop 452 ppm off.
     - serious
     - The mode takes effect in READY only.
     - Logic-bench cases ``hold_with_training_*`` on both synthetic tables
       at +-300 ppm: the loop trains, then freezes within 191 ppm.
   * - R33
     - The error-rate estimate can only report its floor, because it samples
       the CTLE output at an ideal centre.
     - minor
     - Not repaired yet. The estimate is to be taken at the samplers' inputs
       over the locked phase's distribution with every measured term.
     - Pending: ``model.ber_log10`` with each term printed, and its bathtub.
   * - R34
     - Settings cross into the ring's clocks unsynchronised, and
       out-of-range values freeze or fail the logic.
     - minor
     - ``START_CODES``, ``OVERRIDE`` and ``LOOP`` are copied into the logic
       when ``train`` is written, and the mode is not. ki_shift, the lock,
       eye and imbalance bounds and the time-outs are clamped to their
       ranges when written.
     - The reset and logic benches pass with the copy in place, and the
       flow bounds every ``ref_clk`` to ``clk250`` crossing at one mission
       cycle (``flow/rx_logic.sdc``).
   * - R35
     - CI had no room for a loaded or a two-core machine (285 and 297 CPU
       minutes, 2 h 33 min pinned to two cores).
     - serious
     - The characterisation's CTLE block runs at a 20 ps step with KLU, and
       its ring and line runs and the lane's pilot and main run release the
       ring earlier. The clock path runs at a 20 ps step without gmin
       stepping, and the phase-margin probes are AC runs in one ngspice
       start. The lane's time-out is 60 minutes, so it holds at half a core.
     - Clean-clone runs of ``.ci/run`` pinned to six cores and to two
       (``taskset``), each with its wall and CPU time in the README's CPU
       table: 41 min and 183 CPU minutes on six cores at 201e29a, 1 h 29 min
       and 175 CPU minutes on two cores at 62d8fc6.
   * - R36
     - CI's CPU budget could not close with the flow and the new rows.
     - blocking
     - The README's CPU table gives every bench's CPU from a clean-clone run
       against the plan's budget. The whole run is under the 200 CPU minutes
       without the flow and the 18 dB lane, but the ring bench (settling over
       the derived bands), the lane, the model bench and the sampler bench
       (its margin runs) are over their lines, so ``ring_cpu``,
       ``lane_cpu``, ``char_cpu`` and ``model_cpu`` stay pending.
     - The CPU table of every clean-clone run.
   * - R37
     - The proportional path can't be one cycle at 2.5 ns.
     - serious
     - The ring-side logic other than the edge counters leaves reset in
       LOCK, once the clock monitor has seen the ring under 540 MHz, and is
       timed at a 3.7 ns mission clock. The ring bench prints the highest
       frequency a part reaches over the fine range of a band the search
       can choose for it (537.6 MHz at worst, ff, -40 C). A band override
       outside bands 3 to 9 is refused, and a ring above the mission range
       in LOCK or later ends the training in ``band refused`` (11). The
       proportional path stays one ``clk250`` cycle.
     - ``ring_mission_clock`` at every corner and temperature end, the
       ``flow`` bench's slack on ``clk250``, and the logic-bench cases
       ``band_override_2_refused``, ``band_override_10_refused`` and the
       cold, fast table's overrides (L1 below).
   * - R38
     - The sampler rows would never see the spine, because the sampler bench
       and the characterisation instantiate ``clock_buffer`` directly.
     - serious
     - The spine lives inside ``clock_buffer``, so the slice, the sampler
       bench and the sampler and deserializer characterisations all see it.
       Their sampler under test sits on tap 3, the tap with the slowest
       edge.
     - ``msm_realign_margin``, the sampler offset and resolution rows and the
       characterisation, all on the ``clock_buffer`` that the lane uses.
   * - R39
     - The settling row was set on today's lock bands, which move once the
       swing is restored at ss.
     - serious
     - The ring bench derives, at each corner and temperature, the bands
       whose fine range holds 500 MHz widened by the 6 % spread, and steps
       ``vbp`` there. It settles within 8 ns at -40 C (4.5 to 7.0 ns) and
       misses at 125 C (9.3 ns at tt, 8.1 ns at ff, over 14 ns at ss). Over
       30 trials of compensation, replica stages, follower and pair size,
       none kept 45 deg cold while settling in 8 ns hot, so the row stays
       pending.
     - ``ring_vbp_settling`` over the derived bands, which prints them, on
       ``signoff/pending`` with its attempts.
   * - R40
     - A plain divide-by-two prescaler would make a count 400 ppm and break
       the hand-over row.
     - serious
     - Each edge of ``clk250`` has a five-bit count whose low bit is the
       prescaler, and the Gray code of the whole count crosses to
       ``ref_clk``, so one count is still one edge.
     - The model bench's ``model_handover`` row at every corner, the logic
       bench's hand-over cases, and the rule checker's one-bit Gray steps
       on the counters' own edges.
   * - R41
     - The model states the ring's jitter at 0.2 ps rms a cycle, six to nine
       times under the cells' own noise (1.28 ps at tt, 1.78 ps at ss,
       125 C).
     - serious
     - The characterisation measures the jitter at every corner from a noise
       run of one ring cell on the ring's own bias and replica: the cells'
       crossings as independent and ``vbp``'s noise as a frequency noise
       shared by every cell. The dither is taken in 1024-UI windows, and
       Kp x LSB rose from 550 to 860 ppm to hold the 1 MHz tolerance. The
       measured jitter (3.8 to 4.6 ps) is mostly ``vbp``'s, and no loop gain
       brings the dither under 0.07 UI with it, so ``model_dither`` is
       pending until the replica's noise is cut.
     - ``ring_jitter_ps`` and ``dither_ui`` in the ``model`` bench at every
       corner, ``tests/test_ring_noise.py``, and the design notes' runs.
   * - R42
     - A trained link is lost once drift takes fine past its range (model:
       11 to 52 C from the corners' own trainings on 300 us ramps, less from
       a fine code near 16 or 239), as the held ring drifts 14 % over
       temperature and fine spans 7 %.
     - blocking
     - None yet (design notes).
     - Model bench drift rows, pending.
   * - R43
     - A lone bit after a long run was lost at ff, 125 C, because the CTLE
       left the cable's slow tail.
     - blocking
     - A shelf in stage 1's degeneration, and the boost banks at 0.6.
     - ``long_runs_fast_hot`` rows.

Reading of the repairs
----------------------

The repairs of R24 to R27 and R41 changed a loop's structure, the clock's
distribution and the samplers' topology, so they were read once more for
faults between the parts before they were merged. The reading covered the
netlist, bench and script diffs, the falling-edge samplers' branch and the
logs of a lane and a model run at tt on the merged tree, with short runs of
its own (the replica's margin at crossed corners and over 30 mismatch
samples, the sampler bench at ss with res and cap low, the line deck at ss,
125 C, a noise summary of ``vbp``). It did not read the layout script's diff,
most test bodies or the RTL other than the Kp rule.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The replica's margin was 44.6 deg at tt, -40 C, 1.89 V with res and
       cap low (42.8 to 46.8 deg over 30 mismatch samples), because low res
       and cap shrink both the capacitor and the zero resistor.
     - serious
     - The compensation capacitor went from about 400 to about 520 fF. A
       grid of 96 points over process, supply, res and cap, temperature,
       bands 0 and 15 and fine 0 and 255 reads 49.1 deg at least (ss,
       -40 C, 1.89 V, low), and 46.2 to 52.1 deg over 30 samples there.
       Settling at tt, 125 C went from 9.3 to 11.5 ns.
     - ``replica_phase_margin`` and ``replica_margin`` at the locked
       corners, and the crossed-corner grid recorded in the design notes.
   * - V2
     - Kp x LSB of at least 860 ppm keeps ``model_dither`` failing even with
       the cells' jitter alone (0.086 UI at tt).
     - serious
     - Kept, because the 1 MHz tolerance, a binding row, fell to 0.2 UIpp
       on one seed at 550 ppm with the measured jitter. The dither row stays
       pending until the noise on ``vbp`` and the loop's latency come down.
     - ``model.jtol_1mhz_uipp`` and ``model.dither_ui`` at every corner.
   * - V3
     - The pending reason blamed only the replica for ``vbp``'s noise,
       while the bias block's ``vbn`` chain gives 45 % of its power at tt.
     - serious
     - The pending row names both sources.
     - The ring-noise characterisation's largest contributors.
   * - V4
     - Kp stopped at 4 LSB, so an LSB of 200 ppm gave 800 ppm, under the
       860 ppm rule.
     - minor
     - The ceiling is 4.5 LSB, which holds the rule down to 191 ppm.
     - The logic bench's 200 ppm table (LSB 196 ppm, Kp 4.5, dither 0.052
       to 0.055 UI).
   * - V5
     - The slope window of the ring-noise run reached 3 ns past the line
       run's fine step after the line run moved earlier.
     - minor
     - The window now runs from the line run's start to its fine step,
       both taken from the characterisation's constants.
     - ``tests/test_ring_noise.py``.
   * - V6
     - The jitter, dither and ss lane figures on record came from the
       replica before its re-design.
     - minor
     - The README, the design notes' summary and the pending rows take
       their figures from the clean-clone run of the merged tree.
     - That run, named in the README.
   * - V7
     - The sampler bench's hold replicas put eight latches on tap 3 against
       the slice's five.
     - minor
     - The replicas sit on tap 2 and are timed against tap 2's own clock,
       and every tap carries five latches.
     - The sampler bench's margin rows.

A run of the bias fault in that clean-clone run found the model bench
stopping at ss, where the faulty band DAC trained the ring to fine 0 and the
ring-noise run had no code below it for ``vbp``'s slope. The slope is now
read from codes shifted inward at the range's ends
(``tests/test_ring_noise.py``).

The CTLE's shelf (R43) changed a block's topology, so it was read once more
for faults between the parts before it was merged. The reading covered the
diff of the CTLE, the characterisation, the model's parameters, the lane
bench and the configuration, the lane and model logs of the change, and
short runs of its own: the first stage's operating point, the pad's return
loss at every code, the boost search's judgements on the model at the
locked and crossed corners, and trainings on a 0.6 m cable (11.6 dB). It did
not run a transistor lane. It found the fifth tail time constant missing
from the characterisation in the tree, which is now in. It found the fitted
tail settling 2.5 to 4.5 % above the step run's own DC level, and the fit
now holds that level. A lane that dropped a crossing stopped before it
printed its errors, and it now prints them. Two comments that runs
contradicted were corrected, and the shelf's capacitors now alternate,
with their bottom plates carried as 26 fF a side. The search's imbalance
moves 140 to 340 votes a code near its balance against a window of 192, so
one code is open at every corner, and on the 11.6 dB cable two of six
seeds ended in ``eye closed``. That finding and the new bench's CPU stand
on ``signoff/pending``. A first-stage tail that leaves saturation during a
long run at ss is recorded in the design notes.

Reading of the re-timed logic
-----------------------------

The re-timing moved ``clk125`` into an enable, put the edge counters on a
clock of their own and changed the sequencer's restart and failure paths,
so the logic was read once more for faults between the parts before it
was merged. The reading covered the RTL, the constraints, the logic bench,
the deserializer deck and the ring bench's mission figure, with small
Icarus runs on a behavioural ring and logic-bench runs of scratch copies.
It did not read the flow scripts, most of the rule checker or the model
bench. L8 came from the flow's path reports during the re-timing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The mission logic left reset at FINE, before anything showed the
       ring inside its clock. On a cold, fast ring, band overrides 7 to 9
       (accepted by the set of bands 3 to 9) ran it at up to 639 MHz of
       ring for 12.7 us.
     - serious
     - The mission logic leaves reset in LOCK, after two monitor windows
       under 138 edges (540 MHz). A window above it from LOCK on ends the
       training in ``band refused``. The fixed set stays as a first screen.
     - Logic-bench cases on a cold, fast table: band overrides 7, 8 and 9
       with and without a fine override, ``start_fine`` 0 and 255, with a
       bench check that no ``clk250`` edge above 540.5 MHz of ring reaches
       the mission logic out of reset.
   * - L2
     - The copies of the word enable held their phase only through one
       common reset edge. One copy a cycle late failed 25 of 31 cases.
     - serious
     - Every copy loads the gearbox phase flop's own input, so a slip heals
       on the next edge.
     - Properties ``word_enable_agree`` and ``word_enable_heals``, and the
       case ``word_enable_slip``.
   * - L3
     - ``fine`` and ``boost`` were timed against ``ref_clk``'s 2 ns output
       delay, though ``clk250`` launches them.
     - minor
     - Both are timed against ``clk250`` with 0.5 ns outside for the wire
       to the slice, and ``band`` and ``start`` against ``ref_clk``.
     - The ``flow`` bench's slack.
   * - L4
     - ``clk125`` could be cut short by the asynchronous mission reset.
     - minor
     - The word clock's flop has no asynchronous reset and stops low.
     - Case ``word_clock_stops`` (shortest phases one ``clk250`` period).
   * - L5
     - The loop's flags crossed one bit at a time into one failure code.
     - minor
     - They cross as one word behind a toggle.
     - Cases ``dead_link_no_data_late`` and ``loop_rail_railed_late``.
   * - L6
     - A failed training left the frequency detector moving the codes.
     - minor
     - The detector restarts in FAILED as well as in START.
     - Case ``fine_timeout_frozen``.
   * - L7
     - A comment in the constraints said that the counters take nothing
       from ``ref_clk``.
     - minor
     - Their reset is released from a register of the detector, timed by
       the crossing bound, as the comment now says.
     - Reading of ``flow/rx_logic.sdc``.
   * - L8
     - The sequencer's run and hold decodes fed ``clk250`` synchronisers
       without a register, so a glitch could cross.
     - minor
     - They are registered in the sequencer and in ``rx_logic``.
     - The ``flow`` bench's crossing slack, and the logic bench.
