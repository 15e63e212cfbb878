PSDM gaps between PNP units
===========================

Seen: the first drawing of the core failed the kit's KLayout deck with 40 markers of psdm.1
(PSDM spacing under 0.38 um), all in the PNP array, for example at (13.85, 14) and (31.35, 10.5).
Magic found none of them.

Cause: the kit's ``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40`` carries its collector's PSDM out to the
cell's 6.7 um edge. At 7.0 um pitch the frames of neighbouring units stood 0.3 um apart.

Fix: ``layout/draw_core.py`` fills PSDM in every gap between units, so the frames merge. The
pitch stays at 7.0 um, which keeps the collector taps 0.56 um apart. At 6.7 um they would be
0.26 um apart, under the 0.27 um tap spacing.
