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

Status: open, listed with accuracy_mismatch. The next attempt is Q1 as four units against 32
(sigma halved at the same 8:1 ratio), which needs a new PNP array in the drawing and the core's
resistors and curvature leg set again, and larger mirror base sources for B against A.

A first sweep of the core alone with four Q1 units and 32 Q2 units (``python3
scripts/curvature_sweep.py --q1-units 4 ...``) shows what the next attempt must set again. At the
present R1, R2, R3 and Q3 ratio the branch current falls from 11.1 to 8.1 uA, because VEB1 is
about 36 mV lower, and the box becomes 548 ppm/C before the best tilt. Near 11 uA, R1 = 5, R2 = 33
and R3 = 5 segments with Q3 at 4.8 times a branch leave 0.6 ppm/C after the best tilt, so the
curvature can be met, but the tilt must come back through R1 and R2. A wider sweep with R1 of 5 to
8 segments in 2 or 3 parallel strings, R2 of 30 to 38, R3 of 4 to 6 and Q3 at 3.5 to 6 times a
branch found no point near 11 uA with a box below 280 ppm/C, so R1 and R2 must be scaled together,
and the mirror's base and the start-up's replica follow them.

