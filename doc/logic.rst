Receiver logic
==============

The logic trains the slice and then recovers its clock. A training releases
the ring with ``start``, finds the band and the fine code with a counter
frequency detector against the 125 MHz reference, closes a bang-bang loop on
the Alexander votes of the slice's data and edge samples, picks the CTLE
boost code, locks again with the eye checked and asserts ``ready``. Every
step counts its own evidence, and a step that can't succeed ends the training
in a failure code, never in ``ready``. After training the loop keeps tracking
in mission mode, checks a received PRBS in self-check mode, or freezes every
code in loop-hold mode.

The RTL is in ``rtl/``, one synthesisable module a file, read in the order of
``rtl/files.f``. The top is ``rx_logic``.

Clocks
------

=============  ==========================  =================================================================
clock          source                      logic
=============  ==========================  =================================================================
``ref_clk``    bench reference, 125 MHz    APB registers, sequencer, frequency detector's windows
``clk250``     slice, ring divided by two  gearbox, the detector's two edge counters, the loop's ``fine`` code
``clk125``     ``clk250`` divided by two   loop's integral path and lock detector, CTLE search, PRBS checker
=============  ==========================  =================================================================

Signals cross between the reference side and the ring side through two-flop
synchronisers, and the ring count crosses as two Gray counters (rising and
falling edges of ``clk250``). Wider status from ``clk125`` (the loop's fine
code, lock statistics, PRBS counters) is copied into a shadow register every
16 cycles, held, and taken on the reference side when a toggle flag arrives
through a synchroniser.

During band search the ring may run well above 500 MHz (up to about 800 MHz
at the fast corner, so ``clk250`` near 400 MHz). Only the two edge counters
run then. Everything else on ``clk250`` and ``clk125`` is held in reset until
band search is over, and the ``clk125`` divider stays stopped.

The gearbox captures ``data`` and ``edges`` on the rising edge of ``clk250``,
half a period after they change. It takes the older word of a pair where
``clk125`` rises and the newer one where it falls, so the 16-bit word and the
votes seen by the ``clk125`` flops never change on their own clock edge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 6 64

   * - port
     - dir
     - meaning
   * - ``ref_clk``
     - in
     - 125 MHz reference
   * - ``rst_n``
     - in
     - asynchronous assert, synchronous release
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB3 slave on ``ref_clk``
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB3, no wait states, ``pslverr`` on an unmapped address
   * - ``clk250``, ``data[7:0]``, ``edges[7:0]``
     - in
     - from the slice, ``data[0]`` oldest, ``edges[k]`` the crossing just before ``data[k]``
   * - ``band[3:0]``, ``fine[7:0]``, ``boost[2:0]``
     - out
     - codes to the slice
   * - ``start``
     - out
     - high holds the ring, its fall starts it
   * - ``clk125``, ``rx_word[15:0]``
     - out
     - recovered word, oldest bit in bit 0
   * - ``ready``
     - out
     - training done
   * - ``locked``
     - out
     - CDR locked during and after training
   * - ``failure[3:0]``
     - out
     - failure code, 0 while none
   * - ``state[3:0]``
     - out
     - sequencer state

Training
--------

Writing 1 to ``CONTROL.train`` starts a training from any state, including
``READY`` and ``FAILED``. The states follow in this order. Each state has its
own time-out, counted from its entry and set in ``TIMEOUT`` at twice its
budget.

.. list-table::
   :header-rows: 1
   :widths: 8 12 65 15

   * - state
     - name
     - what happens
     - time-out
   * - 0
     - IDLE
     - after reset, codes from ``START_CODES``
     - none
   * - 1
     - START
     - ``start`` high for ``START_HOLD`` cycles (64 ns) at the start codes, ring-side logic in reset
     - none
   * - 2
     - BAND
     - band search
     - 4 us
   * - 3
     - FINE
     - fine search, the ring-side logic released
     - 24 us
   * - 4
     - LOCK
     - loop closed at the start boost code until ``locked``
     - 12 us
   * - 5
     - CTLE
     - boost search with the loop tracking
     - 16 us
   * - 6
     - RELOCK
     - lock qualified again with the eye checked
     - 12 us
   * - 7
     - READY
     - ``ready`` high, mode as set in ``CONTROL``
     - none
   * - 8
     - FAILED
     - ``failure`` holds the code until the next training
     - none

