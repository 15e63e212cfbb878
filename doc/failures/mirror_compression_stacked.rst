Mirror output compressed at 85 C once the base was stacked
==========================================================

Seen: with the mirror base rebuilt as 81.84 stacks of two strips, the output of the nominal die at
1.71 V fell by 0.75 % between 0.2 and 1.0 V out at ff and 85 C (0.30 % at tt and 85 C), against
0.1 % or less. The stack's upper strip sat 2 mV below its VDSAT and the cascode 0.10 V below its own.
These are operating points of a copy of the breakdown bench that prints the mirror devices' VDS and
VDSAT, at 1.71 V, -40 and 85 C and code 32, run while commit 7226395 was made, before its cascode
change.

Cause: 0.71 V must hold the stack (VDSAT 0.34 V in its upper strip plus 0.13 V across the lower one
at ff and 85 C), the always-on switch, the cascode (16/1 um, VDSAT 0.23 V) and the steering switch
(4/0.35 um, 64 mV). The stack needs as much room as the single strips did, and nothing was left
for the cascode when the strips heat up.

Fix: the cascode is 256/2 um, for a VDSAT near 0.11 V and twice the gain of a 1 um device, and the
steering switches are 32/0.35 um (15 mV). The cascode bias diode MD went from 0.6 to 0.8 um wide,
which moves vcas up and gives the cascode the room that the stack does not need (at 1 um the stack
was left 45 mV above its VDSAT and the output moved 0.15 %). The core sources' and Q3's cascodes
run at half the mirror cascode's current density, so their stacks keep 100 mV or more above VDSAT
at ss_cold and ff_hot. The output now moves 0.009 to 0.061 % between 0.2 and 1.0 V at 1.71 V over
the three processes at -40 and 85 C.
