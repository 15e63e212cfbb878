One mismatch sample outside the accuracy limit
==============================================

Seen: in the CI run of commit 9a1f7e8, on the extracted core, 19 of the 20 samples of
accuracy_mismatch stayed within 1.22 % at tt, ss_cold and ff_hot and both supplies, but sample 16
read 1.69 to 1.85 % at every corner. Its output A rises by about 1 % from -40 to 85 C after the trim
at 27 C (box 95 to 110 ppm/C), and its output B sits 0.72 % below A, so B is 1.85 % low at -40 C
at ff_hot and 1.89 V. In ``signoff sim`` on the schematic core the same sample read 1.26 to 1.41 %,
because the extracted core's devices come in another order and draw other values.

Cause: we ran the sample's deck at code 34 and tt with one device group's mismatch on at a time, as
the breakdown bench does, and then with the PNP mismatch on single devices. Against the part
without mismatch, from -40 to 85 C:

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Change of slope, -40 to 85 C (%)
     - Offset at 27 C (%)
   * - every group
     - +1.28
     - -1.07
   * - PNPs
     - +0.84
     - +0.23
   * - Q1 alone
     - +0.83
     - +0.22
   * - Q3 alone
     - below 0.02
     - below 0.02
   * - pfet_01v8_lvt
     - +0.40
     - -0.80
   * - resistors, nfet_01v8, pfet_01v8, gate oxide, one group at a time
     - 0.03 or less
     - 0.3 or less

With the BF draws zeroed the slope stays, and with the IS draws zeroed it goes, so the cause is
Q1's IS draw. The kit's PNP model moves XTI with the same draw (xti = 5 (1 + mm_is)), so a unit's
VEB gets an error of the form VT ln(T/Tnom) as well as a constant one. Q1 is a single unit, so its
draw is not averaged, and the amplifier reads it directly at the nodes, where 1 mV moves the output
by 3.0 %. About 0.17 mV at each end of the range gives the 0.83 % of slope, and a trim at one
temperature can't remove it. The lvt mirror sources add the 0.72 % between the outputs (0.28 %,
1 sigma).

Fix: Q1 is four units against 32 Q2 units in the middle of an 8 by 8 array, which halves Q1's draw
and keeps the ratio at 8:1 (attempt 3).

A first sweep of the core alone with four Q1 units and 32 Q2 units (``python3
scripts/curvature_sweep.py --q1-units 4 --q3-units 1 ...``) shows what the next attempt must set again. At the
present R1, R2, R3 and Q3 ratio the branch current falls from 11.1 to 8.1 uA, because VEB1 is
about 36 mV lower, and the box becomes 548 ppm/C before the best tilt. Near 11 uA, R1 = 5, R2 = 33
and R3 = 5 segments with Q3 at 4.8 times a branch leave 0.6 ppm/C after the best tilt, so the
curvature can be met, but the tilt must come back through R1 and R2. A wider sweep with R1 of 5 to
8 segments in 2 or 3 parallel strings, R2 of 30 to 38, R3 of 4 to 6 and Q3 at 3.5 to 6 times a
branch found no point near 11 uA with a box below 280 ppm/C, so R1 and R2 must be scaled together,
and the mirror's base and the start-up's replica follow them.


Four units of Q3 at Q3's present bias keep VEB1 - VEB3 where it was, since Q1's density and Q3's
both fall by four. Only the VEB term of the branch current then moves (VEB1 about 36 mV lower), and
the sweep (``python3 scripts/curvature_sweep.py --q1-units 4 --q3-units 4 --r2 39 40 41 42 43 44
--r3 3 --ratio 4.8`` and a second one with Q3 at 4.4 to 5.2 times a branch) gives, at R1 unchanged:

.. list-table::
   :header-rows: 1

   * - R2, R3 (segments), Q3 ratio
     - Branch at 27 C (uA)
     - Box, ideal sources (ppm/C)
     - After the best tilt (ppm/C)
   * - 39, 3, 4.8 (one Q1 unit, before)
     - 11.09
     - 19.0
     - 16.7
   * - 41, 3, 4.8
     - 10.62
     - 20.0
     - 18.7
   * - 40, 3, 4.4
     - 11.00
     - 21.9
     - 19.9

We took R2 = 40 and 119 Q3 strips (4.4 times a branch), which keeps the branch within 1 % of the
old one, so the mirror stays as it is. The trimmed bench with mismatch (``signoff sim`` of the
trimmed bench at each corner, 40 mismatch runs each, on a scratch copy of ``signoff/iref.toml``
without the core's layout key, so on the schematic core, 2026-12-26) then gave:

.. list-table::
   :header-rows: 1

   * - Variant
     - accuracy_mismatch, worst at tt, ss_cold, ff_hot (%)
     - B - A, sigma (%)
     - tempco at tt (ppm/C)
   * - four Q1 units
     - 0.89, 1.06, 1.01
     - 0.21
     - 26.3
   * - four Q1 units, mirror base and core sources as stacked strips (four times the area)
     - 0.95, 1.01, 0.95
     - 0.15
     - 39.1

The larger sources halved the base's part of B against A, but stacked strips in the mirror base and
core sources against plain strips in the Q3 bias moved the slope of the output by about -60 ppm/C,
which left tempco 0.9 ppm/C inside its limit, and they add about 25 pF on vg. We kept the sources as
they were. On the drawn and extracted core (``signoff sim signoff/iref.toml trimmed --corner tt``,
commit 86e6b3e) accuracy_mismatch reads at most 0.998 % over 40 runs, with tempco 26.3 ppm/C, noise
14.23 pA/rtHz (14.97 before, Q1's own noise falls with four units) and the node gain 3.45 %/mV (3.40
before). The figures at every corner are in the README's table, from the final CI run.

The branch of 11.0 uA against 11.09 moved the codes that the corners need by about one code: the
CI run of 9d44b1f trimmed ss_cold to 61 and ff_hot to 5, and 7 of the 40 codes of ss_cold's
mismatch runs ended at 63. Each core source is now 26 strips and a part strip of 0.83 (two
devices in series), which scales both outputs up by 0.6 % without moving the trim's span or step.
The main bench then picks 60 at ss_cold, 4 at ff_hot and 33 at tt (``signoff sim signoff/iref.toml
main --corner CORNER --samples 0``), and trim_span and trim_step read 15.10 % and 0.495 % as
before.

In the clean-clone CI run of fff464c, on the extracted core, accuracy_mismatch reads at most
1.25 % over its 120 runs at tt, ss_cold and ff_hot.

Status: closed by attempt 3.
