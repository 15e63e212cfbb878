No room for cascodes with the standard PMOS
===========================================

Seen: the kit's pfet_01v8 has a threshold of 1.05 V at L = 4 um and tt, and needs 1.42 V of VSG
for gm/ID of 5 (``python3 scripts/gmid_tables.py``). At 1.71 V, ss and -40 C, this leaves vg near
0 V and no voltage for a cascode gate.

Fix: every PMOS on vg is pfet_01v8_lvt (0.45 V threshold, 0.91 V VSG at gm/ID of 5 and tt). Its
VT mismatch is 10.9 mV um, three times the nfet's, which weighs on the mismatch rows.
