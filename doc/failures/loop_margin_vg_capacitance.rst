Loop margin lost to the matched sources' gates on vg
====================================================

Seen: with the mirror bases, the core sources and the Q3 bias at four times their area, the loop
bench gave 48.8 degrees of phase margin at ff_hot (code 32), against the design aim of 60 and the
limit of 45. The bench, now broken at codes 0, 32 and 63, measured 62.6 to 70.0 pF on vg, against
about 43 pF before (``signoff sim signoff/iref.toml loop --corner tt,ss_cold,ff_hot``).

Cause: the output pole is the output diode's gm over the capacitance on vg, and it fell by about a
third, toward the crossover. The zero of RZ sat where the old output pole had been.

Fix: the output diode takes 64 strips instead of 44 (27 uA, 8.5 uA more supply), which raises the
output pole by half, the compensation at x has 10 fingers instead of 8, and RZ is 36 um long instead
of 30 for the zero on the new output pole. RZ alone at 60 um gave 56 to 63 degrees but 10.9 dB of
gain margin at ss_cold, because the first stage's mirror pole then sits under the gain crossover.
With 12 fingers and RZ of 30 um the margins were 64 degrees and 14.6 dB, but the start-up settled
in 37.4 us against 34.1 us at ss_cold, so 10 fingers were kept. These trials ran on the working tree
of commit 7226395 before it was made, with the pair still at 100/8 um (``loop`` and ``startup
--at ramp=1e-6`` at tt, ss_cold and ff_hot). On commit ba9465c, with the reshaped pair, the
sign-off run gives 62.1 to 68.5 degrees and 12.9 to 20.6 dB over the three corners at codes 0, 32
and 63, and the start-up settles in 29.9 us at worst over mismatch.
