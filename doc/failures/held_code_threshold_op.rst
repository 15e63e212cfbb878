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
during stepping. The hand-run deck found code 33 at 20.04 uA again.
