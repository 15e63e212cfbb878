Trim range short at the extreme corners
=======================================

Seen: at ss and high resistance the untrimmed output was 13.4 % low and at ff and low resistance
18.7 % high at 27 C, a ratio of 1.37 that the trim's 1.37 only just covers, with ss_cold ending on
code 63.

Cause: the fingers were 0.42 um wide. The kit's threshold shift at a corner grows for narrow
devices, so the finger current moved 2.3 % more than the base and core over the corners.

First fix: finger devices of 0.84/19.8 um, two in series for a unit, with the base one wide device.
That left the unit against the base 14 % apart between ff and ss (a ratio of 1.143), and the
trim run at ss_cold still spanned only 14.57 % of its centre, with the largest step at ff_hot
0.511 %.

Fix: every source on vg, base, core branches and Q3 bias alike, is now made of the same 0.84/9 um
strip, typed out by a script, and a unit is two 0.84/18.5 um devices in series. The unit against
the base moves by 1.1 % between ff and ss (0.989). On operating points at 27 C the codes needed are
59.2 at ss and high resistance, 33.1 at tt and 4.6 at ff and low resistance, and one unit is
0.485 to 0.493 % of the range centre. The trim bench (signoff sim, trim, run 2026-12-25) gives a
span of 15.62 % and a largest step of 0.497 % at ss_cold, and 15.20 % and 0.486 % at ff_hot. Both
margins are thin. Mismatch still needs about two codes at each end.
