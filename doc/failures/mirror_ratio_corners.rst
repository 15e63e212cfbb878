Trim range short at the extreme corners
=======================================

Seen: at ss and high resistance the untrimmed output was 13.4 % low and at ff and low resistance
18.7 % high at 27 C, a ratio of 1.37 that the trim's 1.37 only just covers, with ss_cold ending on
code 63.

Cause: the fingers were 0.42 um wide. The kit's threshold shift at a corner grows for narrow
devices, so the finger current moved 2.3 % more than the base and core over the corners.

Fix: finger devices of 0.84/19.8 um, two in series for a unit. The spread is now 17.6 to 23.6 uA
at 27 C, and the base was set so that the two extremes need codes 61 and 3, centred on 100000.
The margin is still thin. Mismatch needs about two codes at each end.
