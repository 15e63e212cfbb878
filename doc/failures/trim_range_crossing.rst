Dies at code 63 where fast transistors meet high resistance
===========================================================

Seen: the model's yield run (``make yield``) on commit 1d41c15 trimmed 1000 dies at each corner and
crossing. Every die of tt, ss_cold and ff_hot held 1.5 %. At the crossing of fast transistors with
high resistance (ff, 85 C, 1.71 V), 553 of 1000 dies ended at code 63 and 2 read 1.54 and 1.63 %,
because a die that needs more than the last code keeps the remainder as error. At the other end, ss
with low resistance, 3 dies ended at code 0 and every die held 1.5 %.

Cause: the reset code was centred on the specification's two extreme corners, whose mean codes
were 59.9 and 4.1. The crossings need 62.4 and 2.4, so the range's top had 0.6 of a code of room
and its bottom 2.4, against an untrimmed spread of 0.36 to 0.48 % (about one code, 1 sigma).

Fix: each core source is 52 stacks and a part stack of 1.42 (53.42 in all, against 53.66), which
raises every output by 0.30 % at the same code and moves the codes down by 0.6. The yield run on
the changed circuit: 276 dies at code 63 and 29 at code 0 at the two crossings, every one of the
1000 within 1.5 % at all five (worst 1.32 % at ff with high resistance), and ss_cold and ff_hot
end on codes 56 to 62 and 1 to 6. A part stack of 0.42 would have needed strips 21.4 um long, past
the kit's longest pfet_01v8_lvt bin, so a whole stack was taken out instead. 6 bits at 0.5 % a step
can't give both crossings three codes of room: they lie 30.3 % apart untrimmed, and 63 steps of
0.5 % cover 31.5 %.