The lock time ``lock_us`` runs from the write of ``train`` to the first rise
of ``locked`` in state 4. The budgets are 2 us for band search, 13 us for
fine search and 6 us for the loop. A fine search that moves to the next band
takes 2.2 us more.

A band, fine or boost override in ``OVERRIDE`` skips its search and drives
the written code instead. With the fine code overridden, the loop starts from
it with the Kp of the last fine search (2 after reset), unless ``LOOP`` forces
one.

Frequency detector
------------------

The detector counts both edges of ``clk250``, so a ring at exactly 500 MHz
gives 500 counts a microsecond against the reference. Every window starts
after 8 reference cycles of settling.

Band search is a successive approximation over the four band bits at the
fine code of ``START_CODES`` (128 at reset), with windows of 32 reference cycles (0.256 us, 128
counts on target). A band is kept when its count is at or below the target.
The band found and the band above it are then both measured, and the one
whose count lies closer to 128 wins. Six windows take 1.9 us. A window with
fewer than a quarter of the target count ends the training with ``no clock``.

Fine search starts with two windows of 1 us (125 reference cycles), at codes
0 and 255. Their counts are scaled to a 10 us span, where the target is 5000
counts and one count is 200 ppm. The LSB is their count difference over the
255 codes between them, and ``fine`` then jumps from 255 by the error over
that LSB, rounded. Each end window is good to 2000 ppm, so the LSB comes out
within about 4 % at 400 ppm and 9 % at 170 ppm. A measured LSB outside 100 to
700 ppm is dropped and a nominal 275 ppm is used instead.

The search then counts one unbroken span of 10 us (1250 reference cycles).
After the first 4 us it jumps again by the error of those 4 us. The jump is
made 3 cycles before the middle of the span, which is the counter's own
latency, so the new code's edges are counted from the middle on. The count of
the whole span, less the half span at the old code (the jump times half an
LSB), gives the error at the new code, and a last trim by that error over the
LSB sets the hand-over code. The span is good to one count, so the hand-over
is within 200 ppm plus half an LSB, or 400 ppm at an LSB of 400 ppm. For
example, on an earlier ff table with an LSB of 400 ppm, a span that read
216 ppm slow at a code 15 ppm under 500 MHz trimmed one code up and handed
over at 389 ppm.

The band windows resolve only 7800 ppm, so band search can pick a band whose
reach ends just short of 500 MHz. When the end windows put 500 MHz above code
239 or below code 16, the search moves once to the band on that side and
measures both ends again, which costs 2.2 us. The 16 codes leave the loop room
to follow the transmitter's 300 ppm. With the band overridden the search
never moves. Without the move, 7 of the 32 lock cases
failed on a synthetic table with an LSB of 170 ppm and 500 MHz 0.3 of a band
step above band 8's centre.

The search is checked, not trusted. A last trim that leaves 0 to 255 ends the
training with ``fine out of range``. So does a second half of the span whose
own count (625 cycles, 400 ppm a count) is 6 or more off its target of 2500.
That check never fails a ring within 2000 ppm and always fails one 2800 ppm
or more away. It catches a search that went wrong, for example on a ring
whose fine LSB is so small that the measured LSB was dropped and the nominal
one made the jumps far too short. FINE_ERROR holds the span's error. The
search takes 13 us.

Kp is counted in eighths of an LSB. It is the smallest value from 1 to 4.5 LSB
with Kp times the measured LSB at least 860 ppm, for example 2.625 at an LSB
of 337 ppm and 2.25 at 400 ppm. The 4.5 LSB ceiling keeps the rule down to an
LSB of 191 ppm, under the 200 ppm that the ring rows allow. ``FINE_LSB``
reads both. Whole LSBs would round Kp x LSB up to as much as 1140 ppm at an
LSB of 286 ppm, and the dither grows with it. The rule was 550 ppm until the ring's jitter was measured from its
cells' noise (see the next section).

