Largest trim step above 0.5 %
=============================

Seen: the trim bench at tt gave a largest step of 0.504 %, then 0.519 % with switches made in
proportion to each finger's current, always at the 15 to 16 and 31 to 32 transitions.

Cause: each finger shared one switch. A narrow switch has a higher threshold for its width, so the
one-unit finger dropped more VSD than the 16-unit finger and gave 1 % less current per unit.

Fix: every unit has its own switch of the unit's width (0.84 um), so all units are alike. The
largest step is 0.486 % at tt (``signoff sim signoff/iref.toml trim --corner tt``).
