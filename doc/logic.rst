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

The loop tracks only the fine code, whose span covers about 7 % of the
ring's frequency, and the ring at a held code drifts by about 14 % from -40
to 125 C. A link trained at one temperature is therefore lost once the die's
temperature has moved the fine code past an end of its range, ends in
``link lost`` and has to be trained again. How far that is depends on the
code that training handed over and on how fast the die moves. The search
hands over at about code 16 to 239 unless it has moved band once, or the
band is overridden or at 0 or 15 (Frequency detector), and 16 codes at the
nominal LSB of 275 ppm are 0.44 % of the ring's frequency, so a link trained
near code 16 or 239 can be lost after a few degrees. The model bench's drift
runs, which train at each corner's own temperature and move the ring over
300 us, lost the link trained at 25 C (tt) after 25 C of cooling or 52 C of
warming, at 125 C (ss) after 21 C of cooling, and at -40 C (ff) after 11 to
13 C of warming.

The RTL is in ``rtl/``, one synthesisable module a file, read in the order of
``rtl/files.f``. The top is ``rx_logic``.

Clocks
------

The logic has two clocks. Everything on the ring side runs on ``clk250``, and
the 125 MHz logic there runs on every other ``clk250`` cycle, marked by an
enable (``word_enable``) rather than by a divided clock. A clock divided by a
register arrives nearly 3 ns after its source at the slow library, so a path
between the two would fail before any logic.

=============  ==========================  ===================================================================
clock          source                      logic
=============  ==========================  ===================================================================
``ref_clk``    bench reference, 125 MHz    APB registers, sequencer, frequency detector's windows and search
``clk250``     slice, ring divided by two  edge counters, gearbox, loop, CTLE search, PRBS checker, ``rx_word``
=============  ==========================  ===================================================================

The gearbox holds a phase flop that toggles on every ``clk250`` edge. The
cycle in which it is low is the ``word_enable`` cycle, where the loop's
integral path and lock detector, the CTLE search, the PRBS checker and the
status copy take one word pair. Modules with many enabled flops keep their
own copies of ``word_enable``, so that no single net drives hundreds of
enables. Every copy loads ``next_word_enable``, the D of the phase flop,
rather than toggling itself, so a copy knocked out of step is back on the
next edge. The PRBS checker takes its
word enable as a port and predicts it instead: each of its copies is the
inverse of the one before, which holds because the enable alternates.

A register that moves only on ``word_enable`` holds for two cycles, so logic
that reads only such registers can do its work on the cycle between. The
split accumulators, the PRBS generator and the checker's clean flags and
segment flags use this, and their results on every ``word_enable`` edge are
the same as if the whole step ran in one cycle.

``clk125`` leaves the logic only as the word clock of ``rx_word``, and it
runs only while the mission logic is out of reset, from LOCK to READY. It is
a register that copies the phase flop, so it rises on the ``word_enable`` edge,
and ``rx_word`` changes on the next ``clk250`` edge, half a ``clk125`` period
away from its rising edge. A receiver samples ``rx_word`` on the rise of
``clk125``. The constraints time ``rx_word`` against a clock generated on the
``clk125`` port once the clock tree is built, and its hold check is moved
back one word clock, because ``rx_word`` never moves on the ``clk250`` edge
where ``clk125`` rises. The ``clk125`` register has no asynchronous reset.
The mission reset holds its D low, so the word clock stops low after its
next fall and every high or low phase lasts a whole ``clk250`` period.

The constraints time two clocks on the ``clk250`` port, beside ``ref_clk``.

============================  ========  ===========================================================
constraint                    period    paths
============================  ========  ===========================================================
``clk250_count``              2.5 ns    the edge counters, their prescalers and Gray registers
``clk250``                    3.7 ns    everything else on ``clk250`` (the mission clock)
``ref_clk``                   8 ns      the reference side
============================  ========  ===========================================================

The edge counters are the only ring-side logic that runs during band search,
when the ring may be anywhere in its range (up to about 800 MHz at the fast
corner, so ``clk250`` near 400 MHz). They live in their own module,
``edge_counter``, instantiated as ``frequency/edge_counter``, so the
constraints can name them. Everything else on ``clk250`` is held in reset
until the clock monitor has shown the ring below 540 MHz in CDR lock, hence
the 3.7 ns mission clock. These ``clk250`` registers run during the searches:

=======================================  =============================================
register                                 purpose
=======================================  =============================================
``edge_counter.count_reset``             reset synchroniser of the rising-edge counter
``edge_counter.fall_rst_n``              falling-edge reset synchroniser (with ``fall_reset_meta``)
``edge_counter.rise_*``, ``fall_*``      prescalers, counts, increments, Gray codes
``clk250_reset_meta``, ``clk250_rst_n``   mission reset synchroniser, held in reset
=======================================  =============================================

The mission logic has one reset synchroniser on ``clk250``. It is asserted
with the reference side's reset or while the sequencer holds the ring side
(``ring_run``, a sequencer register, low), and it is released on ``clk250``,
so its removal is timed like any other path on the mission clock. Its first stage
(``clk250_reset_meta``) is shared, and its second stage has one register for
each ring-side block (``clk250_rst_n``: the word and shadow registers, the
gearbox, the loop, the CTLE search and the PRBS checker), so no one net
reaches every register. The copies load from the first stage on the same
edge, so every block normally leaves reset on the same edge, and a
``word_enable`` copy that misses it heals on the next. Each reset copy holds
itself once set, because synthesis merges identical registers and would make
the copies one again.

