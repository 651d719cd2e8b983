Design notes
============

Each note records a design failure met while building the slice, with its
cause and the fix that went in. Figures name the run that showed them.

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

Lane bench
----------

The edge samplers decide ahead of the clock's crossing
   The first behavioural lane placed tap 1's crossings on the clock's zero
   crossing and closed with no errors, yet all 156 votes were early. A latch
   decides on its input a little before the clock crosses, and a clean eye
   has a narrow crossing spread, so any such lead puts every vote on one
   side and the phase can't be placed. The pilot now sweeps tap 1's
   crossings across the clock at one per cent off rate and reads the tap 1
   and tap 3 samplers' decisions, and the main run places the crossings
   where the votes turn.
