Off finger switches leaking at ff and 85 C
==========================================

Seen: at ff_hot the trimmed output rose by 11 % from -40 to 85 C (box 855 ppm/C), while the core
alone, fed by ideal sources, stayed within 22 ppm/C at the same corner. The search ended on code 0
with output A still 8.8 % high.

Cause: the finger switches were pfet_01v8_lvt, 0.84/0.35 um. Off, with 0.5 V across them, each
leaked 11 nA at ff and 27 C and 34 nA at ff and 85 C, a third of a unit. At code 0 the 64 off
switches put 2 uA into the output (the output to core ratio at code 0 went from 1.319 at 27 C to
1.412 at 85 C in hand-run operating points at ff and low resistance).

Fix: every series switch on a source (the fingers', the base's and the core sources') is a standard
pfet_01v8, 0.5 um long, all at the same current for their width. The ratio at code 0 is now 1.2743
at 27 C and 1.2742 at 85 C at ff. The standard device drops a few tens of mV more at ss and -40 C,
which all sources share, so the sources' VSD there is 0.375 V.