Every input that a ``clk250`` synchroniser takes from the reference side is
a register output (``ring_run``, ``loop_run``, ``eye_check``, ``ctle_run``,
loop-hold and the PRBS checker's enable), never a decode, so no glitch can
reach a synchroniser.

Signals cross between the reference side and the ring side through two-flop
``synchronizer`` modules, and the ring counts cross as two Gray codes. Wider
status from the ring side (the loop's fine code, lock statistics, PRBS
counters) is copied into a shadow register every 16 word pairs, held, and
taken on the reference side when a toggle flag arrives through a
synchroniser. The loop's four flags (``locked``, ``no data``, ``eye bad``,
``railed``) cross the same way as one word. A change is sent with a toggle
and the word then holds for 15 ``clk250`` cycles, and the sequencer takes it
on the cycle after the toggle arrives, so the flags always arrive together.
The sequencer reads them as zero while the ring side is in reset.

The gearbox captures ``data`` and ``edges`` on the rising edge of ``clk250``,
half a period after they change on the falling edge. It takes the older word
of a pair in the ``word_enable`` cycle and the newer one in the next, and
every word also goes through one capture register for the vote counts. The
counts are registered three times, two bit positions at a time, for the word
and for the pair, so the 125 MHz logic takes the votes of a pair five
``clk250`` cycles after its newer word was captured. Inside the gearbox a
vote count carries an offset of 2 for every two positions, so it counts set
flags (late crossings, and positions without an early one) and the word sums
add unsigned numbers. The offset of 16 comes off the older word's copy,
and the pair's votes leave the gearbox as signed numbers.

Beside the word, the gearbox captures one early flag and one late flag for
each of the eight positions. They are formed on the input path, between the
slice's change after the falling edge and the capture on the rising edge,
from the position's data and edge bits and the bit before it. The input
path has the half period plus the capture registers' clock latency, because
the input delays count from the clock at the port.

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
     - codes to the slice, each to arrive within 0.5 ns before the next edge of the clock that launches it
       (``clk250`` for ``fine`` and ``boost``, ``ref_clk`` for ``band`` and ``start``)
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
``READY`` and ``FAILED``. The write also copies the start codes, the
overrides and the loop settings into the set that the logic reads, so a
register written during a training takes effect at the next one (see
Registers). The states follow in this order. Each state has its own
time-out, counted from its entry and set in ``TIMEOUT`` at twice its budget.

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
     - ``ready`` high, the mode of ``CONTROL`` in effect, lock and data watched
     - none
   * - 8
     - FAILED
     - ``failure`` holds the code until the next training
     - none

START holds the frequency detector in its idle state and clears its flags
(``no clock``, ``fine out of range``) and its span counter, so a training
written during band or fine search, or after ``no clock``, starts the search
afresh. FAILED holds the detector idle in the same way, so the codes stay
those of the failure. The ring-side logic other than the edge counters is in
reset in IDLE, START, BAND, FINE and FAILED, and in LOCK until the ring check
below has passed.

The clock monitor counts ``clk250`` edges over windows of 32 reference
cycles, 128 edges at 500 MHz of ring. It flags the ring too fast when a
window holds 138 edges or more. 540 MHz gives 138.2 edges, and a window
counts the edges it holds rounded either way, so the flag is certain from
539.1 MHz and possible from 535.2 MHz. On entering LOCK the sequencer waits
for two windows to close, the second a whole window at the codes the loop
starts from, and raises ``ring_run`` only if that window was not too fast.
A too-fast window in LOCK, CTLE, RELOCK or READY ends the training in
``band refused`` (11), which drops ``ring_run`` at once. The check adds two
windows (up to 0.5 us) to every lock time. Codes that are still when the
mission logic starts are covered before it runs. If the loop itself drove
the ring above 540 MHz later, the mission logic would run above its clock
until the end of the first whole window above it, and then for the counts'
three cycles through the Gray synchroniser and two more to the reset, about
0.55 us at most.

The next table gives every move of the sequencer. A write of ``train``
moves any state to START, and that move is left out of the table. A state
that reaches FAILED sets one of the failure codes listed beside it.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - state
     - next states
     - failure codes on the way to FAILED
   * - IDLE
     - START (``train`` only)
     - none
   * - START
     - BAND, or FINE with the band overridden, or LOCK with band and fine overridden, FAILED
     - 11
   * - BAND
     - FINE, or LOCK with the fine code overridden, FAILED
     - 1, 2
   * - FINE
     - LOCK, FAILED
     - 1, 3, 4
   * - LOCK
     - CTLE, or RELOCK with the boost overridden, FAILED
     - 1, 3, 5, 6, 7, 11
   * - CTLE
     - RELOCK, FAILED
     - 1, 7, 8, 11
   * - RELOCK
     - READY, FAILED
     - 1, 3, 5, 7, 9, 11
   * - READY
     - FAILED
     - 1, 10, 11
   * - FAILED
     - START (``train`` only)
     - none

The CTLE search holds its result (``done``, ``eye_closed`` and the boost
code) from ``done`` until its run input falls. The sequencer synchronises
``done`` alone and takes ``eye_closed`` a reference cycle later, so the two
always arrive as one result and a skew of up to a reference cycle between
them cannot let a closed eye through. ``CTLE_RESULT`` reads that copy of
``eye_closed``.

