Wiring model lost in rounding
=============================

Seen: the first wiring figures of the redrawn core were 21954 and 58371 ohm for the two R2 legs
and 505 ohm for R1's loop, where a count of squares and cuts by hand gave about 50 and 3 ohm.

Cause: the script took each path's wiring as its drop with the drawn metal less its drop with the
metal made 1e9 times better. With metal at about 1e10 S against 4e-4 S for a segment body, the
second nodal solve was so badly conditioned that its rounding error was kilohms.

Fix: the second solve now merges every node that metal joins into one node, so it holds only the
bodies and needs no extreme value. The layout tests check the solver on networks with a known
answer (straps and cuts in series, two strings in parallel, a shared return, sinks along a bus).
