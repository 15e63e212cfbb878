Output sink copied from vg
==========================

Seen: the first NMOS-input amplifier had a gain margin of -0.95 dB at tt and -0.72 dB at ff_hot,
a DC loop gain of only 18 dB, and at ss_cold a loop phase of 180 degrees at 10 Hz (positive
feedback) in the loop bench.

Cause: its second stage, a PMOS from x, pushed current into the output, and an NMOS copy of vg sank
the second stage's and the diode's current together. That sink grows with vg's VSG 1.2 times as fast
as the diode does, so seen from vg it was positive feedback with a gain above one, and it was faster
than the core's path.

Fix: the second stage's current reaches the output through an NMOS mirror (N7, N8), and nothing
copied from vg acts on the output node. The DC loop gain is now 51 to 55 dB.