In READY the sequencer watches the loop's ``locked`` and ``no data``. When
``locked`` falls (four failing lock windows) or a window holds too few
crossings, ``ready`` drops, the training ends in ``link lost`` (10) and
``STATUS`` keeps which of the two it was until the next training. For
example, a transmitter that stops after ready is seen as ``no data`` within
two lock windows, because the window under way when it stops still holds its
crossings (0.86 us in the ``dead_link_prbs7`` case).

The lock time ``lock_us`` runs from the write of ``train`` to the first rise
of ``locked`` in state 4. The budgets are 2 us for band search, 13 us for
fine search and 6 us for the loop. A fine search that moves to the next band
takes 2.2 us more.

A band, fine or boost override in ``OVERRIDE`` skips its search and drives
the written code instead. A band override must lie in bands 3 to 9, the bands
whose fine range holds 500 MHz widened by the ring's 6 % spread at some corner
and temperature (the ring bench's derived bands in the clean-clone CI run of
201e29a were 3 to 6 at ff, -40 C, 4 to 7 at ss, -40 C, 4 to 6 at tt, -40 C and
6 to 9 at every corner at 125 C). The sequencer refuses any other band
override in START with ``band refused`` (11), before the ring side runs.
Because the set is a union over corners, a band inside it can still run a
cold, fast part above 540 MHz (bands 7 to 9 at -40 C), so the ring check in
LOCK decides on the part itself. It covers band overrides, band and fine
overrides together, which go from START straight to LOCK, and low
``start_fine`` codes. With the fine code overridden, the loop starts from
it with the Kp of the last fine search (2 after reset), unless ``LOOP`` forces
one.

Frequency detector
------------------

The detector counts both edges of ``clk250``, so a ring at exactly 500 MHz
gives 500 counts a microsecond against the reference. Every window starts
after 8 reference cycles of settling.

Each edge has a five-bit count. Its low bit is a prescaler flop that toggles
on every edge, and the four bits above it step on every other edge. The
increment is registered on the edge after a step and the count takes it on
the edge after that, so after edges 2m and 2m + 1 the count reads m and both
registers load on every edge without an enable. The Gray code of the whole
count is registered on the same edge (its low bit toggles on odd edges) and
changes one bit per edge, so a reference sample taken while it changes is off
by one edge at most, and one count is still one edge. No counter path holds
more than a four-bit increment or an exclusive-or, for the 2.5 ns of
``clk250_count``. A plain divide-by-two would make a count two edges, 400 ppm
over the 10 us span, and the hand-over could then reach 575 ppm. Five bits
hold the at most seven edges of one kind that a reference cycle sees at
800 MHz of ring. The counters' reset synchronisers are released from a
register of their own on ``ref_clk`` (``count_release``), because the
reference side's reset tree is too slow for the ring side's 3.7 ns bound.
The falling-edge counter has its own synchroniser on the falling edge, so
its release is timed over a whole cycle.

The search's arithmetic is kept out of its steps wherever the inputs are
still. The mid-span jump's share of the span (the jump times half an LSB) is
multiplied one LSB bit a cycle and refreshed every 12 cycles, long before the
span ends. The span's error and its second-half check are registered from
the count on every cycle, ready when SPAN_END reads them a cycle after the
count stops. The probe's error comes from a second counter that starts at
minus the probe's target. The band step compares each count against bounds
registered from the stored distances, and the LSB in ppm is formed in two
steps. Those compares and the end windows' rising test are trees over bit
pairs (``less_tree``) whose levels synthesis keeps, because the stock
synthesis otherwise maps every compare as a ripple. The jump's dividend,
the error's magnitude plus half an LSB, is added six bits in each of JUMP
and JUMP_HIGH, and its top twelve bits are taken either as they are or from
an increment prepared in JUMP. An end window's count is scaled and compared in two steps of its own,
a jump's target code has a step of its own, and ``FINE_ERROR`` (the error
times 25/32, saturated) is worked out bit-serially and follows the error 31
reference cycles later. None of this moves a window or a code by a cycle.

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
paths. On each ``word_enable`` the sign of the votes of a word pair moves an
integral path by 2^-ki_shift of an LSB (1/32 at reset). On each ``clk250``
cycle the sign of the votes of the last word adds Kp to the integral path or
takes it off, and a first-order noise shaper rounds the sum to ``fine`` and
carries its eighths of an LSB to the next cycle. The code toggles between
neighbouring values, so the fractions of an LSB in both paths reach the ring
on average.

The proportional path is one ``clk250`` cycle long, from the word's capture
register to ``fine``, as it was when the integral path ran on ``clk125``.
Everything but the vote sign is prepared ahead. The integral path plus Kp,
minus Kp and alone are formed in three registered steps, each as the pair of
codes either side of it and its eighths. These three results are
registered as candidates on every cycle, each as its two codes, the shaper's
carry between them and the eighths carried on, and the word's sign is
registered beside them as two flags (``steer_up``, ``steer_down``). After the
registers each candidate's carry picks its code, and ``fine`` and the
shaper's eighths are a three-way select of the candidates by those flags, so
the carry's fanout of eight stays out of the shaper's one-cycle loop. The shaper carries the eighths of whichever candidate was
picked, so each next candidate is shaped with the eighths of all three and
the flags pick among them, and the flags drive only selects. The code reaches the ring on the same ``clk250`` edge as it would
from a register of its own, a select later. Until the loop runs, the port
carries the start code instead, picked in the loop by an inverted copy of
``active`` (``idle``) so that the select has a net of its own.

