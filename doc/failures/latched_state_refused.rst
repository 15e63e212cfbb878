A latched state refused instead of measured
===========================================

Seen: with the amplifier's inputs swapped (the planted fault ``tests/faults/swapped_nodes.patch``),
main at tt came to a point with 0.66 of VT ln 8 across R1, every node inside the rails. The post
step refused it as off balance, so the run gave no value and the row did not fail with one.

Cause: every operating point off the core's balance was taken for a state of the equations, found
when a point is solved from nothing. A point inside the rails can be the circuit's own state, and
with positive feedback it is.

Fix: ``benches/checked_op.inc`` solves a point off balance once more, by a transient from a
power-on ramp of every source at the same code (optran with no plain iteration, no stepping and a
20 us ramp), and keeps the first solution in ``replaced.raw``. A point outside the rails, first or
last, is refused as before. A point that the ramp leaves off balance is the circuit's latched state:
the bench goes on, prints its figures, and ``measure.post`` prints the number of points replaced,
the number still off balance and the worst ratio across R1. With the fault, main at tt replaced
all 10 points, every one stayed at 0.656 of VT ln 8, and the outputs read 13.36 uA, an error of
33.2 %. On the circuit as designed no point is replaced.
