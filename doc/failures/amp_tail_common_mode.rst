Tail current as a signal through the load mirror
================================================

Seen: with the output sink fixed, the loop bench still gave 4.6 degrees of phase margin at tt. The
first stage's phase at 107 kHz was 35 degrees behind an integrator's.

Cause: the tail is a copy of vg, so a signal on vg is a common-mode current in both halves of the
pair, 75 uS times vg a side against 60 uS times vg of wanted signal. Above the load mirror's pole
(about 200 kHz, 46 pF of load gate) the mirror no longer cancels it at x, and it arrived with the
sign of positive feedback.

Fix: a res_high_po low-pass on the tail's gate. At about 30 kHz it raised the phase margin to 46
degrees at tt, and with the compensation zero to 58 to 63 degrees. That corner held the tail back in
the start-up (40.6 us to settle at ff_hot), so the filter now sits near 60 kHz, which settles in 30 us
and costs 2 to 5 degrees.
