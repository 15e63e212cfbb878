Contact arrays pushed off grid
==============================

Seen: the first run of the redrawn core failed both DRC decks on every resistor head. KLayout
reported 293 markers of m1.5 (met1 enclosure of mcon on two adjacent edges, 0.06 um) and Magic
586 of met1.5, for example at (1.265, -11.9) on the middle dummy.

Cause: the script centres each array of cuts in its box and then rounds the first cut up to the
5 nm grid, to keep the enclosure on that side. For the head's mcon array the centred position was
exactly 0.080 um from the head's edge, but in floating point it came out a hair above, so it was
rounded up to 0.085 um. The whole array moved right by 5 nm and left 0.055 um of met1 on the
far side.

Fix: ``cut_array`` rounds up only what lies more than a millionth of a grid step above a grid
point. The same helper places every via array in the core, so all of them were moved back.
