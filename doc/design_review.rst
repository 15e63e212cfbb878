Design review cases
===================

The plan was reviewed before the first circuit, and a second review of the plan and the
specification followed. A third review read the first circuit, and a fourth the plan with the
amplifier at the core's nodes (cases T1 to T11). Both worked by reading and arithmetic, so every case below was then run on
the circuit. A fifth review read the circuit with the drawn core and ran single benches, a 100-sample
mismatch run and a resistance extraction, and one more review read its revision of the plan (cases
T12 to T22). A review of the built circuit, once every row of the specification was met, read the
circuit, benches, model, logic and drawn core and ran short benches and mismatch runs of its own
(cases T23 to T28). Cases T6 and T7 come from the third review, which read the first whole circuit and
its benches. The table keeps each case with its severity, the fix, the run that covers it and where
it stands. "Open" cases are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Amplifier offset, R2a to R2b ratio and source ratio act on the output through the tap gain,
       and 1 mV (1 sigma) at the taps overruns the trim range.
     - high
     - Input pair of 1000 um2 each, low-gm load, R2 legs 2 um wide, unit of 0.495 %, reset code
       centred on the extreme corners. The tap gain is 6.3 %/mV, not the 2 to 3.5 %/mV of the plan.
     - ``sensitivity`` bench (tap gain), ``accuracy_mismatch`` rows, see
       :doc:`notes/tap_gain`, and the model's 1000-die yield counting dies at the first or last code
       (:doc:`notes/model`)
     - fixed by the change of T1, node gain 3.45 %/mV with four Q1 units. accuracy_mismatch is
       met, see T1. The yield holds every die at the corners and crossings, with the core sources
       re-centred for the crossings (:doc:`failures/trim_range_crossing`).
   * - R2
     - Core sources without cascodes move with the supply, 2 to 5 %/V.
     - high
     - Every source on vg behind a cascode from vcas, except the cascode bias's own reference.
     - ``line`` bench prints each source's VSD at 1.71 and 1.89 V
     - met at ss_cold
   * - R3
     - Curvature budgeted from the wrong PNP (XTI of 5.0, not 1.1).
     - high
     - Q3 at 3.3 times a branch, R3 of 8 segments to each node, chosen by a sweep.
     - ``trimmed`` bench at tt (box_ppm), :doc:`notes/curvature`
     - met, see the README for the box of the final run
   * - R4
     - Noise budget left out the R2 and R3 legs.
     - high
     - Per-device listing in the ``noise`` bench. The amplifier's load and the tap resistors
       dominate, see :doc:`notes/noise`.
     - ``noise`` bench, device files ``noise_a_devices.txt``; the model's noise by source
       (:doc:`notes/model`)
     - met, see the README for the final run
   * - R5
     - A truncating search ends up to one step low.
     - high
     - Half-unit finger, off in output A during the search, on in normal mode.
     - ``trim_search`` at every corner (code_distance, error_pct), logic testbench cases 0.1 step
       above and below 20 uA at eight codes (:doc:`notes/logic`)
     - met, code distance 0 at every corner; the logic bench ends on that code in every case
   * - R6
     - An injector into node a can't start an amplifier biased from vg.
     - high
     - The injector sinks from vg.
     - ``startup`` bench at every corner and ramp, :doc:`notes/startup`
     - met. A mismatch sample at ss_cold kept its own injector off until the comparator's
       deliberate offset went from 10 to 36 mV (:doc:`failures/startup_comparator_offset`).
   * - R7
     - A release on a vg threshold can fall inside the dead zone.
     - high
     - Release on a current ratio with hysteresis (tap ta against a replica of the branch current
       in a tapped resistor string), weak injector.
     - ``startup_*_mismatch`` rows, ``preset`` bench (1 uA and 2.5 uA presets)
     - met at every corner with mismatch
   * - R8
     - VDD never crosses 1.71 V at ss_cold, and a failed measure keeps its old value.
     - high
     - The reference instant is the source's crossing, ramp x 1.71 / vdd. The post script fails
       on any figure it can't measure.
     - ``startup`` prints reference_us; ``tests/test_measure.py`` and ``tests/test_post.py``
       cases that never cross or never settle
     - met
   * - R9
     - Matching output B to A loads vg heavily.
     - medium
     - Output sources at gm/ID of about 5; loop measured with both mirrors.
     - ``loop`` rows at every corner, b_minus_a_pct in ``trimmed``
     - met (loop)
   * - S1
     - R3 on node a alone adds to the curvature, so no R3 meets 40 ppm/C.
     - high
     - R3 goes to both nodes. A sweep of the core closed by ideal sources gave 47 to 49 ppm/C
       after the best tilt with R3 on node a alone and 13 to 20 ppm/C with R3 on both.
     - :doc:`notes/curvature`, ``trimmed`` bench
     - fixed
   * - S2
     - The tap resistors' own noise exceeds the noise limit through the tap gain.
     - high
     - None yet. The core contributes 34 pA/rtHz and the amplifier 71 pA/rtHz at tt.
     - ``noise`` bench
     - open
   * - S3
     - The accuracy rows use the ideal code, so a search error can ship parts outside 1.5 %.
     - medium
     - The trim's error is budgeted at 45 nA, the tester's 20 nA and the comparator's 25 nA. The
       ``trimmed`` bench trims each part to 20 uA less and more 45 nA and reports the worse result,
       and ``trim_search`` reports the outputs at the code that the logic found.
     - ``trimmed`` (accuracy rows), ``trim_search`` (error_pct)
     - fixed
   * - S4
     - The test-pin capacitance is unspecified but sets the comparator's resolution.
     - medium
     - The test pin's total capacitance, pad, cable and tester included, is limited to 100 pF.
       ``trim_search`` runs at 100 pF, and the comparator resolved 25 nA at 10 and 100 pF at the
       three corners in its block runs.
     - ``trim_search`` at every corner
     - fixed
   * - T1
     - The contact heads of 2 by 4 um res_high_po segments put 0.70 mV (1 sigma) between the taps, at a
       tap gain of 6.35 %/mV.
     - high
     - The amplifier reads nodes a and b with an NMOS pair. Every core resistor is res_high_po
       2.85/20 um (head 4.7 % of a segment), R1 is 2 strings of 5 segments (570 um2).
     - ``breakdown`` bench (:doc:`notes/mismatch`), ``sensitivity`` bench, ``accuracy_mismatch``
     - fixed. The breakdown of the first circuit put the resistors at 37 % of the untrimmed
       variance, bodies and heads alike. On the new circuit they give 0.16 % (1 sigma) of an
       untrimmed 0.65 %, and the lvt sources and mirrors 84 %. Node gain 3.0 %/mV at tt. On the
       extracted core one sample in 20 then read up to 1.85 % from Q1's single-unit IS and XTI
       draw (:doc:`failures/q1_single_unit_mismatch`). With Q1 as four units against 32 the
       untrimmed spread is 0.535 % and accuracy_mismatch is met at every corner, see the README.
   * - T2
     - The contact head has no temperature coefficient in the kit's model.
     - medium
     - Long segments, head 4.7 % of a segment.
     - ``trimmed`` at tt (box_ppm), :doc:`notes/curvature`
     - fixed, see the note for the box
   * - T3
     - The box error after a trim at 27 C is one-sided.
     - high
     - The whole span is budgeted. The trimmed bench prints the deviation at every temperature
       point.
     - ``trimmed`` at every corner
     - covered by the rows
   * - T4
     - The re-centred core's branch current and supply did not close.
     - high
     - Branch current 11.0 uA at R2 = 40 segments, four Q1 units, Q3 at 4.4 times a branch.
     - ``current`` at tt, ``core`` bench of the drawn core
     - met, 174.2 uA at tt (CI run of fff464c)
   * - T5
     - Noise budget above 15 pA/rtHz at its own tap gain.
     - high
     - Inputs at the nodes, NMOS pair of 8000 um2 a side at 16 uA.
     - ``noise`` at tt
     - met with little margin, see :doc:`notes/amplifier`
   * - T8
     - A 2000 um2 nfet_01v8 pair misses the noise budget.
     - high
     - Pair of 8000 um2 a side. Its input noise is 13.2 nV/rtHz against 10.
     - ``amp_noise`` and ``noise`` at tt
     - the whole-circuit row is met, the amplifier's own target is not
   * - T9
     - The stated amplifier sizes miss its offset line, and lvt output sources match to 0.27 %.
     - high
     - Pair of 8000 um2, lvt loads of 3900 um2 (the kit's pfet_01v8 needs 1.42 V of VSG for gm/ID 5,
       which leaves no room at 1.71 V). The sources on vg stay lvt for the same reason, so output
       B against A is unchanged.
     - ``amp_offset`` with 20 samples (0.065 mV at tt), ``trimmed`` b_minus_a_pct
     - amplifier fixed. B against A is 0.12 to 0.28 % (1 sigma) from the lvt mirror sources in
       the runs so far. Stacked sources of four times the area halved it but tilted the output
       (:doc:`failures/q1_single_unit_mismatch`), so they were not kept. accuracy_mismatch is met
       at every corner with the present sources. Closed.
   * - T10
     - vg carries about twice the capacitance that the compensation was designed for.
     - high
     - Compensation at x for the measured 33 to 41 pF on vg.
     - ``loop`` at every corner, codes 0 and 63 run by hand
     - met, 57 to 62 degrees and 12 to 18 dB
   * - T11
     - The start-up's sense had no safe home once the taps were gone.
     - medium
     - Leg a keeps its tap ta for the sense alone, leg b the same tap unconnected.
     - ``startup`` rows at every corner
     - met on the nominal ramps; the mismatch rows in the sign-off run
   * - T6
     - Latch rose on entry to the compare phase, and decision was sampled at the rising edge that
       ended it, the same edge that dropped latch, so the flip-flop sampled a transparent latch.
       The co-simulation wrapper holds the last known level of a mid-rail input, so no run could
       show it.
     - medium
     - Latch rises on the rising edge that enters the compare phase and falls on the falling edge
       half a clock later. Decision is sampled on the next rising edge, so the latch has been
       closed for half a clock (2.5 us). The pin now integrates for 7.5 us, from reset release to
       latch close, instead of 10 us. Four clock cycles a bit, the reset code and the rounding by
       the half finger are unchanged.
     - ``trim_search`` fails when decision is between 0.3 and 0.7 of VDD at a sampling edge
       (``tests/test_trim_search.py``); the logic testbench checks that latch has been low for
       half a clock at every sampling edge (``benches/iref_trim_tb.sv``, :doc:`notes/logic`)
     - fixed in the logic. The search ends on the best code at tt and ff_hot, and at 20.016 uA at
       ss_cold, where the best-code deck lands on a false operating point (see
       :doc:`failures/held_code_threshold_op`). The comparator's 25 nA block runs are not
       repeated at 7.5 us.
   * - T7
     - The helper that stands for the register drove the code at full level from 0 s, and so did
       the bridges of the logic's d_cosim netlist. No run powered the logic up through a ramp.
     - medium
     - ``benches/held_code.spice`` drives a set bit at the vdd pin, and
       ``ip/iref_trim_logic.spice`` buffers every output with two kit inverters on the vdd pin.
       The ``startup_logic`` run ramps the supply with the logic in d_cosim and rst_n low,
       releases rst_n and loads the part's code.
     - ``startup_logic`` at tt, ss_cold and ff_hot, see :doc:`notes/startup_register`;
       ``main``, ``trim`` and ``startup`` at tt with the new helper
     - fixed, both outputs within 1 % of final 1.2 us after the load at worst (ff_hot)
   * - T12
     - Output B against output A is 0.26 % (1 sigma) from the 302 um2 lvt mirror base, twice the
       budget, and CI's 20 seeds read it low.
     - high
     - Every matched source on vg (mirror bases, core sources A and B, Q3 bias) is built of stacks
       of two 0.84/9 um strips in series, at four times the area for the same current: bases of
       1237 um2, core sources of 811 um2. The loop is compensated again for 62.6 to 70.9 pF on vg.
     - 100 samples of the ``breakdown`` bench with ``scripts/mirror_shares.py``
       (:doc:`notes/mismatch`), ``accuracy_mismatch``, the 100-sample trimmed run at ss_cold
     - met. B - A is 0.220 % (1 sigma, 100 samples) on the old mirrors and 0.144 % on the stacked
       bases. The 0.119 % of the earlier note is a set of 20 samples in which the two bases'
       draws correlate at 0.72.
   * - T13
     - Wire resistance adds 4 % to R1 and R3, with metal's coefficient, and the sign-off extraction
       is capacitance only.
     - high
     - Core redrawn: R1 and the R3 legs as one common-centroid group at the centre of the row under
       the PNP array, joins on met1 and met2, nodes on met3 to met5 with via arrays. The layout
       script prints each path's wiring from its own geometry: 3.0 ohm in R1's loop, 52.5 and
       50.6 ohm in the R2 legs, 4.8 and 4.4 ohm in the R3 legs, 0.29 ohm in Q3's emitter path.
     - ``tests/test_layout.py`` (paths within 0.1 % of each resistor, centroids), ``make core-rc``
       (:doc:`notes/layout`)
     - wiring fixed. The RC extraction still reads the branch 0.33 to 0.41 % low and 6.6 ppm/C of
       drift against 0.3 % and 2 ppm/C, because it charges the devices' own contacts, which the
       kit's models already hold (:doc:`failures/rc_extraction_device_contacts`). Open, listed in
       ``signoff/pending``.
   * - T14
     - res_xhigh_po in the start-up gives a false operating point above the supply with the 1 Tohm
       shunt, and only the trimmed bench refuses such a point.
     - medium
     - XRI is three res_high_po segments of 0.35 by 370 um (1.1 Mohm). Every bench that reports
       from operating points of the whole circuit writes them to ``points.raw``, and
       ``measure.post`` refuses a node outside -0.1 V to vdd + 0.1 V or a core off VT ln 8 across
       R1, naming the bench, point, node and value.
     - ``tests/test_post.py`` refusal cases; every bench's ``checked_points`` figure
     - fixed. The false point could not be reproduced on this revision (30 breakdown samples of
       seed 5 with res_xhigh_po put back all solved balanced), so the refusal is covered by the
       tests. The check also refuses the planted swapped-nodes fault's unbalanced point, which
       signoff then counts as no catch (listed in ``signoff/pending``).
   * - T15
     - The start-up rows can't see a final value a few percent off.
     - medium
     - The startup bench solves the operating point at the same code, supply and temperature
       before the ramp, and the post fails when a final output (the mean of the last 10 us) is
       more than 0.2 % from it, or when the injector does not turn on and off exactly once.
     - startup rows; ``tests/test_post.py`` cases 1 % off (fails) and 0.1 % off (passes)
     - met. The once-only check found a double release after the cascodes grew
       (:doc:`failures/startup_double_release`), now fixed.
   * - T16
     - At ff_hot the Q3 bias strips keep 28 mV above VDSAT and the amplifier's tail 33 mV.
     - medium
     - Input pair reshaped at equal area to 40 x 100/2 um a side (88 mV less VGS at ff_hot). The
       sources' cascodes run at half the mirror cascode's current density. The line bench prints
       every source's, cascode's and the tail's VDS - VDSAT.
     - ``line`` at ss_cold and ff_hot
     - met, see the README for the margins of the final run
   * - T17
     - The wire loads between the core and the other blocks were gone from the top level.
     - low
     - Estimates on a and b (20 fF) and on ta and c (10 fF) in ``ip/iref_top.spice``.
     - loop and startup rows
     - fixed
   * - T18
     - Smaller points: margins at ff_hot, the box of the samples, code_select's floor(), one via
       grounding the array, Q3 on the array's edge, placement that LVS can't see, the layout PNG.
     - low
     - code_select reads the code against a unit source that source stepping scales alike. The
       array's frames reach vss through 1200 via1 cuts. Q3 is two units on each side of a 10 by 8
       array with a dummy column outside. The layout test asserts the centroids. The PNG colours
       units and segments by role with a legend.
     - ``main`` and ``trim`` (unchanged figures), ``tests/test_layout.py``, ``loop`` at codes 0,
       32 and 63
     - fixed. The samples' box is in :doc:`notes/mismatch`.
   * - T19
     - 100 mV above VDSAT can't hold in the mirrors at 1.71 V with the output at 1.0 V.
     - high
     - Mirror cascode 192/1.5 um (VDSAT near 0.12 V), steering switches 32/0.35 um, the cascode
       bias diode 0.8 um wide so that vcas gives the cascode the room the stack does not need.
     - accuracy rows at 0.2 and 1.0 V, the line bench's margins
     - met, the nominal die moves 0.012 to 0.071 % from 0.2 to 1.0 V at 1.71 V over the three
       processes at -40 and 85 C (:doc:`failures/mirror_compression_stacked`)
   * - T20
     - The accuracy sum used a fixed term below the measured one.
     - high
     - Compression and the box at the extreme corners held down (T19, the stacked sources), B - A
       at 0.15 %.
     - accuracy rows, the 100-sample trimmed run at ss_cold, 1.71 V, 1.0 V out
       (:doc:`notes/mismatch`), the model's 1000-die yield (:doc:`notes/model`)
     - met, see the notes
   * - T21
     - The loop with the enlarged sources on vg falls under 45 degrees.
     - high
     - Output diode of 64 strips (27 uA), compensation of 10 fingers and RZ of 36 um, the zero on
       the output pole. The loop bench breaks the loop at codes 0, 32 and 63 and prints vg's
       capacitance from its AC run.
     - ``loop`` at every corner
     - met, see the README
   * - T22
     - The wiring rule missed joins, R2 and Q3's emitter path.
     - medium
     - Joins on met1 over full contact arrays, the amplifier's inputs at Q1's emitter plate and
       midway between R1's tops, every path of R1, R2, R3 and Q3 held to its limit.
     - ``tests/test_layout.py``
     - met
   * - T23
     - The trim step was judged on the nominal die alone (0.4936 to 0.4948 %), and 18 to 19 of 20
       mismatch samples exceeded 0.5 % at the 31 to 32 carry.
     - high
     - 7-bit code: the half finger became bit 0, a quarter-unit rounding finger keeps the search on
       the nearest code, unit 5.6 % larger. The trim bench takes all 128 codes on the nominal die and
       the seven kinds of carry over samples. trim_step is judged over 20 samples at every corner.
     - ``trim`` at every corner with 20 samples, ``tests/test_measure.py`` and
       ``tests/test_post.py`` (carry figures), :doc:`failures/trim_step_mismatch`
     - met, largest step over 20 samples a corner 0.334 % (ss_cold, sample 10), half range 16.49 %
       or more (clean-clone CI run of 5ebf4c9)
   * - T24
     - Supply current held only on the nominal die at tt (191.7 uA), and the cascode bias ran its
       diode at four times its reference only to pull vcas down at power-up.
     - medium
     - The cascode bias's diode and its NMOS mirror back to one times the 2.5 uA reference, at the same
       current density, so vcas keeps its voltage. A 0.42/1 um nfet_01v8 in the start-up, gated by
       the injector, pulls vcas down while the injector runs and carries 3 pA or less once it has
       released (:doc:`failures/vcas_pulldown_strong`).
     - ``current`` at tt (with the first and last codes), ``startup`` over mismatch at every corner
       and ramp
     - met, 184.3 uA at tt against 191.7 uA before (aim 185 uA), the pull-down off at 0.08 pA (tt)
       and 3.1 pA (ff_hot); start-up within 28.9 us over 10 samples a corner and both ramps, one
       injector turn-on and release in every run (clean-clone CI run of 5ebf4c9); supply at every
       corner and end code in the datasheet
   * - T25
     - A latched state inside the rails (swapped amplifier inputs) was refused as off balance, so the
       planted fault gave no value.
     - high
     - A point off balance is solved again from a power-on ramp at the same code; a point that stays
       off balance is measured and counted, a point outside the rails is still refused.
     - the ``swapped_nodes`` fault on main_typical, ``tests/test_post.py`` (both branches and a
       first solution outside the rails), :doc:`failures/latched_state_refused`
     - met, with the fault main at tt replaces all 10 points, each stays at 0.657 of VT ln 8, and
       the outputs read 13.41 uA, 32.9 % (``signoff sim`` on a patched copy of a90d004); the fault
       left ``signoff/pending``
   * - T26
     - A start raised before the clock runs is no edge, so the search silently did not run, and the
       datasheet's procedure allowed it.
     - high
     - The datasheet's procedure runs clk from the first step, holds start low for one rising edge
       after rst_n rises in test mode, checks done before reading code_out, and gives the inputs'
       timing window and the screen of parts at the first or last code. The logic bench runs the
       start-before-clock case and checks the outcome that the RTL defines (no search, done low,
       code 1000000).
     - ``logic`` bench, :doc:`notes/logic`, the datasheet
     - met, 0 failures in 43938 checks with the start-before-clock case and the tester's sequence
       (:doc:`notes/logic`)
   * - T27
     - The 6-bit range left the nominal die at code 1.86 and 61.9 at the two crossings, and 57 of
       1000 model dies needed a code past the end.
     - medium
     - 7-bit range of 16.5 % each way, centred so that the crossings' codes (7 and 121 at 27 C,
       1.8 V) lie 4.1 and 4.6 sigma of their own untrimmed spread inside the ends; the tester
       screens parts at the first or last code.
     - :doc:`notes/mismatch` (crossings, 100 samples each), ``make yield`` counting the dies at the
       end codes (:doc:`notes/model`)
     - met, no die of 1000 ends at code 0 or 127 at any corner or crossing, every die within 1.5 %
       (worst 1.112 % where slow transistors meet low resistance, ``make yield`` on 6e1f238)
   * - T28
     - The model's lvt spread was scaled by a typed-in 0.706, figures typed into it came from older
       circuits, and Q2's shot noise was injected across R1.
     - medium
     - The sources run holds copies of the sources and outputs with 1 mV more threshold on one strip
       position each, and the amplifier run a copy per transistor, so the model takes measured
       sensitivities (0.67 to 0.74 of gm/ID). Every typed-in scale and figure went, each device's
       draw comes from the kit's own expression at its size, and Q2's shot noise sits at e2.
     - ``model`` bench, ``make yield``, ``tests/test_model.py``
     - met, agreement 0.033 to 0.047 % at the three corners, noise 13.60 against the bench's 13.70
       pA/rtHz at tt (:doc:`notes/model`, :doc:`failures/model_threshold_sensitivity`)
