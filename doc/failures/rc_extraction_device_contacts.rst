RC extraction charges the devices' own contacts
===============================================

Seen: on the redrawn core, whose wiring the layout script puts at 0.05 to 0.07 % of each
resistor, ``make core-rc`` still gave a branch 0.411 % low at -40 C and 0.329 % low at 85 C
against the capacitance-only extraction (commits d896a2f and 442dacf, one drawing), which misses
the bar of 0.3 % and 2 ppm/C.

Cause: Magic's resistance extraction puts resistors inside the devices' terminals. Solved like the
script's own network, the extracted one gives every path the script's figure plus about 2.6 ohm
at each resistor head and about 24 ohm at each PNP emitter. The first is the licon slots of the
head, which the kit's Magic technology file charges 152 ohm a cut (``contact pc,xpc``). The second
is the emitter's diffusion contacts in the kit's PNP cell, at 585 ohm a cut (``contact pdc``). The kit's models already hold both: res_high_po's head resistance is part of the segment,
and the W3p40L3p40 card has re = 5.38, rb = 73.32 and rc = 100 ohm. So the extraction counts them
twice.

Runs, all at tt with the core bench:

- The RC netlist of that run with every resistor that touches a device terminal set to 1 mohm:
  10.945 uA at -40 C and 10.947 uA at 85 C, against 10.946 and 10.948 uA capacitance only
  (-0.009 % at both ends). The same netlist unchanged gave 10.901 and 10.912 uA, as in the
  record, with the sweep narrowed to 10.6 to 11.2 uA.
- The schematic with a resistor added at each head or each emitter, to see which moves what:
  2.6 ohm at every head, -0.228 % at -40 and 85 C; 24 ohm at each Q1 emitter, +0.155 and
  +0.100 %; at each Q2 emitter, 0.000 and -0.046 %; at each Q3 emitter, -0.183 and -0.192 %.
  These do not add up to the record's trend with temperature. The bases and collectors, which
  the extraction also charges (10 to 68 ohm from a ring terminal to the vss port), were not run
  apart.

These ran outside the project's configurations, on copies in a scratch folder, and are not a make
target.

Fix: none in the drawing. The contacts belong to the kit's PNP cell and to the head that the
res_high_po model describes; more licon than the head's four slots would change the device that
the model was fitted to. The record in the layout note keeps the figures as extracted, with this
reason.
