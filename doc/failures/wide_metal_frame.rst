Wide-metal spacing at the PNP frames
====================================

Seen: the first drawing of the core also gave 4 markers of met1.3a (spacing of metal within
0.28 um of wide metal) in Magic's full DRC, and they stayed after the implant fix. They sat at the
upper corners of the frame opening of the Q2 unit below Q3, for example at (15.165, 8.905) and
(19.535, 8.905). KLayout found nothing there.

Cause: the dummy units had a solid met1 square over emitter, base and collector. Magic counts metal
of 3 um or more as wide and applies met1.3a to everything within 0.28 um of it, which took in the
frame corners next to the dummies. Redrawing the active frames as four rectangles, in place of one
polygon with a hole, did not change the markers.

Fix: every unit now has the same frame with an opening, and a dummy's emitter joins its frame
through a 0.7 um met1 bridge. No met1 in the array is 3 um wide or more apart from the kit's own
emitter plate, and Magic reports no error.