The sign is found without adding the votes, in the loop's own
``vote_sign`` module. It captures ``data`` and ``edges`` itself rather than
reading the gearbox's flags, and on the input path, ahead of its capture
registers, it forms each pair of positions' balance as a thermometer (at
least -1, 0, +1 and +2). From those 16 registers the cycle holds two AND-OR
steps. The first gives each half word's balance (at least -3, ... at least
+4) from the pairs that can make it up, and the second finds the word's sum
positive when the low half reaches t and the high half 1 - t for some t, and
negative alike. For example, a word whose low half is +2 and high half -1 is
positive through t = 2. The gearbox's own ``vote_up`` and ``vote_down`` are left unused.

The integral path keeps ten fraction bits. Its step (one set bit,
2^-ki_shift of an LSB) and the carry into its code are registered on the
cycle between two ``word_enable`` cycles, and the code moves by one on the
next. Each carry or borrow is a run of ones or zeros from the step up, so it
is written as one wide AND with the bits below the step masked, which
synthesis builds as a tree rather than an adder's carry chain. The pair's
vote reaches the loop two cycles before the integral takes it, so its sign
is registered on the cycle between. The integral reaches ``fine`` four
``clk250`` cycles after it moves. ``kp`` is registered on the reference side
and copied again on the ring side before the loop adds it. The first step
forms every add for both carries into it (three bits of eighths, three bits
of code and the five bits above, plus and minus Kp), and the second only
picks by the lower carries, so no step holds more than a five-bit add. The start code is copied on the ring side as well, since it is
settled before ``run`` rises and ``run`` takes two cycles through its
synchroniser.

The latency sets the dither. The bang-bang limit cycle is
(2D + 1) x 16 UI x Kp x LSB, with the latency D in ``clk125`` cycles, and the
faster path also halves the step of each update. In scratch runs of the model
bench at tt with Kp forced to 2 LSB (600 ppm, three seeds), the locked dither
was 0.073 to 0.079 UI with the whole loop on ``clk125`` and 0.044 to 0.048 UI
with the proportional path on ``clk250``. One more register in the
proportional path raised the dither of the logic bench's ``dither_lsb200``
case from 0.050 to 0.068 UI (logic bench, RTL), which is why the path keeps
its single cycle.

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

The lock detector works on windows of 64 word pairs (1024 UI). To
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

The window's sums are split accumulators: a pair's counts enter the low bits
on ``word_enable`` and the carry reaches the high bits on the next cycle.
The low bits' sum is formed in two halves on the cycle before, from the held
counts and low bits, and the ``word_enable`` edge only joins the halves.
The restart and add flags, which arrive late through their decodes, only
select the result. A
closed window is judged bit-serially over the next 16 pairs, least
significant bit first, so the products by the bounds and the compares cost a
few gates a cycle. A verdict lands 17 pairs (136 ns) after its window closed.
The detector starts afresh when the loop stops or the eye check is switched
on or off. That decision, and the eye-check setting that the pair then
uses, are registered on the cycle before each ``word_enable``, so a switch
reaches the detector up to one ``clk250`` cycle later than its synchroniser
gives it.

Note that the first lock needs that still integral path, so a training under
strong sinusoidal jitter can end in ``no lock``. The tolerance after ``ready``
is what the model bench measures, given under Verification below.

A window also fails, both to declare and to keep lock, when a vote pushed the
integral path against code 0 or 255 and the step was clamped. A ring that
cannot reach the data rate slips cycles with the integral path pinned at the
rail, and the votes of a slip cycle can balance well enough to pass the other
tests. In normal tracking the integral path stays well inside the range, so
the rule never fires. ``railed`` is set by a clamped window and cleared after
four windows in a row without one, because the slips of a ring held at a rail
leave about one window in four unclamped. If state 4 or 6 times out while
``railed`` is set, the failure is ``fine out of range`` rather than
``no lock``.

CTLE search
-----------

