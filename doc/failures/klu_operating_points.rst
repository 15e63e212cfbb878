KLU returned operating points that break Kirchhoff's current law
================================================================

Seen: with the new amplifier at ss_cold, the main bench found code 48 and read 20.51 uA at output A
and 19.02 uA at output B, although both mirrors share vg, the code and every node voltage to within
9 mV. Run again from the same deck without ``.option klu``, the search found code 59 and both
outputs read 19.96 uA. A transient started from the KLU operating point at code 48 computed its own
operating point, and there both outputs read 19.02 uA from the first step. The first circuit's
main bench at ss_cold also moved from code 60 to 59 between two ngspice start-up files.

Cause: every ``op`` of the whole circuit fails plain Newton iteration and goes through gmin
stepping. With KLU, the point that gmin stepping hands back is not a solution of the circuit, and
ngspice does not say so. The sparse solver gives a consistent point at 1.6 times the run time
(35 against 22 s for the main bench at ss_cold).

Fix: every deck that trims on operating points uses ngspice's default sparse solver. Only the
transient decks of ``trim_search`` and ``startup_logic``, whose results come from the transient
itself, keep KLU.
