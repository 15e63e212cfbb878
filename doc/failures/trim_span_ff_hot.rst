Trim range short at ff_hot after the base was re-centred
========================================================

Seen: in the sign-off run on a clean clone, half of the trim range at ff_hot was 14.98 % of its
centre, against at least 15 %. It had been 15.2 % on the first core.

Cause: the mirror's base grew by 0.66 of a strip to re-centre the codes on the new core (codes 3 and
60 at the extreme corners). The fingers were then a smaller share of the range's centre.

Fix: each unit's two devices are 18.33 um long instead of 18.5 um, so a unit is 0.9 % larger. The trim
bench gives 15.32, 15.52 and 15.10 % of half range and 0.488, 0.494 and 0.483 % of largest step at tt,
ss_cold and ff_hot (``signoff sim signoff/iref.toml trim --samples 0``, run on 2026-12-25). Both rows
are now met with less than 0.1 % of margin, because the resistor corners alone use nearly the whole
range.