The search runs with the loop tracking. For each boost code from 0 to 7 it
waits 32 word pairs and then adds the votes of the first 256 crossings that
follow a run (the two bits before the crossing are equal) and of the first
256 that follow a single bit, for at most 128 pairs. The imbalance is the
difference of the two vote sums. The sums are kept apart, and the
difference is taken four bits a pair in the judgement's first three pairs,
so the compares of its magnitude start three pairs into the judgement and a
code takes as long as with a single sum. A well equalised eye puts both kinds of
crossing in the same place, so its imbalance is near zero. A code's eye is
open when both kinds reached 256, invalid patterns stay under the eye bound
and the imbalance is at most ``LOOP.imbalance_bound`` (96 at reset). The open
code with the smallest imbalance wins. With no open code the training ends
with ``eye closed``. Each code's sums are judged bit-serially over 17 pairs,
as in the lock detector.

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
   * - 10
     - link lost
     - in state 7, ``locked`` fell or a lock window held fewer than 128 crossings (``STATUS`` bits 14 and 15 tell which)
   * - 11
     - band refused
     - a band override outside bands 3 to 9, refused in state 1, or the ring above 540 MHz in states 4 to 7 (the clock monitor's too-fast window)

``ready`` is high in state 7 alone and ``failure`` is nonzero in state 8
alone, so no failure ever comes with ``ready``.

Modes and the PRBS checker
--------------------------

``CONTROL.mode`` selects mission (0), PRBS self-check (1) or loop-hold (2).
The mode takes effect in READY only, and mission is in effect in every other
state. A training written with loop-hold set (a read-modify-write of
``CONTROL`` while in hold, for example) therefore trains and locks the loop
first and freezes the codes once ``ready`` rises. Loop-hold freezes ``fine``
at the integral path's code, without the proportional offset or the noise
shaper, and the other codes do not move after training anyway. The integral
path's code is rounded down, so the frozen ring sits up to an LSB from the
data and slips slowly. The lock detector keeps running, and a slip that
drops ``locked`` ends READY in ``link lost``.

The checker runs on ``rx_word`` with PRBS7 (x^7 + x^6 + 1) or, with
``CONTROL.prbs31``, PRBS31 (x^31 + x^28 + 1). Out of sync, each bit is
predicted from the bits received before it. Four clean words in a row load a
reference generator, which then runs free, so one flipped bit counts as
exactly one error. Four words in a row with 6 or more errors drop the sync.
Both polynomials predict zeros from zeros, so a history of all zeros (the
last 23 bits for PRBS7, the last 47 for PRBS31, runs that neither sequence
holds) counts as a word full of errors and never brings the sync back. A
transmitter that stops low therefore leaves the checker out of sync instead
of counting clean bits.

The checker takes a word on each ``clk250`` cycle with the word enable high,
and every step starts from registers so that it fits the mission clock at
the slow library. The self-check of a word is registered a word after it
arrives, the load is decided a word later, and the generator then takes the
31 bits that end with the last checked word. The generator therefore runs a
word behind the input, and its reference is compared with the word before,
which the checker keeps in its 64-bit history. A word's errors are added up
in four stages (four 4-bit counts, two sums, the total), so a flipped bit
reaches the error counter seven words after the checker takes it. The error counter is
a 5-bit low part whose carry reaches nine 3-bit segments a cycle later, and
``errors`` follows the two only while no carry is pending. The bit counter
counts words in seven 4-bit segments that all step on one edge. The error and bit counters count in self-check mode only, saturate, and
clear when ``CONTROL.prbs_clear`` rises. The generator forms its next word
on the cycle between two words and holds it in a register, and the
self-check's two wide ORs, the low part's sum and the segments' carry flags
are registered on the cycle between as well.

Registers
---------

All registers are 32 bits wide. Fields not listed read 0. ``START_CODES``,
``OVERRIDE`` and ``LOOP`` are copied into the logic when ``train`` is
written, and read back as written. The ring-side logic is put in reset two
reference cycles after the copy, so these settings never change while it
runs and they cross into ``clk250`` without synchronisers. ``TIMEOUT`` and
``START_HOLD`` are read on the reference side alone and act at once. Values
outside a field's range are clamped when written, and the register reads
back the clamped value.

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
     - [0] ready, [1] locked, [7:4] failure, [11:8] state, [12] PRBS in sync, [13] clock monitor sees ``clk250``, [14] lock lost in READY, [15] no data in READY (both held until the next training)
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
     - [3:0] band, [15:8] fine, [18:16] boost, [24] band, [25] fine and [26] boost enables. A band override outside 3 to 9 ends the training in ``band refused``
     - 0
   * - 0x14
     - LOOP
     - RW
     - [3:0] ki_shift (0 to 10), [11:8] lock_bound (1 to 3), [15:12] eye_bound (1 to 3), [23:16] imbalance_bound (0 to 128), [31:24] Kp forced in eighths of an LSB (0 follows the LSB)
     - 5, 2, 1, 96, 0
   * - 0x18
     - TIMEOUT
     - RW
     - [7:0] band, [15:8] fine, [23:16] lock and relock, [31:24] CTLE, in microseconds, each 1 to 255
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
     - [7:0] codes with an open eye, [10:8] chosen code, [11] eye closed as the sequencer took it, [12] done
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

The ranges keep every evidence check of the training alive. A ki_shift above
10 gives the integral path a step of zero and freezes it. A closed eye gives
invalid patterns on a quarter of its crossings, so a lock or eye bound of
4/16 or more would pass it. Every boost code of the synthetic 30 dB channel
read an imbalance of 141 to 311, so a bound above 128 would pass that
channel. A time-out of 0 would fail its state at once.

The register block takes ``paddr`` and ``pwdata`` in the setup phase and
writes from those copies at the end of the access phase, which APB allows
because the master holds both through the transfer. Read data is registered
at the end of the setup phase, so ``prdata`` is still for the whole access
phase.

``benches/rx_logic_apb.svh`` holds these addresses, the ``CONTROL`` and
``STATUS`` fields, the state and failure codes, and ``apb_write`` and
``apb_read`` tasks for any SystemVerilog bench.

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
     - ``clk250`` from a 400 MHz bench clock counts within one edge of 204.8 in a band window and of 800 in a 1 us window, and ``clk125`` does not toggle during band search
   * - ctle_result_skew
     - on the 30 dB channel with ``eye_closed`` forced low until a reference cycle after the search's ``done``, failure 7 in state 5 within its time-out, never ``ready``, and the skew applied
   * - retrain_after_no_clock
     - a training with ``clk250`` stopped ends in failure 1, and a second one with the clock back reaches ``ready`` with the lock case's hand-over and ``lock_us`` limits
   * - retrain_in_band, retrain_in_fine_1us, _3us, _9us
     - a second training written 0.5 us into state 2 (200 ppm table, +300 ppm) or 1, 3 or 9 us into state 3 (350 ppm table, -300 ppm) reaches ``ready`` as a lock case does
   * - dead_link_prbs7
     - in PRBS7 self-check after ``ready``, the checker in sync, then the transmitter held low: the checker never syncs again, ``ready`` falls with failure 10 within 2.5 us (five lock windows) and ``STATUS`` shows lock or data lost
   * - hold_with_training (4 cases)
     - ``CONTROL`` written with ``train`` and loop-hold together, on both tables at +-300 ppm: ``fine`` moves while the loop trains, ``ready`` comes, no code moves in 4 us after it, and the frozen ring lies within the table's LSB plus 50 ppm of the transmitter
   * - band_override_2_refused, band_override_10_refused
     - a band override of 2 or 10 ends the training in failure 11 in state 1, never ``locked`` or ``ready``
   * - word_enable_slip
     - the loop's ``word_enable`` copy holds its value over one ``clk250`` edge after the mission reset's release: ``word_enable_agree`` fires exactly once, ``word_enable_heals`` never, and the training reaches ``ready`` as a lock case
   * - cold_band_7 to 9, with and without fine 128, cold_start_fine_0 and 255 (8 cases)
     - on the cold, fast table (band 7 at fine 0 is 532 MHz, so only band 5 holds 500 MHz) the training ends in ``ready`` with the ring at most 540 MHz, or in failure 11 or 3, with no ``clk250`` edge above 540.5 MHz while the mission logic is out of reset
   * - fine_timeout_frozen
     - with a 1 us fine time-out the training ends in failure 4 in state 3, and ``band`` and ``fine`` do not change in the 20 us after it
   * - loop_rail_railed_late, dead_link_no_data_late
     - as loop_rail and dead_link_prbs7, with ``railed`` or ``no data`` held back a reference cycle at the status word after every change
   * - word_clock_stops
     - trainings written from ``ready`` with ``clk125`` high and then low at the mission reset, then a dead link ending in failure 10: no ``clk125`` high or low phase shorter than 0.9 of the ``clk250`` period

Every case also fails if any ``clk250`` edge comes with the mission logic out
of reset and the bench's ring (the table's frequency at the codes, or the
bench clock) above 540.5 MHz, and if an assertion fires that the case does
not expect.

