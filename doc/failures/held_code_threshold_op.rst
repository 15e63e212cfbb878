Held-code helper with a threshold moved the operating points
============================================================

Seen: with the first version of the T7 helper, whose set bits were ``v(code_in) > vdd/2 ?
v(vdd) : 0``, the best-code deck of ``trim_search`` at tt ended on code 32 instead of 33, and the
run reported a code distance of 1. Run again by hand with a print after each operating point, the
same deck gave code 31, and code 32 read 20.22 uA on the first operating point against 19.94 uA
with the old helper. Every operating point went through gmin and source stepping.

Cause: the threshold makes the helper discontinuous. During source stepping the tester's code
pins and the supply are scaled down, so bits flip on the way, and the operating point lands on
another solution of the circuit. The ``main`` bench at tt, with the same helper, still found 33.
That the circuit has more than one operating point near the trimmed one is an analog matter, which
is left to the core's owners (the start-up's hysteresis is one candidate).

Fix: set bits are ``v(vdd) * v(code_in) / vdd``, which is continuous and scales with the sources
during stepping. The hand-run deck found code 33 at 20.04 uA again, and ``trim_search`` at tt gave a
code distance of 0.

Still open: with this helper the best-code deck of ``trim_search`` at ss_cold ends on code 53 and
reads 20.057 uA there, while the search ends on code 59 at 20.016 uA in the transient. Code 53 lies
six steps, about 3 %, below code 59, so 20.057 uA is a false operating point, and the row reads a
code distance of 6. With the old helper the same deck found 59. The operating points of the circuit
near the trimmed point must be made unique on the analog side. Until then a bench that trims on
operating points can land on another solution whenever the helper changes.