We ran the model bench's lock step (16 start bands at +-300 ppm) on synthetic
tables with LSBs of 170, 200, 275, 350 and 420 ppm and 500 MHz placed from 0
to 0.9 of a band step above band 8's centre, 50 scratch runs. Every case
locked, and the hand-over stayed within 318 ppm.

Bang-bang loop
--------------

For each word the gearbox adds up the votes of every crossing: +1 when the
edge sample equals the newer bit (the clock is late, so ``fine`` goes up and
the ring speeds up) and -1 when it equals the older bit. The loop has two
paths on two clocks. Each ``clk125`` cycle the sign of the votes of a word
pair moves an integral path by 2^-ki_shift of an LSB (1/32 at reset). Each
``clk250`` cycle the sign of the votes of the last word adds Kp to the
integral path or takes it off, and a first-order noise shaper rounds the sum
to ``fine`` and carries the fraction to the next cycle. The code toggles
between neighbouring values, so the fractions of an LSB in both paths reach
the ring on average. The vote sign only selects between outcomes prepared
from registered values, so the path from the gearbox stays short.

The latency sets the dither. From the capture of a word to ``fine`` the
proportional path adds one ``clk250`` cycle for either word of a pair, where
a loop on ``clk125`` alone adds one for the newer word and two for the older.
The bang-bang limit cycle is (2D + 1) x 16 UI x Kp x LSB, with the latency D
in ``clk125`` cycles, and the faster path also halves the step of each
update. In scratch runs of the model bench at tt with Kp forced to 2 LSB
(600 ppm, three seeds), the locked dither was 0.073 to 0.079 UI with the whole
loop on ``clk125`` and 0.044 to 0.048 UI with the proportional path on
``clk250``.

The ring's own jitter is a random walk that the loop has to pull back, and
it sets the gain. The characterisation measures it at each corner (3.8 ps
rms a period at tt, most of it from the noise that the replica puts on
``vbp``, see the design notes). With Kp x LSB of 550 ppm that walk took the
1 MHz tolerance down to between 0.2 and 0.45 UIpp over three seeds at tt.
With 700 ppm the tolerance read 0.3 to 0.55 UIpp over three seeds at each
corner, and with 860 ppm 0.6 to 0.65 UIpp. Gain cannot buy the dither back.
From a sample to the ring the loop waits about 48 UI, and over that time the
walk alone spreads 0.026 UI rms, so the locked dither reads 0.17 to 0.25 UI
at any gain we tried, against 0.07 UI. With the cells' share of the jitter
alone (1.2 ps) it reads 0.068 to 0.086 UI over gains from 270 to 860 ppm.

The dither is the largest peak-to-peak phase of the ring against the data in
any window of 1024 UI, the lock detector's window. A random walk's peak keeps
growing with the span it is taken over, and the loop pulls it back only
after its delay, so the span must be fixed. One window holds a few of the
loop's limit cycles and whatever wander the loop has not yet pulled back,
which is what the samplers see move. The model bench takes 19 windows
(20,000 UI) and prints ``dither_bits`` (1024) and ``dither_windows`` beside
``dither_ui``, and the whole record's figure as ``dither_record_ui``. The
error-rate estimate carries the ring's jitter as a Gaussian beyond that.

The lock detector works on windows of 64 ``clk125`` cycles (1024 UI). To
declare lock, a window must hold at least 128 crossings, a vote sum of at most
a quarter of the crossings, an integral path that moved by at most one code,
and invalid patterns (an edge sample that differs from two equal neighbours)
under the bound. The bound is ``LOOP.lock_bound``/16 of the crossings in
state 4 (2/16 at reset) and ``LOOP.eye_bound``/16 from state 6 on (1/16). Two
such windows in a row raise ``locked``. Once locked, only the crossing floor
and the invalid bound count (with the rail rule below), because tracking
sinusoidal jitter unbalances the votes and moves the integral path, and four
failing windows in a row drop ``locked``. A window under the crossing floor
ends the training with ``no data``.

Note that the first lock needs that still integral path, so a training under
strong sinusoidal jitter can end in ``no lock``. The tolerance after ``ready``
is what the model bench measures, given under Verification below.

