Start-up operating point solved with the ramp's 0 V
===================================================

Seen: the first mismatch run of the startup bench with its final values checked against an
operating point (commit d210dfe, ``signoff sim signoff/iref.toml startup --corner
tt,ss_cold,ff_hot --samples 10``) failed sample 8 at ss_cold on both ramps. In the operating point
at -40 C and 1.71 V the check found diode_b at 0.121 V with vdd at 4.3e-8 V.

Cause: that point failed gmin and source stepping and was finished by the power-on transient of
``benches/settled_op.inc``. That transient takes each source's transient function at 0 s, and the
supply source carried its ramp, whose value at 0 s is 0 V. The point was therefore solved with no
supply at all. The operating points of the trim, at 27 C and 1.8 V, had the same exposure, but all
of them had been finished by gmin stepping, and nothing checked them before.

Fix: the supply source is DC only while the operating points are solved, and the bench puts the
ramp on with alter just before the transient. The nominal ramps read exactly as before (ss_cold
25.25, 20.00 and 0 us, 19.983 uA). On commit 41fd978 all 60 mismatch runs pass, and sample 8 at
ss_cold ends 0.122 % from its operating point, against 0.0011 % or less for the other samples. That
point is still finished by the power-on transient, and in it the comparator, with enable low,
draws 138 uA more from the supply than in the ramp's final state. It is inside the 0.2 % band, and
we have not found out which of the two differences moves the output.
