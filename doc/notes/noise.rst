Noise
=====

The noise bench runs .noise on each output's current into its diode load at 10 kHz, and lists every
device's contribution by block. At tt the output noise is 78.8 pA/rtHz against 15 pA/rtHz
(``signoff sim signoff/iref.toml noise --corner tt``, run on 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Block
     - pA/rtHz at 10 kHz
   * - error amplifier
     - 71.0
   * - core (R1, R2, R3, PNPs)
     - 34.1
   * - core sources and Q3 bias
     - 2.6
   * - output mirror
     - 1.2
   * - cascode bias, start-up, comparator
     - below 0.1

The largest single devices are the amplifier's NMOS loads (48 pA/rtHz each, mostly flicker noise of
72 um2 devices), its input pair (15 pA/rtHz each), Q1's shot noise (7.5 pA/rtHz) and each of the
46 segments of the R2b legs (2.3 pA/rtHz). Every one of them reaches the output through the tap gain
of 6.3 %/mV (see :doc:`tap_gain`), three times the plan's figure.

Attempt 1. We made the loads 40/20 um and the input pair 400/10 um. The noise fell to 53 pA/rtHz,
but the larger gates put a pole at the first-stage mirror, and the loop's margins fell to 45 degrees
and 5.9 dB. We went back to the first sizes. The row stays open. A lower tap gain is the way out,
since it divides every contribution at once.

With the NMOS-input amplifier at the core nodes the row is at 13.2 pA/rtHz at tt, of which the
amplifier gives 8.2 (see :doc:`amplifier`).

Amplifier at the nodes, drawn core
----------------------------------

With the NMOS pair at the core's nodes, the core of long segments (R2 = 39, Q3 at 4.8 times a branch)
and the drawn core's extraction, the noise bench gives 14.95 pA/rtHz at tt against 15
(``signoff sim signoff/iref.toml noise --corner tt``, run on 2026-12-25 with the sparse solver). By
block at output A: core 11.2, amplifier 9.4, core sources 2.8, mirror 1.2, cascode bias 0.1. The row
is met, with 0.3 % of margin. The lower branch current of the retuned core (11.1 against 13.3 uA)
raised the core's share from the 9.9 pA/rtHz that the amplifier's note gives for the first core of
long segments. The architecture's next attempt, a weaker curvature leg, would trade box coefficient
for node gain and noise.

Four Q1 units
-------------

With Q1 as four units against 32, R2 = 40 and Q3 at 4.4 times a branch, the noise bench gives
14.23 pA/rtHz at tt (``signoff sim signoff/iref.toml noise --corner tt``, commit 86e6b3e, drawn
core). By block at output A: core 10.0, amplifier 9.6, core sources 2.8, mirror 1.2, cascode bias
0.1. The core's share fell from 11.2 because Q1's noise is now spread over four units, and the
amplifier's rose from 9.4 with the node gain (3.45 against 3.40 %/mV). The margin is 5 %.