Results of ``signoff sim signoff/kosrin.toml logic``, run on 2026-12-21 with
Kp x LSB of at least 860 ppm, on the slice model and the synthetic tables
(model figures). The hand-over is the ring at the hand-over codes against
500 MHz, the detector's own target. Against the transmitter it adds the
case's +-300 ppm, which the loop pulls in.

=======================================  =========  ================  ==============
case                                     hand-over  ``lock_us``       dither
=======================================  =========  ================  ==============
LSB 200 ppm, band 0 and 15, +-300 ppm    -26 ppm    16.62-17.13 us    0.051-0.059 UI
LSB 350 ppm, band 0 and 15, +-300 ppm    -152 ppm   16.62 us          0.052-0.057 UI
dither_lsb200 (band 8, +300 ppm)         -26 ppm    16.62 us          0.055 UI
=======================================  =========  ================  ==============

The measured LSB was 196 ppm on the 200 ppm table (Kp 4.5) and 337 to
345 ppm on the 350 ppm table (Kp 2.5 to 2.625). ``ready`` followed at 25.3 to
25.8 us in every lock case, about 1.2 us later than with the CTLE search on
``clk125``, because each boost code is now judged over 17 more pairs. The
idle transmitter ended in ``no data`` 0.68 us into state 4, the 30 dB channel
in ``eye closed`` 9.1 us into state 5, and the stopped clock in ``no clock``
0.35 us into state 2. On the short-span table the search moved from band 7 to
band 8, found 500 MHz out of reach there too and ended in ``fine out of
range`` 15.3 us into state 3. With the codes overridden the loop ran into the
rail and ended in ``fine out of range`` at the 12 us time-out of state 4,
never locked. In drift_to_rail ``fine`` first read 255 with the bit rate
5200 ppm up, ``locked`` stayed high until then, and it was low 10 us later.
Loop-hold held every code for 8 us, the PRBS31 checker counted 5 errors of 5
injected in 15824 bits, and the counters read 204 and 800 edges at 400 MHz.
All 18 cases passed, in about 50 CPU s (28 s of wall time). Each run covers a
few tens of microseconds, so the runs show that the sequences work and prove
no error rate.

The sequence cases were added later. In the run of the same command on
2026-12-21 that added them, all 31 cases passed in 54 CPU s (50 s user and
4 s system, the Verilator build included), and the 18 earlier cases read as
above. With ``eye_closed`` held back the 30 dB channel still ended in
``eye closed`` 7.9 us into state 5. Every retraining reached ``ready``, with
``lock_us`` 16.38 us and hand-overs of -26 ppm (200 ppm table) and -152 ppm
(350 ppm table). With the transmitter stopped the checker never synced again
and ``ready`` fell with ``link lost`` 0.86 us later, on ``no data``. With
loop-hold written with the training, ``fine`` moved 1,243 to 1,635 times
while the loop trained, and the frozen codes sat 113 to 191 ppm under the
transmitter's rate and did not move. Both refused overrides failed in START
within 0.01 us.

