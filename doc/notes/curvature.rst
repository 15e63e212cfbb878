Curvature leg
=============

Q3 runs at a constant current, so VEB1 - VEB3 carries the VT ln(T) term, and R3 feeds
(VEB1 - VEB3)/R3 into the core. The first choice of R3 and the Q3 ratio came from
``scripts/curvature_sweep.py``, which feeds the core alone from ideal current-controlled sources and
reports the box coefficient before and after the best linear tilt.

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
