Start-up comparator without tail headroom at ss and -40 C
=========================================================

Seen: at ss_cold the injector turned on and off at random once the core ran, and the outputs never
settled.

Cause: the release comparator compared node a (0.85 V at -40 C) with the replica voltage through a
PMOS pair. Node a plus the pair's VSG (0.75 V at ss and -40 C) is 1.6 V, so the 0.2 uA tail had
0.1 V at 1.71 V and carried almost nothing. The comparator's output was then set by leakage.

Fix: the comparator reads tap ta (0.42 V at -40 C), and the replica string is tapped at the same
ratio as the R2 legs, so the comparison is the same one at half the voltage.
