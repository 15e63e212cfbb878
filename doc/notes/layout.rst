Core layout
===========

The core is drawn by ``layout/draw_core.py`` with gdstk, and ``make layout`` writes it to
``build/layout/iref_core.gds`` (``make all`` does too). The script takes the segment counts, the
tap and the segment size from ``scripts/make_core.py``, so the drawing follows the netlist. It
draws straight straps only. The straps and via arrays of every current path also go into a
resistor network, from which the script prints the metal and via resistance of each path, and it
stops if a path breaks its rule (see Wiring).

The block is a 10 by 8 PNP array sitting over the middle of one row of 99 res_high_po segments.
R1 and the R3 legs form a group of 17 places at the centre of the row, right under the array,
and the R2 legs fill the row on both sides. A channel of met3 tracks runs under the row. The
bounding box is 329.6 by 100.8 um (33,229 um2), against 391 by 56 um for the first drawing. The
array over the row costs area, but it puts R1 and the R3 legs right under Q1, Q2 and Q3, so
their joins to the PNPs are short.

.. image:: ../figures/iref_core_layout.png

The figure comes from ``make layout-figure`` (``layout/plot_core.py``, KLayout), which shades
each unit and segment body by its role over the outlines of met1 to met5.

Ports
-----

Every port is labelled in the top cell. The label is where a source feeds the node and where the
amplifier or the start-up senses it in an extraction, so each sits where the wiring carries least
of the other branches' currents.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - a
     - met2
     - centre of the plate that joins Q1's four emitters
   * - b
     - met3
     - middle of the b track, halfway between the tops of R1's two strings
   * - c
     - met5
     - middle of the bar over the group's upper heads, halfway between the R3 legs
   * - ta
     - met1
     - the join of R2A at 19 segments above ground
   * - vss
     - met2
     - middle of the strip over the array's bottom row

The substrate is vss, reached through the PNP collector rings. There is no second ground.

PNP array
---------

The array holds 80 units of the kit's ``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40`` at 7.0 um pitch
(69.7 by 55.7 um). The inner 8 by 8 is the first drawing's array: Q1 is the centre 2 by 2 and the
32 Q2 units fill the rest of the inner 6 by 6, so both have their centroid at the array's centre.
Q3 takes the two middle units of the left and right columns of that 8 by 8, and a dummy column
on each side keeps a dummy outside every Q3 unit. Q3's centroid is the array's centre too. The
other 40 units are dummies with emitter, base and collector on vss.

- Base and collector rings carry mcon and a met1 frame, and the frames are joined across the
  gaps, so the array's met1 is vss apart from the emitters.
- A met2 strip over the bottom row reaches the frames through 1200 via1 cuts, and the vss port
  and the vss tracks land on it.
- Every active emitter has 81 via1 cuts to a met2 pad. Q1's four pads sit on one met2 plate.
- Each Q2 pad has 49 via2 cuts to a met3 stripe along its row. A 5.4 um met3 column at each side
  joins the stripes and runs down to R1's e2 end.
- Each Q3 unit stacks pads up to met5 (49 via2, 49 via3, 4 via4 cuts).
- PSDM fills the 0.3 um gaps between units (``doc/failures/pnp_implant_spacing.rst``).

Resistor row
------------

Each segment is poly 2.85 um wide with its POLYRES marker exactly SEGMENT_L long, heads of
2.08 um with four 0.19 by 2.0 um licon slots and 48 mcon cuts under a met1 head, and NPC around
it. One RPM and PSDM rectangle covers the row. Magic names the device
``sky130_fd_pr__res_high_po_2p85`` with l equal to the marker's length.

The group holds R1A, R1B, R3A and R3B on places 0 to 16, with a dummy on place 8, the row's
centre:

.. list-table::
   :header-rows: 1

   * - Place
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - String
     - 1A
     - 1A
     - 1B
     - 1B
     - 1B
     - 3A
     - 3B
     - 3B
     - D
     - 3A
     - 3A
     - 3B
     - 1A
     - 1A
     - 1A
     - 1B
     - 1B

