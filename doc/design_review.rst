Design review
=============

The plan was reviewed before design work began, by reading it against the
specification with hand calculation and small numerical integrations of its
own equations. A second reading of the plan added three cases (C1 to C3). Each
row gives the failing case, its severity, the fix now in the design and the
test or run that covers it. A row whose covering test belongs to a later part
names that test and stays on ``signoff/pending`` until it exists.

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
     - ``lane.tap3_eye_ui`` at ss, 0.78 UI on the schematic. Pending: the
       taps bench (spacing and tap 0 to tap 3 jitter at every corner) and
       the ring bench's start-up.
   * - R3
     - The counter frequency detector can't reach 500 ppm in 12 us.
     - serious
     - Both edges counted, a measured fine LSB and a jump by the measured
       error, windows of 1, 2 and 6 us.
     - Pending: the logic bench and ``model.lock_us``.
   * - R4
     - Loop latency and dither eat the jitter tolerance.
     - serious
     - At most 3 clk125 cycles of latency, ``vbp`` settling to 1 % in 8 ns,
       Kp chosen from the measured LSB.
     - Pending: ``model.jtol_1mhz_uipp`` and the ring bench's ``vbp``
       settling.
   * - R5
     - Calibration that can't succeed still ends in ready.
     - serious
     - Evidence is counted: a crossing floor, a bound on invalid Alexander
       patterns and a stopped-clock failure, none of which asserts ready.
     - Pending: logic-bench cases for an idle transmitter, a 30 dB channel
       and a stopped ``clk250``.
   * - R6
     - The falling-edge sampler's resolution was measured after
       realignment.
     - serious, cheap
     - Resolution is measured at the second latch's output for both
       samplers.
     - Pending: the sampler bench. The block bench of the sampler reads
       0.17 to 0.18 ns at ss and 125 C, and 1.07 ns at the realigned output
       as its known answer.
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
     - Pending: the model bench with forced spacings.
   * - R9
     - Two drivers on ``vbp``, no load on ``vbn_buf``.
     - minor
     - The replica inside ``delay_ring`` is the only driver of ``vbp``.
       ``vbn_buf`` feeds the line's pre-driver.
     - The ``slice_op`` bench, an operating point of ``rx_slice`` at every
       corner, and the project's rows ``vbp_single_driver`` (exactly one
       instance inside ``delay_ring`` conducts onto ``vbp``) and
       ``tap0_swing_match`` (tap 0 within 10 % of taps 1 to 3). Later, LVS
       of ``delay_ring``.
   * - C1
     - Nothing forces the ring into its fundamental mode. Sixteen
       sub-stages can also hold the third mode.
     - serious
     - ``delay_ring`` has a ``start`` input that holds one ring cell while
       the bias settles and then releases a single edge. Every ring cell
       carries the same hold device.
     - The lane releases the ring with ``start``. Pending: the ring bench
       from a seeded third mode at every corner.
   * - C2
     - Band search runs the divided clock well above the 250 MHz at which
       the logic is timed.
     - serious
     - The ``clk250`` counters are to be constrained at the fastest ring
       frequency of any corner, and the other ring-clocked logic held in
       reset during band search.
     - Pending: the flow's constraints and a clock-path run at the top band.
   * - C3
     - The timing between the deserializer's outputs and the gearbox is
       undefined.
     - serious
     - ``data`` and ``edge`` change on the falling edge of ``clk250``, so the
       gearbox captures on the rising edge with half a period either side.
     - The deserializer's block bench. Pending: its delays measured at every
       corner as the flow's input delays.