A window also fails, both to declare and to keep lock, when a vote pushed the
integral path against code 0 or 255 and the step was clamped. A ring that
cannot reach the data rate slips cycles with the integral path pinned at the
rail, and the votes of a slip cycle can balance well enough to pass the other
tests. In normal tracking the integral path stays well inside the range, so
the rule never fires. If state 4 or 6 times out while the last window was
clamped, the failure is ``fine out of range`` rather than ``no lock``.

CTLE search
-----------

The search runs with the loop tracking. For each boost code from 0 to 7 it
waits 32 ``clk125`` cycles and then adds the votes of the first 256 crossings
that follow a run (the two bits before the crossing are equal) and of the
first 256 that follow a single bit, for at most 128 cycles. The imbalance is
the difference of the two vote sums. A well equalised eye puts both kinds of
crossing in the same place, so its imbalance is near zero. A code's eye is
open when both kinds reached 256, invalid patterns stay under the eye bound
and the imbalance is at most ``LOOP.imbalance_bound`` (96 at reset). The open
code with the smallest imbalance wins. With no open code the training ends
with ``eye closed``.

The imbalance bound is there because an eye closed by inter-symbol
interference alone gives smooth, wrong decisions with almost no invalid
patterns. On the synthetic 30 dB channel every code read 0 invalid patterns
and an imbalance of 141 to 311, against 0 to 65 for the open codes of the
16 dB channel.

Failure codes
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - code
     - name
     - cause
   * - 0
     - none
     -
   * - 1
     - no clock
     - a band or fine window, or the clock monitor from state 4 on, counted under a quarter of the target
   * - 2
     - band time-out
     - band search did not finish in time
   * - 3
     - fine out of range
     - the last fine trim left 0 to 255, the second half of the span counted 6 or more off, or state 4 or 6 timed out with the loop's integral path clamped at code 0 or 255
   * - 4
     - fine time-out
     - fine search did not finish in time
   * - 5
     - no data
     - a lock window held fewer than 128 crossings
   * - 6
     - no lock
     - state 4 timed out with the eye bound met and the loop inside the fine range
   * - 7
     - eye closed
     - no boost code had an open eye, or a lock state timed out with invalid patterns over the bound
   * - 8
     - CTLE time-out
     - the boost search did not finish in time
   * - 9
     - relock time-out
     - state 6 timed out with the eye bound met and the loop inside the fine range

``ready`` is high in state 7 alone and ``failure`` is nonzero in state 8
alone, so no failure ever comes with ``ready``.

Modes and the PRBS checker
--------------------------

``CONTROL.mode`` selects mission (0), PRBS self-check (1) or loop-hold (2).
Loop-hold freezes ``fine`` at the integral path's code, without the
proportional offset or the noise shaper, and the other codes do not move
after training anyway.
Set it after ``ready``.

The checker runs on ``rx_word`` with PRBS7 (x^7 + x^6 + 1) or, with
``CONTROL.prbs31``, PRBS31 (x^31 + x^28 + 1). Out of sync, each bit is
predicted from the bits received before it. Four clean words in a row load a
reference generator, which then runs free, so one flipped bit counts as
exactly one error. Four words in a row with 6 or more errors drop the sync.
The error and bit counters count in self-check mode only, saturate, and
clear when ``CONTROL.prbs_clear`` rises.

Registers
---------

