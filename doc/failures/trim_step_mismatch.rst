Trim step over 0.5 % with mismatch
==================================

Seen: the trim bench judged the largest step on the nominal die alone, 0.4936 % at tt and 0.4948 %
at ss_cold against 0.5 %. With the kit's mismatch, 18 to 19 of 20 samples went past 0.5 % at tt and
ss_cold (up to 0.588 %), always at the 31 to 32 carry, where 32 units replace 31 and a half.

Cause: one unit finger varies by about 0.6 % (1 sigma), so a carry that swaps one large finger for
all the smaller ones moves by about 0.03 % of the range's centre (1 sigma), and the nominal step
left 0.006 % of room.

Fix: a 7-bit code. The half finger became bit 0, so a step is about 0.26 %, and a rounding finger
of a quarter unit keeps the search ending on the nearest code. The carry's error keeps its absolute
size, so the largest step over samples stays far below 0.5 %. The trim bench takes all 128 codes on
the nominal die and, over the row's 20 samples, the seven kinds of carry and the last code, because
a binary code has no other steps.
