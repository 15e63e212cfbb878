Curvature leg
=============

Q3 runs at a constant current, so VEB1 - VEB3 carries the VT ln(T) term, and R3 feeds
(VEB1 - VEB3)/R3 into the core. The first choice of R3 and the Q3 ratio came from
``scripts/curvature_sweep.py``, which feeds the core alone from ideal current-controlled sources and
reports the box coefficient before and after the best linear tilt. Its defaults are the present
design. The commands below that name no unit counts were run with one Q1 and one Q3 unit, so
repeating them needs ``--q1-units 1 --q3-units 1``, and ``--r2 33 --ratio 2.5 3.0 3.5 4.0`` where
they name no R2 or ratio.

R3 on node a alone, as first planned, makes the curvature worse. Its current changes the Q1 to Q2
ratio and enters through the logarithm with the wrong sign (case S1). With R1 = 7, R2 = 48 + 46 and
Q3 at 3.3 times a branch, the sweep gives (``python3 scripts/curvature_sweep.py --r3 8 12 --ratio 3.3 --mode a``
and the same with ``--mode both``):

.. list-table::
   :header-rows: 1

   * - R3 (segments), nodes
     - Box (ppm/C)
     - After the best tilt (ppm/C)
   * - 8, node a
     - 375
     - 48.5
   * - 12, node a
     - 335
     - 47.7
   * - 8, both
     - 16.8
     - 14.7

The curvature left after tilt falls as the Q3 ratio rises, because Q3's own current then stays
nearer constant while R3 takes its share. The tilt itself is set by the Q3 ratio, which is
continuous, while R1, R2 and R3 come in whole segments.

We chose R1 = 7, R2 = 48 + 46 and R3 = 8 segments to each node, with Q3 at 3.3 times a branch.
On the whole circuit the trimmed bench gives 16.7 ppm/C at tt, worst of the two trims
(``signoff sim signoff/iref.toml trimmed --corner tt``, run on 2026-12-25 after every source on vg
became 0.84/9 um strips), against 40 ppm/C for the row and 15 ppm/C for the stretch. Before the
strips it gave 27.3 ppm/C. The stretch row is still missed by 1.7 ppm/C.

Long segments
-------------

With every resistor at 2.85/20 um, the contact head falls from 19 % to 4.7 % of a segment, so the
resistors' coefficient rises toward the body's and the zero-TC point moved. The first core of long
segments (R1 as 2 strings of 5, R2 = 33, R3 = 3, Q3 at 3.3 times a branch) gave 114 ppm/C at tt on
the whole circuit. The sweep (``python3 scripts/curvature_sweep.py --r2 37 38 39 40 41 --r3 3 --ratio
4.2 ... 5.6``) put the lowest box after tilt near R3/R2 = 3/39 with Q3 at 4.8 to 5.2 times a
branch:

.. list-table::
   :header-rows: 1

   * - R2, R3 (segments), Q3 ratio
     - Branch at 27 C (uA)
     - Box, ideal sources (ppm/C)
     - After the best tilt (ppm/C)
   * - 39, 3, 4.8
     - 11.09
     - 19.0
     - 16.7
   * - 40, 3, 5.2
     - 10.71
     - 17.8
     - 15.7
   * - 41, 3, 5.6
     - 10.35
     - 16.1
     - 14.9

We chose R2 = 39, R3 = 3 and 130 Q3 strips against 27 for each core source (4.8 times a branch),
which keeps the strips at the first cut's current density, so the mirror ratio and vg stay where
they were. A stronger curvature leg (R3/R2 below 1/13) raises the node gain above the 3.2 %/mV of
the plan. On the whole circuit with the NMOS amplifier and the drawn core the trimmed bench gives
about 26 to 29 ppm/C at tt (``signoff sim signoff/iref.toml trimmed --corner tt --samples 0``, run on
2026-12-25), against 40 ppm/C for the row and 15 for the stretch. The residue is one-sided: the
output peaks near 10 C and falls 0.3 % by 85 C.

Four Q1 units
-------------

With Q1 as four units against 32 Q2 units (:doc:`../failures/q1_single_unit_mismatch`), Q3 is also
four units, so that VEB1 - VEB3 at a given Q3 bias stays as it was. The sweep then put R2 at 40 and
Q3 at 4.4 times a branch (119 strips), with 21.9 ppm/C for ideal sources and a branch of 11.0 uA.
On the whole circuit with the drawn core the trimmed bench gives 26.3 ppm/C at tt (``signoff sim
signoff/iref.toml trimmed --corner tt``, commit 86e6b3e).

Stacked sources
---------------

With every matched source on vg built of stacks of two strips (mirror bases, core sources and the
Q3 bias alike, 238 stacks against 53.66 for each core source), the ratios on vg are counts of one
unit again, and the box fell although R1, R2, R3 and the Q3 ratio stayed. The sweep for ideal
sources still puts the lowest box at R3 = 3 and a ratio near 4.43 (``python3
scripts/curvature_sweep.py --r3 2 3 4 --ratio 4.2 4.43 4.66``, run on commit 7226395):

.. list-table::
   :header-rows: 1

   * - R3 (segments)
     - Q3 ratio 4.20
     - 4.43
     - 4.66
   * - 2
     - 127.8 (18.3)
     - 100.2 (16.3)
     - 73.1 (14.3)
   * - 3
     - 37.9 (21.2)
     - 19.8 (19.7)
     - 31.2 (18.3)
   * - 4
     - 35.2 (26.8)
     - 29.1 (25.9)
     - 41.4 (24.9)

Each cell is the box in ppm/C, with the box after the best tilt in brackets. On the whole circuit
the Q3 bias was then swept by 5 % each way with the trimmed bench at the three corners, 1.71 V and
1.0 V out (``signoff sim signoff/iref.toml trimmed --corner tt,ss_cold,ff_hot --samples 0 --at
vdd=1.71 --at vout=1.0``, on the same commit with Q3_STACKS changed by hand):

.. list-table::
   :header-rows: 1

   * - Q3 stacks
     - tt (ppm/C)
     - ss_cold (ppm/C)
     - ff_hot (ppm/C)
   * - 226
     - 38.9
     - 36.2
     - 40.7
   * - 238
     - 21.7
     - 19.5
     - 23.6
   * - 250
     - 30.9
     - 32.6
     - 30.2

238 stays. It meets the aim of 30 ppm/C or less at the extreme corners, with the trim at 27 C
leaving the residue one-sided as before. The stretch of 15 ppm/C is still missed.