All registers are 32 bits wide. Fields not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 9 14 6 55 16

   * - address
     - name
     - type
     - fields
     - reset
   * - 0x00
     - CONTROL
     - RW
     - [0] train (write 1, reads 0), [3:2] mode, [4] prbs31, [5] prbs_clear
     - 0
   * - 0x04
     - STATUS
     - RO
     - [0] ready, [1] locked, [7:4] failure, [11:8] state, [12] PRBS in sync, [13] clock monitor sees ``clk250``
     -
   * - 0x08
     - CODES
     - RO
     - [3:0] band, [15:8] fine, [18:16] boost, as driven now
     -
   * - 0x0C
     - START_CODES
     - RW
     - [3:0] band, [15:8] fine, [18:16] boost, driven before and at the start of a training
     - band 8, fine 128, boost 0
   * - 0x10
     - OVERRIDE
     - RW
     - [3:0] band, [15:8] fine, [18:16] boost, [24] band, [25] fine and [26] boost enables
     - 0
   * - 0x14
     - LOOP
     - RW
     - [3:0] ki_shift, [11:8] lock_bound, [15:12] eye_bound, [23:16] imbalance_bound, [31:24] Kp forced in eighths of an LSB (0 follows the LSB)
     - 5, 2, 1, 96, 0
   * - 0x18
     - TIMEOUT
     - RW
     - [7:0] band, [15:8] fine, [23:16] lock and relock, [31:24] CTLE, in microseconds
     - 4, 24, 12, 16
   * - 0x1C
     - START_HOLD
     - RW
     - [7:0] ``start`` high time in reference cycles
     - 8
   * - 0x20
     - FINE_LSB
     - RO
     - [15:0] measured LSB in ppm, [23:16] Kp in use, in eighths of an LSB
     -
   * - 0x24
     - FINE_ERROR
     - RO
     - last fine window's error in ppm, signed (the span's at its last code, in steps of about 200 ppm, after a full search)
     -
   * - 0x28
     - WINDOW
     - RO
     - [15:0] last band window's, end window's or span's count
     -
   * - 0x2C
     - LOCK_STATS
     - RO
     - [10:0] crossings and [26:16] invalid patterns of the last lock window
     -
   * - 0x30
     - CTLE_RESULT
     - RO
     - [7:0] codes with an open eye, [10:8] chosen code, [12] done
     -
   * - 0x34
     - LOCK_TIME
     - RO
     - reference cycles from ``train`` to the first ``locked``
     -
   * - 0x38
     - READY_TIME
     - RO
     - reference cycles from ``train`` to ``ready``
     -
   * - 0x3C
     - PRBS_ERRORS
     - RO
     - error count
     -
   * - 0x40
     - PRBS_BITS
     - RO
     - bits checked
     -

``benches/rx_logic_apb.svh`` holds these addresses, the ``CONTROL`` fields,
the state and failure codes, and ``apb_write`` and ``apb_read`` tasks for any
SystemVerilog bench.

Verification
------------

