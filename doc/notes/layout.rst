Core layout
===========

The core is drawn by ``layout/draw_core.py`` with gdstk, and ``make layout`` writes it to
``build/layout/iref_core.gds`` (``make all`` does too). The script imports the segment counts,
SEGMENT_W and SEGMENT_L from ``scripts/make_core.py``, so the drawing follows the netlist when the
core is retuned. Only straight straps are drawn, and no router is used.

The block is a PNP array on the left, a lane of vertical met3 lines in the middle, and one row of
res_high_po segments on the right. With R2 at 40 segments a leg, its bounding box is 391.3 by
55.7 um (21,793 um2). The DRC, LVS and wiring figures below were taken with R2 at 33 segments.
The sign-off run checks the present layout.

.. image:: ../figures/iref_core_layout.png

The figure is made from the GDS by KLayout::

    klayout -zz -r layout/plot_core.py -rd gds=build/layout/iref_core.gds -rd png=doc/figures/iref_core_layout.png

Ports
-----

Every port is labelled in the top cell, on the metal that carries it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - a
     - met3
     - lane line of node a (Q1 emitters, R2A, R3A)
   * - b
     - met3
     - lane line of node b (R1, R2B, R3B)
   * - c
     - met3
     - lane line of node c (Q3 emitters, R3A, R3B)
   * - ta
     - met2
     - the R2A junction track at the start-up tap
   * - vss
     - met3
     - lane line of the ground (bases, collectors, R2 ends, dummies)

The substrate is vss, reached through the PNP collector rings. There is no second ground.

PNP array
---------

The array is 8 by 8 units of the kit's ``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40`` at 7.0 um
pitch, 55.7 um square, placed as cell references. Q1 is the 2 by 2 block in the centre and the 32
Q2 units fill the rest of the inner 6 by 6, so both share one centroid. In the outer ring, Q3 takes
the middle four units of the top row, and the other 24 units are dummies with emitter, base and
collector on vss.

- Each unit gets mcon on its base and collector rings and a met1 frame over both. The frames are
  joined on met1 across the gaps, so the whole array's met1 is vss apart from the emitters.
- The Q1 emitters are joined by a met2 ring through their centres. Q1 leaves it on met3 over both
  Q2 rings and drops to met2 in the dummy column on the right.
- The Q2 emitters are joined by two concentric met2 rings through their centres, linked twice on
  each side. The outer ring's right side runs on to the lane as e2.
- The Q3 emitters are joined by a met2 line along the top row, which runs on to the leftmost lane
  line.
- PSDM is filled in the 0.3 um gaps between units (see ``doc/failures/pnp_implant_spacing.rst``).

Resistor row
------------

The row holds 96 segments (82 when R2 was 33) and one dummy at each end, at 3.33 um pitch (0.48 um between poly
edges). Each segment is drawn from the kit's layers:

- poly 2.85 um wide, with the POLYRES marker (66/13) exactly SEGMENT_L long
- heads of 2.08 um at each end, each with four 0.19 by 2.0 um licon slots, li, mcon and met1
- NPC 0.095 um around the poly, and one RPM and PSDM rectangle 0.2 um around the row

Magic recognises the body as xhrpoly (RPM, POLYRES, poly, PSDM and NPC, less the heads) and reports
l as the body length plus 0.16 um. The body stops 0.08 um inside each end of the marker, so the
extracted l equals the marker's length, SEGMENT_L, and w is the poly width. Magic names the device
``sky130_fd_pr__res_high_po_2p85``, the kit's model of that width.

The order along the row spreads every string evenly. Segment k of a string of n sits near
(k + 1/2)/n of the row, and equal places are broken in one fixed order of strings on the left half
and in the reverse order on the right half. The sequence is then mirrored about its middle, and
each string's centroid lies within 0.3 pitch of the row's centre:

.. list-table::
   :header-rows: 1

   * - String
     - Segments
     - Centroid offset (pitch)
   * - R2A, R2B
     - 40 each
     - 0, 0
   * - R1A, R1B
     - 5 each
     - -0.3, +0.3
   * - R3A, R3B
     - 3 each
     - -0.17, +0.17

Series connections alternate between the upper and lower heads. Each string has its own met2 track
in each channel, so its junctions never cross another string's. The nets a, b, c, e2 and vss have
bus tracks in each channel where they have heads, and every bus track ends on its own met3 lane
line. The junction at ta carries the port label, and the matching junction of R2B (tb) has none.

Results
-------

All from the ``signoff run signoff/iref_core.toml`` of the clean-clone CI run of commit fff464c
(2026-12-26), on the core with four Q1 units, which ended SIGNOFF PASS. The wiring capacitance is
from the same check run by hand on commit 86e6b3e, since the layout did not change between them:

.. list-table::
   :header-rows: 1

   * - Check
     - Tool
     - Result
   * - DRC, full rules
     - Magic
     - 0 errors
   * - DRC, the kit's deck on one thread
     - KLayout
     - 0 errors
   * - LVS against ``ip/iref_core.spice``
     - Magic extraction, netgen
     - match, 136 devices (40 PNPs, 96 segments) and 5 ports, dummies dropped
   * - Wiring capacitance
     - Magic, capacitance only
     - 609.4 fF
   * - Planted fault ``open_q2_emitter``
     - lvs
     - caught

The bench ``benches/core.sp`` feeds a and b from ideal sources of one current and c at 119/26.83 of
it, as the source strips do, and sweeps that current. ``core_balance`` is the current where a
equals b, which is the branch current that the loop settles to. Limits are 9 to 14 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (uA)
     - Node a at balance (mV)
   * - tt
     - 10.97
     - 700.8
   * - ss_cold
     - 9.67
     - 816.8
   * - ff_hot
     - 12.77
     - 595.0

Every whole-circuit bench of ``signoff/iref.toml`` runs on this extraction, through the core's
``layout`` key.

Not done
--------

- The row is one line of 98 segments, so the block is 7.0 times as long as it is tall. Folding it
  into two rows would give roughly 230 by 75 um, at the cost of a junction between rows for every
  string.
- There is no guard ring or substrate tap along the resistor row. Its substrate is tied only
  through the PNP collectors, up to 290 um away.
- One dummy segment at each end, and no dummy rows above or below the segments.
- Antenna and density rules were not run, and no LEF is written.
- The core bench has no mismatch samples, and wire resistance is not extracted.
