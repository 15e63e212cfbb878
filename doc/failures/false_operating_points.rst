Operating points off the circuit's own state
============================================

Seen: with the drawn core, the trimmed bench at tt, 1.71 V and outputs at 0.2 V reported 28.5 %.
Its untrimmed sweep at code 32 read 21.42 uA at -40 C, while an operating point at the same code and
temperature read 19.95 uA. In the 21.42 uA state nodes a and b were equal to 1 uV but the voltage
across R1 was 47.4 mV, not the 41.8 mV of VT ln 8, so it was not a state of a balanced core. Later,
with fresh operating points per temperature, the run at tt, 1.71 V and outputs at 1.0 V still read
20.46 uA at -40 C and code 32 (2.30 %), and the same point solved in another order read 19.97 uA.

Cause: every operating point of the whole circuit fails plain Newton iteration from its initial
guess. Most are finished by gmin stepping. When gmin stepping and source stepping both fail,
ngspice finishes the point with a transient from power-on, and by default that transient lasts
10 us in steps of 100 ns. The reference needs up to 32 us to start and settle, so the point it
returned was a snapshot of the start-up. The run log of the 2.30 % point shows exactly this
sequence ("Transient op started") at -40 C, and no other point of that run used it.

A second effect hid the first. Under the sign-off's HSPICE-compatible mode (ngbehavior=hsa) every
point of a DC sweep went through gmin stepping from scratch, and a DC sweep of temp gave outputs
that wandered by 0.2 % between neighbouring points and differed by 0.1 % from an operating point at
the same temperature. The earlier DC temperature sweeps were therefore not walks from a solved
neighbour, as we had assumed.

Fix: every bench lets the transient that finishes a failed operating point run for 2 ms in steps of
1 us (``benches/settled_op.inc``). The same deck as the 2.30 % run then read 0.75 %, with the point
at -23.25 C finished by the transient and correct. The trimmed bench takes one operating point per
temperature and no DC sweep of temp, and writes the ratio of the voltage across R1 to VT ln 8 beside
the outputs, so that ``measure.post`` refuses a point outside 1.016 plus or minus 3 % or a jump of
more than 1 % between neighbours. The re-solve from 27 C that the bench used to make is gone, since
it never recovered a point. With these changes, accuracy and accuracy_mismatch were met at tt,
ss_cold and ff_hot on the schematic core (``signoff sim signoff/iref.toml trimmed --corner CORNER``,
commit 112c521). On the extracted core one sample still misses accuracy_mismatch, for a reason of
the circuit's own (:doc:`q1_single_unit_mismatch`).

Later still: in the CI run of 3445060 the trim bench read a largest step of 0.504 % at ss_cold.
Code 30 had been finished by the power-on transient and sat 0.011 % low, while codes finished by
gmin stepping lay on a straight line. With a gmin of 1e-15 S every code is finished by gmin
stepping and the largest step is 0.494 %, so the trim bench sets it. We tried the same gmin in
every bench, and the trimmed bench then found a point at 10 C, ff_hot, sample 20, with 4.7 times
VT ln 8 across R1, which the post-processing refused. The lower gmin therefore stays in the trim
bench alone.

With four Q1 units on the extracted core the same check caught another false point: at tt, 1.89 V,
outputs at 1.0 V and -15 C, gmin stepping ended with 5.36 times VT ln 8 across R1, outputs of
122 uA and vg at 0.40 V. In that state the start-up's inject node sat at 2.97 V, 1.08 V above the
supply, which no device of the circuit can drive, so it is an artefact of solving from nothing and
not a state that the circuit can reach. A transient started from it stays there, since it is an
equilibrium of the equations. The same deck run without the sign-off's ``.spiceinit`` found the
balanced state. Every bench that solves operating points of the whole circuit now includes
``benches/running_state.inc``, a ``.nodeset`` of inject at 0 V, the value it has in a running
reference. It only sets where the iterations start. The point then converged to the balanced state
(19.98 uA, 1.012 of VT ln 8), and the post-processing's band and jump checks stay as they were.

The design review found one more (case T14): a sample of the breakdown bench at tt (seed 50030)
solved to out_a at 102.9 uA with inject at 2.83 V, above the supply. The start-up's lag-lead
resistor was res_xhigh_po, whose voltage term turns the body resistance negative above about
1.3 kV, and the 1 Tohm shunt on every node lets the solver reach that. Only the trimmed bench
refused such a point, and only by ptat.

Fix, in two parts:

- The resistor is three res_high_po segments of 0.35 by 370 um in series (1.1 Mohm, the value that
  res_xhigh_po had), so no device of the start-up has such a term.
- Every operating point that a bench reports or picks its code from is solved through
  ``benches/checked_op.inc``, which writes every node voltage and ptat to ``points.raw``. The line
  bench writes its supply sweep the same way. ``measure.post`` refuses the run if a node of the
  circuit lies outside -0.1 V to vdd + 0.1 V of its own point, or ptat outside 1.016 plus or minus
  3 %, and names the bench, the point, the node and its value. The tester's code pins and the
  run-parameter sources are the bench's own and are not checked. A missing file or vector fails.
  This holds for main, trimmed, line, trim, noise, loop, current, startup, breakdown and
  sensitivity, and for the best-code decks of trim_search and startup_logic. Preset reports from
  transients only.

We could not bring the T14 point back on this revision. In a copy of the netlists and benches of
commit d210dfe with res_xhigh_po put back, the breakdown bench at tt with seed 5 (samples 50001 to
50030) solved every sample to the balanced state, with all mismatch groups on and with each group
alone, with and without the nodeset of inject, and main did the same with the nodeset at 2.83 V
(``signoff sim signoff/iref.toml breakdown --corner tt --at group=0,1,2,3,4,5,6,7 --samples 30
--seed 5``). The refusals are therefore covered by the cases in ``tests/test_post.py`` (a node
above vdd + 0.1 V, one below -0.1 V, ptat off the band, a point judged against its own supply in
a sweep, and the passing case), whose inputs are in ``tests/cases/points_*.txt``.