The ``logic`` command bench (``scripts/kosrin/logic_bench.py``) builds
``rx_logic`` with the slice model in Verilator and runs one case a run. The
ring tables are the stated synthetic ones of ``kosrin.model_params.synthetic``
(LSB 200 or 350 ppm, 16 bands each 1.3 band steps wide, 500 MHz half a band
step from band 8's centre), with the 16 dB or 30 dB synthetic channel. The
transmitter sends PRBS7 unless a case says otherwise. These tables keep the
ring's jitter at the 0.2 ps a period that the model stated before it was
measured, so the dither case checks the loop's own limit cycle, and the model
bench judges the dither with the measured jitter.

Two cases use a short-span table instead, which the bench writes itself
because ``synthetic`` ties the band step to the fine span. It is the 200 ppm
table with every band's fine span cut to a quarter (an LSB of 50 ppm) around
its code 128, and the bands placed so that band 7 ends 700 ppm under 500 MHz
at fine 255 and band 8 starts 2.5 % above 500 MHz. No band reaches 500 MHz.

A case passes when:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - case
     - passes when
   * - lock (8 cases)
     - ``ready`` from band 0 or 15 at +300 or -300 ppm with an LSB of 200 or 350 ppm, hand-over within 500 ppm of 500 MHz, ``lock_us`` at most 20 us
   * - dither_lsb200
     - as a lock case, with the largest peak-to-peak phase of ``clk250`` against the transmitter's bits in any 1024-UI window of 1100 cycles at most 0.07 UI, and no drift of more than 0.25 UI over the record
   * - idle_transmitter
     - failure 5 within its state's time-out, never ``ready``
   * - channel_30db
     - failure 7 within its state's time-out, never ``ready``
   * - stopped_clk250
     - failure 1 within its state's time-out, never ``ready``
   * - fine_unreachable
     - on the short-span table, failure 3 in state 3 within its time-out, never ``locked`` or ``ready``
   * - loop_rail
     - on the short-span table with band 7 and fine 255 overridden, so that the loop alone meets the rail, failure 3 in state 4 within its time-out, never ``locked`` or ``ready``
   * - drift_to_rail
     - ``ready`` at 0 ppm, then the bit rate rises by 250 ppm/us: ``locked`` stays high while ``fine`` is below 250, ``fine`` reaches 255, the rate rises 4 us more and stops, and ``locked`` is low 6 us after that
   * - loop_hold
     - the codes change in 4 us of mission and never in 8 us of loop-hold
   * - prbs31_self_check
     - exactly the 5 injected errors counted, in sync
   * - clk250_counters_400mhz
     - ``clk250`` from a 400 MHz bench clock counts within one edge of 204.8 in a band window and of 800 in a 1 us window, and ``clk125`` does not run during band search

Results of ``signoff sim signoff/kosrin.toml logic``, run on 2026-12-21 with
Kp x LSB of at least 860 ppm, on the slice model and the synthetic tables
(model figures). The hand-over is the ring at the hand-over codes against
500 MHz, the detector's own target. Against the transmitter it adds the
case's +-300 ppm, which the loop pulls in.

=======================================  =========  ================  ==============
case                                     hand-over  ``lock_us``       dither
=======================================  =========  ================  ==============
LSB 200 ppm, band 0 and 15, +-300 ppm    -26 ppm    16.38 us          0.053-0.055 UI
LSB 350 ppm, band 0 and 15, +-300 ppm    +186 ppm,  16.38 us          0.054-0.056 UI
                                         -152 ppm
dither_lsb200 (band 8, +300 ppm)         -26 ppm    16.38 us          0.052 UI
=======================================  =========  ================  ==============

The measured LSB was 196 ppm on the 200 ppm table (Kp 4.5) and 337 ppm on
the 350 ppm table (Kp 2.625). ``ready`` followed at 23.7 to 24.2 us in every
lock case. The idle transmitter ended in ``no data`` 0.55 us into state 4,
the 30 dB channel in ``eye closed`` 7.9 us into state 5, and the stopped
clock in ``no clock`` 0.34 us into state 2. On the short-span table the
search moved from band 7 to band 8, found 500 MHz out of reach there too and
ended in ``fine out of range`` 15.2 us into state 3. With the codes
overridden the loop ran into the rail and ended in ``fine out of range`` at
the 12 us time-out of state 4, never locked. In drift_to_rail ``fine``
first read 255 with the bit rate 5225 ppm up, ``locked`` stayed high until
then, and it was low 10 us later. Loop-hold held every code for 8 us, the
PRBS31 checker counted 5 errors of 5 injected in 15808 bits, and the counters
read 204 and 800 edges at 400 MHz. All 18 cases passed, in 34 CPU s. Each run
covers a few tens of microseconds, so the runs show that the sequences work
and prove no error rate.

With the planted fault of ``signoff/faults/logic_vote_sign.patch`` (the vote
sign reversed in both paths of the loop) 12 of the 18 cases fail: none of
the lock cases reaches ``ready``, and the loop-hold, PRBS and drift cases
never get there either.

The hand-over and the dither on each corner's own ring table are rows of the
``model`` bench (``signoff sim signoff/kosrin.toml model --corner C``), which
characterises the cells and then trains the logic on the model. Results of
2026-12-21, with Kp x LSB of at least 860 ppm and the corner's measured
sampler and deserializer delays and ring jitter (seed 1):

==================================  ==============  ==============  ==============
figure                              tt_025C_1v80    ss_125C_1v71    ff_n40C_1v89
==================================  ==============  ==============  ==============
``ring_jitter_ps``, measured        3.76            4.62            3.77
measured LSB, Kp                    266 ppm, 3.25   227 ppm, 3.875  297 ppm, 3
``handover_abs_ppm`` (limit 500)    159             152             322
``dither_ui`` (limit 0.07)          0.183           0.248           0.188
``jtol_1mhz_uipp`` (at least 0.3)   0.60            0.60            0.65
``lock_us`` (limit 40)              17.92           18.43           17.42
==================================  ==============  ==============  ==============

Rule checks
~~~~~~~~~~~

The logic bench also checks the logic's own rules with concurrent
assertions. The checker ``rx_logic_checks`` (``rtl/rx_logic_checks.sv``)
takes everything through its ports, and ``rtl/rx_logic_bind.sv`` binds it
into ``rx_logic``. The bind is the only file that names the design's
internal signals. Neither file is in ``rtl/files.f``, so synthesis and the
flow never read them. The bench builds with ``--assert``, and a case in which
an assertion fires is a failed case, whatever its figures.

The checker runs on ``ref_clk``. It sees the evidence as the sequencer reads
it, after the status synchronisers, and the Gray counts after the reference
side's synchroniser. The state graph, the time-out register of each state
and the failure rules are tables at the top of the checker, so a new state or
failure code means a new table entry. Each failure rule names a code, the
states it may come from and the evidence that allows it, all seen in the
cycle before FAILED. A time-out counts as evidence from the cycle in which
the state has lasted its register's microseconds, less 2 reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - property
     - rule
   * - ready_without_failure
     - ``ready`` only in READY and only with failure 0
   * - failure_only_when_failed
     - a failure code is set exactly while the state is FAILED
   * - failure_justified
     - FAILED is entered only with a code whose rule allows the state left and whose evidence was there: ``no clock`` from BAND or FINE on the detector's flag and from LOCK to READY on the monitor's ``clock_ok`` low; a time-out code after its state's time-out; ``fine out of range`` from FINE on the search's flag and from LOCK or RELOCK on a railed loop at the time-out; ``no data`` from LOCK or RELOCK on its flag; ``eye closed`` from CTLE when the search ends closed and from LOCK or RELOCK on a bad eye at the time-out
   * - state_graph
     - every change of state is an edge of the sequencer's graph, and a state outside it is never reached (START is the training's, checked below)
   * - start_on_training
     - ``start`` is high within 2 reference cycles of every training
   * - start_only_after_training
     - ``start`` rises only within 2 reference cycles of a training
   * - start_released
     - ``start`` falls within 260 reference cycles (the longest start hold and a margin)
   * - codes_held
     - in READY with loop-hold, ``band``, ``fine`` and ``boost`` do not change once the hold has lasted 8 reference cycles
   * - gray_one_bit
     - each Gray count changes by at most one bit from one reference cycle to the next, except when it is reset to zero