The same bench run on the RTL from before these changes fails 12 of the 31
cases, which shows that the new cases catch what they are meant to catch.
The skewed result reached ``ready``. The retraining after ``no clock`` failed
with ``no clock`` again, and the three retrainings in FINE ended in the band
time-out (2). The retraining in BAND reached ``ready`` on that RTL too. With
the transmitter stopped the checker synced again on the zeros and ``ready``
stayed high. With hold written with the training, three cases never reached
``ready`` and the fourth (350 ppm table, +300 ppm) reached it with ``fine``
never moved and the ring 452 ppm off the data. Both band overrides ran into
fine search and failed there with ``fine out of range``.

With the planted fault of ``signoff/faults/logic_vote_sign.patch`` (the vote
sign reversed in both paths of the loop) 12 of the 18 earlier cases fail:
none of the lock cases reaches ``ready``, and the loop-hold, PRBS and drift
cases never get there either. Of the 31 cases 23 fail. Every new case that
needs a locked loop fails too, and only the two refused overrides, which end
before the loop runs, still pass. On the RTL of the loop's second re-timing, and on
the RTL just before it, 24 of the 31 fail.

The ring check, the status word, the registered run outputs, the healing
``word_enable`` copies and the synchronous word clock came next. In the run
of ``signoff sim signoff/kosrin.toml logic`` on 2026-12-21 with these
changes, all 44 cases passed in 69 CPU s (64 s user and 5 s system, 41 s
of wall time, the Verilator build included). The 31 earlier cases ended as
before. The ring check moved ``lock_us`` from 16.62 to 16.98 us in the lock
cases (17.49 us in dither_lsb200), the hand-overs stayed at -26 and -152 ppm
and the dither read 0.051 to 0.058 UI. The idle transmitter's ``no data``
came 1.04 us into state 4, because the loop now starts after the check. On the cold, fast
table the band overrides 7, 8 and 9 ended in ``fine out of range`` in
state 3, the same overrides with fine 128 ended in ``band refused`` in
state 4 without the mission logic leaving reset, and ``start_fine`` 0 and
255 reached ``ready`` at 499.6 MHz. The planted vote-sign fault failed 30 of
the 44 cases.

The loop's re-timing for the mission clock (early and late flags ahead of
the capture register, the sign from four-vote thermometers, the pick of
``fine`` after the registers) keeps every cycle of the loop as it was. In
``signoff sim signoff/kosrin.toml logic`` on 2026-12-21 every case printed
exactly the line it printed on the RTL before that change, in 57 CPU s (52.2 s
user and 4.5 s system, the build included). The lock cases read hand-overs
of -26 ppm (200 ppm table) and -152 ppm (350 ppm table), ``lock_us``
16.62 us, ``ready`` at 25.29 to 25.30 us and dither 0.051 to 0.056 UI, and
dither_lsb200 read 0.055 UI. Both runs were made on a scratch copy, because
the committed rule checker does not build with this RTL: the bind names
``training.ctle_closed_sync``, which the sequencer no longer has, and the
checker's one-bit rule for the Gray counts fires on the five-bit counters of
``edge_counter``, which move by several edges between reference samples. In
the copy the bind read ``training.ctle_closed`` and that one rule was off.
Four cases then failed on other rules of the checker, on both RTLs alike:
drift_to_rail and dead_link_prbs7 (``failure_justified``, failure 10 from
state 7) and both refused band overrides (``state_graph``, state 1 to 8).
With the planted fault applied to the same copy, 26 of the 31 cases failed.

The loop's second re-timing (its own vote sign, the prepared kp adds and
still check, the shaping with all three residues, the mission reset's
copies) keeps every cycle as well. Each of the 31 case logs of the logic
bench printed the same figures as on the RTL before it, with the rule
checker bound (57 CPU s for the run, 56.3 s user and 4.9 s system). The new
loop and the old one also ran side by side in Verilator for 2,000,000
``clk250`` cycles of random words and edge samples, with Kp, the integral
shift, the bounds, run, hold and the eye check changed every 20,000 cycles,
and every output matched on every cycle after the first. On that first
cycle after reset the loop's own code reads 0 instead of the start code,
because the start code's ring-side copy is still clear, while the port
carries the start code until the loop runs. The same run with the vote-sign
fault applied to the new loop differed on 1,638,996 cycles.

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

A later run of the same bench at tt_025C_1v80 alone, on the loop re-timed
for the mission clock, read a hand-over of 195.9 ppm, a dither of 0.156 UI
(0.178 UI over the whole record), ``lock_us`` 18.15 us and a tolerance of
0.60 UIpp, with a measured LSB of 266 ppm and Kp 3.25. The RTL from before
that change gave the same hand-over and dither in a run on the same day, so
the loop's latency did not move them.

Rule checks
~~~~~~~~~~~

The logic bench also checks the logic's own rules with concurrent
assertions, in two checkers in ``rtl/rx_logic_checks.sv``.
``rx_logic_checks`` is bound into ``rx_logic`` and runs on ``ref_clk``.
``edge_counter_checks`` is bound into each ``edge_counter`` and runs on that
counter's own ``clk250`` edges and reset. Both take everything through their
ports, and ``rtl/rx_logic_bind.sv``, the only file that names the design's
internal signals, connects them. Neither file is in ``rtl/files.f``, so
synthesis and the flow never read them. The bench builds with ``--assert``,
and a case in which an assertion fires is a failed case, whatever its
figures.