Every string in the group has its centroid on place 8, and R1B and R3B are the mirror images of
R1A and R3A. A string of five or three segments can only centre on a place, not between two,
which is why the middle place is a dummy. Of all mirror-symmetric orders with those centroids,
this one has the shortest joins.

Each side of the group holds 20 segments of each R2 leg, in groups of four (ABBA on the left,
BAAB on the right), so R2A and R2B also share the row's centre. Both legs start at the left end
(a and b), cross under the group and end at the right end (vss). The row ends in a dummy segment
on each side. Dummies have both heads on vss through a met1 strap over their body.

Joins:

- Neighbouring heads of one string are joined on met1 over the whole head.
- In the R2 wings, heads three places apart are joined on a met2 strap in the head band, over the
  other leg's met1 join. Both legs have 19 of each kind, split alike between upper and lower
  heads.
- In the group, and where the R2 legs cross it, a met2 riser (48 via1 and 14 to 28 via2 cuts)
  takes the head down to its own met3 track. The tracks are, from the row outwards: R1A, R1B,
  R3A, R3B, b, a, R2A crossing, R2B crossing.

No join runs on li1.

Wiring
------

The nets run on:

- a: the Q1 plate, a 10 um met4 column over the middle dummy down to the a track, and the a
  track to R3A's end and R2A's top.
- b: one met3 track joining R1's two tops, R3B's end and R2B's top.
- c: a met5 bar over the group's upper heads, stacked down to both R3 starts, with a 4 um met5
  column at each side up to the Q3 units.
- e2: R1's e2 ends (upper heads) stacked up to met3, the two met3 columns and the stripes of the Q2 rows.
- vss: a met3 track over each wing's upper heads from the end dummy to a corner of the array,
  and the strip over the array's bottom row. R2's ends reach it through the right dummy.

The script counts each strap as sheet resistance times length over width, centre to centre, and
each via array as the kit's cut resistance over the number of cuts. It then solves the network
with the segment bodies of one path (2.42 kohm each) and takes the drop at the ports less the
drop with every metal join shorted. R2's two legs are solved together, so their shared return is
counted with both currents, and so are R3's. R1's loop runs from the b port to the 32 Q2
emitters, averaged. Figures of ``python3 layout/draw_core.py`` on commit d896a2f:

.. list-table::
   :header-rows: 1

   * - Path
     - Metal and vias (ohm)
     - Rule (ohm)
   * - R1's loop, b port to the Q2 emitters
     - 3.01
     - 6
   * - R2A, a port to vss port
     - 52.49
     - 97
   * - R2B, b port to vss port
     - 50.55
     - 97
   * - R3A, c port to a port
     - 4.82
     - 7
   * - R3B, c port to b port
     - 4.43
     - 7
   * - Q3, c port to its four emitters
     - 0.29
     - 1

R2A and R2B differ by 1.94 ohm and R3A and R3B by 0.39 ohm, against 9.7 and 0.7 ohm (a tenth of
the rule) in the test. R3's difference is mostly the a column, which carries R3A's current up to
Q1 and has no twin on the b side. R2's is mostly the a track, which is narrower than the b track.