``tests/test_assertions.py`` drives the checker directly from
``tests/cases/rx_logic_checks_driver.sv``. Each property has a sequence that
must fire it and a legal sequence beside it that must not. The model has
assertions of its own in ``model/ring.sv``: the ring's frequency stays inside
the range of its characterised table, and the codes it is given stay inside
the fine codes that the table declares (0 to 255). The same tests fire each
from ``tests/cases/ring_driver.sv``, with a table entry broken after loading
and with a table that declares codes only up to 200.

The checks cost little. The whole logic bench took 46.2 and 49.8 CPU s with
the checker bound (``gray_one_bit`` disconnected in a scratch copy, so that
every case ran to its end) against 47.1 s without it, which is within the
machine's spread. The ring's assertions added 1.0 % to the instructions of
the model bench's lock step (8.989 against 8.901 billion under callgrind, on
the synthetic 200 ppm table), and the step printed the same figures.

On today's RTL ``gray_one_bit`` fires in every case of the logic bench, at
140 ns after reset, where the rising-edge count read 1 and then 3 (Gray 01
then 02) one reference cycle apart (``signoff sim signoff/kosrin.toml
logic``, RTL on the slice model). A ring of 500 MHz moves the rising-edge
count by 4 in each 8 ns reference cycle, and a ring of 800 MHz, counting both
edges, by 12.8. The counts cross as Gray code, so a sample is always one
valid count, but the reference side can't tell a count from a glitch on
several bits at once. A prescaler of 16 edges ahead of the Gray count keeps
it to one step a reference cycle at the fastest ring. With ``gray_one_bit``
disconnected in a scratch copy, no other property fired in the 18 cases,
and all 18 passed as before.

The ``reset`` command bench (``scripts/kosrin/reset_bench.py``) runs
``rx_logic`` in Icarus with both clocks running and checks all 77 output bits
for X or Z in reset and 1 us after its release. None was unknown.