``rx_logic_checks`` sees the evidence as the sequencer reads it, after the
status synchronisers, and the CTLE result once the sequencer has taken it.
The state graph, the time-out register of each state and the failure rules
are tables at the top of the checker, so a new state or failure code means a
new table entry. Each failure rule names a code, the states it may come from
and the evidence that allows it, all seen in the cycle before FAILED. A
time-out counts as evidence from the cycle in which the state has lasted its
register's microseconds, less 2 reference cycles.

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
     - FAILED is entered only with a code whose rule allows the state left and whose evidence was there (next table)
   * - state_graph
     - every change of state is a move of the table in Training, and a state outside it is never reached (a move to START is the training's, checked below)
   * - start_on_training
     - ``start`` is high within 2 reference cycles of every training
   * - start_only_after_training
     - ``start`` rises only within 2 reference cycles of a training
   * - start_released
     - ``start`` falls within 260 reference cycles (the longest start hold and a margin)
   * - link_lost_status
     - ``STATUS`` shows lock or data lost exactly while the failure is ``link lost`` (10)
   * - codes_held
     - in READY with loop-hold, ``band``, ``fine`` and ``boost`` do not change from the fourth reference cycle of the hold on
   * - rise_one_bit, fall_one_bit
     - each Gray count changes by at most one bit from one of its own edges to the next, outside the counter's reset

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - code
     - from
     - evidence
   * - 1
     - BAND, FINE
     - the detector's ``no clock``
   * - 1
     - LOCK, CTLE, RELOCK, READY
     - the monitor's ``clock_ok`` low
   * - 2, 4, 6, 8, 9
     - BAND, FINE, LOCK, CTLE, RELOCK in that order
     - the state's own time-out
   * - 3
     - FINE
     - the search's ``fine out of range``
   * - 3
     - LOCK, RELOCK
     - a railed loop at the time-out
   * - 5
     - LOCK, RELOCK
     - ``no data``
   * - 7
     - CTLE
     - the search ended with its eye closed
   * - 7
     - LOCK, RELOCK
     - a bad eye at the time-out
   * - 10
     - READY
     - ``locked`` low or ``no data``
   * - 11
     - START
     - a band override outside bands 3 to 9
   * - 11
     - LOCK, CTLE, RELOCK, READY
     - the clock monitor's too-fast window

START moves to FAILED only with code 11. The sequencer refuses the band in
START's first cycle, so a refused training never releases the ring.

``word_enable_checks`` is bound beside the rule checker on ``clk250``. On
every edge after the mission reset, every copy of ``word_enable`` must equal
the inverse of the gearbox's phase and the vote phase and ``clk125`` must
equal it (``word_enable_agree``), and a copy that disagrees must agree on the
next edge (``word_enable_heals``).

The hold latency of ``codes_held`` was measured. Loop-hold reaches the loop
through its two-flop synchroniser on ``clk250``, and in the five cases that
hold the loop (``loop_hold`` and the four ``hold_with_training`` cases) the
fine code last moved on the third ``clk250`` edge after the hold, which the
checker saw as a change in the second reference cycle of the hold (logic
bench, RTL on the slice model). The worst case in the RTL is later. An
integral step taken on the synchroniser's own edge still runs through the
three-stage choice pipeline, so ``fine`` can move up to the sixth edge. Seven
``clk250`` periods, one of them for the phase of the crossing, fit in four
reference cycles for any period up to 4.5 ns, and the property therefore
starts in the fourth.

The Gray rule is checked on the counter's own edges. The reference side
samples the counts every 8 ns, while a ring of 500 MHz moves the rising-edge
count by 4 in that time, so a sampled count moves several bits at once by
design and a check there fired in every case. What the synchroniser needs is
that each count steps one bit at a time on its own clock, so any sample is a
valid count within one edge of the truth.

``tests/test_assertions.py`` drives the checkers directly from
``tests/cases/rx_logic_checks_driver.sv``. Each property has a sequence that
must fire it and a legal sequence beside it that must not, with the band
bounds tested at bands 3 and 9 (refused in error) against 2 and 10. The legal
Gray sequence also passes each count through a value two bits away that only
the other edge sees, so a check on the wrong edge fires. The same tests run
the real ``edge_counter`` with the bind at an 800 MHz ring and a reset in
mid-count (``tests/cases/edge_counter_driver.sv``), where nothing must fire,
and again with either count's Gray encoding replaced by the binary count,
where that edge's property must fire.

The model has assertions of its own in ``model/ring.sv``: the ring's
frequency stays inside the range of its characterised table, and the codes
it is given stay inside the fine codes that the table declares (0 to 255).
The same tests fire each from ``tests/cases/ring_driver.sv``, with a table
entry broken after loading and with a table that declares codes only up to
200.

The whole logic bench passed all 31 cases with both checkers bound and no
assertion fired. It took 54.5 CPU s (user and system, the Verilator build
included) against 53.7 s with nothing bound, which is within the machine's
spread. The ring's assertions added 1.0 % to the instructions of the model
bench's lock step (8.989 against 8.901 billion under callgrind, on the
synthetic 200 ppm table), and the step printed the same figures.

The ``reset`` command bench (``scripts/kosrin/reset_bench.py``) runs
``rx_logic`` in Icarus with both clocks running and checks all 77 output bits
for X or Z in reset and 1 us after its release. None was unknown, before and
after the sequence changes.