The figures leave out three things. The li1 between the licon slots and the mcon array of a head
is not counted. Each path is solved with its own currents only, so the drop that another branch's
current makes in a shared piece (R2B's current in the b track, for example) is not in it. The
figures are for 27 C, and the metal's temperature coefficient is left to the extraction below.

``tests/test_layout.py`` holds every path to its rule and the pairs to their match, checks the
solver on networks with a known answer, and asserts what LVS can't see: Q1, Q2 and Q3 share a
centroid, and so do R2A and R2B, R1A and R1B, R3A and R3B, with R1 and R3 on R2's centroid. It
also checks the device counts against ``scripts/make_core.py``, the dummies outside Q3 and the
port places.

Checks
------

From ``signoff run signoff/iref_core.toml -j 2`` on commit f77c263 (the drawing of d896a2f), which
ended SIGNOFF PASS:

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
     - match, 179 devices drawn (80 PNPs, 99 segments), dummies dropped
   * - Wiring capacitance
     - Magic, capacitance only
     - 614.6 fF
   * - Planted fault ``open_q2_emitter``
     - LVS
     - caught: four PNPs whose emitters reach no port

The bench ``benches/core.sp`` feeds a and b from ideal sources of one current and c at
238/53.66 of it (the Q3 bias's stacks against a core source's, the 4.435 of the strips before),
and reports the current at which a equals b. Limits are 9 to 14 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (uA)
     - Node a at balance (mV)
   * - tt
     - 10.973
     - 700.8
   * - ss_cold
     - 9.669
     - 816.8
   * - ff_hot
     - 12.768
     - 595.0

Every whole-circuit bench of ``signoff/iref.toml`` runs on the capacitance-only extraction,
through the core's ``layout`` key.

Resistance over temperature
---------------------------

The sign-off extraction has no resistance, so ``make core-rc`` runs the core bench at tt from -40
to 85 C on a resistance-and-capacitance extraction (``layout/iref_core_rc.toml``, a copy of the
core's configuration with ``parasitics = "rc"``, kept out of ``signoff/`` so that CI does not run
it) and then on the capacitance-only one. The commands are::

    signoff sim layout/iref_core_rc.toml core --corner tt --at temp=-40,-15,10,35,60,85 -j 2
    signoff sim signoff/iref_core.toml core --corner tt --at temp=-40,-15,10,35,60,85 -j 2

The RC run was on commit d896a2f and the capacitance-only one on 442dacf, which draws the same
core, both at tt:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - RC (uA)
     - C only (uA)
     - RC against C only
     - First drawing, RC against C only
   * - -40
     - 10.901
     - 10.946
     - -0.411 %
     - -2.403 %
   * - -15
     - 10.918
     - 10.961
     - -0.392 %
     - -2.482 %
   * - 10
     - 10.930
     - 10.971
     - -0.374 %
     - -2.552 %
   * - 35
     - 10.934
     - 10.973
     - -0.355 %
     - -2.625 %
   * - 60
     - 10.928
     - 10.965
     - -0.337 %
     - -2.672 %
   * - 85
     - 10.912
     - 10.948
     - -0.329 %
     - -2.731 %

The last column is the same pair of commands on commit 4687939, the first drawing. The RC
branch's span against the capacitance-only one is 0.082 % over 125 C, 6.6 ppm/C (26 ppm/C on the
first drawing). Both figures miss the bar of 0.3 % and 2 ppm/C as extracted. Each RC point took
about nine minutes of ngspice on this drawing.

The shift does not come from the drawn wiring. Solving the extracted resistor network the way
the script solves its own gives the script's figure for every path plus about 2.6 ohm at every
resistor head and about 24 ohm at every PNP emitter (R2A 261 ohm against 52, R3A 20.5 against
4.8, Q3 6.3 against 0.3). Those sit at the devices' own terminals, in their contacts (the kit's
Magic technology charges 152 ohm a cut of licon on the resistor's poly and 585 ohm a cut on p
diffusion), while the kit's models already hold them in the head resistance of res_high_po and
in the PNP's re (5.38 ohm), rb and rc. A copy of the RC netlist with every
resistor that touches a device terminal set to 1 mohm balances at 10.945 uA at -40 C and
10.947 uA at 85 C, -0.009 % from the capacitance-only core at both ends. That copy also drops the
first strap from each terminal (the met1 joins among them), so a little of the drawn wiring goes
with the contacts. The script puts the whole drawn wiring at 0.05 to 0.07 % of each resistor.
The runs are in ``doc/failures/rc_extraction_device_contacts.rst``.

The extracted wires carry no temperature coefficient, so this record cannot show the metal's
3.2e-3 against the body's 0.514e-3. At the script's 0.05 % of R1 and 0.066 % of R3, that
difference is worth about 1.4 and 1.8 ppm/C on the resistor's value, not simulated.

Not done
--------

- There is no guard ring or substrate tap along the resistor row. Its substrate is tied only
  through the PNP collectors.
- One dummy segment at each end of the row, and none above or below it.
- Antenna and density rules were not run, and no LEF is written.
- The core bench has no mismatch samples.
- The RC record misses its bar of 0.3 % and 2 ppm/C as extracted, for the reason given above.
- The whole circuit (``signoff/iref.toml``) was not run on this drawing.
