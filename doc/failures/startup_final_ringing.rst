Start-up final value read off a ringing step
============================================

Seen: the startup bench at ss_cold read a final output of 19.953 uA on the 30 us ramp, against
19.983 uA on the 1 us and 1 ms ramps at the same code, supply and temperature (commit c005c67,
``signoff sim signoff/iref.toml startup --corner tt,ss_cold,ff_hot --samples 0``). The same bench
on commit 4687939 read 19.996 uA on that ramp. Once the final values are compared with the
operating point at 0.2 %, a difference of 0.15 % from the integration alone is too close to that
limit.

Cause: trapezoidal integration rings from one time step to the next on a settled run. Over the
last 10 us of the 30 us ramp at ss_cold, i(va) alternated between 19.9535 and 20.0121 uA on steps
of 150 ns, and node a between two values 0.4 uV apart, while vg and vdd stayed constant to six
digits. The last sample, which was the final value, falls on either side of the ringing. Their
mean, 19.9828 uA, is the operating point's value.

Fix: the final value is the time average of the last 10 us of the run (``measure.post``). The
settle band is taken about that average. With it every nominal ramp at tt, ss_cold and ff_hot ends
within 1e-7 % of the operating point (``signoff sim signoff/iref.toml startup --corner
tt,ss_cold,ff_hot --samples 10``, commit 41fd978). The integration method is unchanged, so the
transients and settle times stay as they were.
