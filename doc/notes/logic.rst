Trim logic testbenches
======================

The trim logic (``rtl/iref_trim.sv``) is checked in Icarus by two testbenches, which the ``logic``
command bench of ``signoff/iref.toml`` compiles from the project's ``rtl/`` and runs in turn. It
prints four figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Meaning
   * - failures
     - ``benches/iref_trim_tb.sv``
     - failed checks; the specification's row allows none
   * - checks
     - ``benches/iref_trim_tb.sv``
     - checks that ran
   * - unknown_outputs
     - ``benches/iref_trim_reset_tb.sv``
     - output bits found unknown, summed over every sample; the row allows none
   * - reset_samples
     - ``benches/iref_trim_reset_tb.sv``
     - samples taken from the first reset on

The bench exits non-zero, and the row has no value, when a testbench does not compile, ends with an
error, runs past its time limit, prints no count or a garbled one, or ran no check or sample. Each
testbench ends with an error of its own if it reaches its simulated time limit. The counts are read
by ``measure/logic.py``, whose cases are in ``tests/test_logic.py``.

Self-checking testbench
-----------------------

The logic runs against a model of output A and the comparator, and every output is compared with a
pin-level reference (``benches/iref_trim_reference.sv``) just after each clock edge and each
reset. The reference follows the architecture's trim and test mode, written as one step counter of
four clocks a bit rather than the RTL's phase and trial registers.

Output A is the die's centre current times 1 + 0.26 % x (finger weights + rounding finger - 64.5),
so code 64 with the rounding finger on gives the centre. Each die is drawn from a fixed seed:

.. list-table::
   :header-rows: 1

   * - Term
     - Draw
   * - centre
     - 20 uA x (1 + uniform -16 to +22 %) x (1 + normal 0.38 %)
   * - gain of every finger against the base
     - normal 0.5 %
   * - own weight error of a finger of n units (the rounding finger as n = 0.5)
     - normal 1.4 % / sqrt(n)

A unit of the 7-bit code is about half the area of the 6-bit code's unit, so a one-unit finger's own
error grows by about the square root of two (1 % before). This keeps the carry's error at its
absolute size, as the architecture has it: the MSB of 64 units is off by 0.028 % of the centre
(1 sigma), as the 6-bit MSB was. The corners move the untrimmed current from -12.2 to +17.3 %, and
the codes cover -16.6 to +16.4 % of the centre, so the draw runs about 2 % past both ends and some
dies need a code outside 0 to 127. The drawn dies have steps from 0.146 to 0.369 % of their centre,
wider at both ends than the 0.26 % nominal step with its 3 sigma of 0.35 %, so the logic is tried
on worse dies than the trim row passes.

The comparator is transparent while latch is high, and its output is unknown then. When the latch
closes it takes the sign of output A against 20.0 uA, provided the pin was released one clock or
more after the last change of code or round and integrated for 7.5 us or more. Otherwise it stays
unknown, which reaches the code at the sampling edge. Within 25 nA of the tester the answer
alternates between 0 and 1, so runs repeat and both answers occur.

The step is 45 to 62 nA over the range, so the 25 nA resolution is about half a step and most
searches take one answer inside it. The 6-bit testbench rested on every step being wider than two
resolutions, which left at most one answer of a search inside the resolution. That no longer holds,
and the testbench checks the premise that the one-code claim needs instead. A search ends on code c
only if the trial equal to c (the one that set c's lowest set bit) was answered low and the trial
c + 1 was answered high. With every answer inside the resolution free to go either way, the codes
that meet both conditions are the codes a search can reach. For every drawn die, each reachable
code must lie within one code of the best, and each search must end on a reachable code.

Each search is checked for:

- the trial codes, round, reset, latch, steer and done at every edge, against the reference
- latch low, and closed for half a clock or more, at every edge that takes decision
- done 28 clocks after the edge that takes start, within 150 us of start
- the code that exact decisions lead to, when no decision fell inside the resolution
- a code that its answers can reach, and within one of the best code (output A with the rounding
  finger nearest 20.0 uA), in every case

The cases:

- start raised before the clock runs: rst_n pulsed with clk stopped, test_mode raised, start
  raised, then clk started. start_q resets high, so the first edge sees no rise. After 32 clocks
  no search has run, done is low and the code is 1000000, which the testbench requires.
- the tester's sequence with clk running: rst_n low, test_mode raised, rst_n released, start low
  for exactly one rising edge, then raised. The search must run and end with done high.
- start in normal mode, start held high through reset and through test-mode entry, and start
  rising with test mode
- the best code 0.1 step above and below 20 uA at codes 0, 1, 32, 63, 64, 65, 126 and 127, on equal
  steps. With an ideal comparator the search must end on that code exactly, where a search without
  the rounding finger ends one low. With the 25 nA comparator the trial 0.4 step from the tester
  lies inside the resolution, so two further searches must take opposite answers and end on that
  code and its neighbour (the code itself at the two ends of the range)
- a trial code at -15, 0 and +15 nA from the tester at codes 1, 32, 63, 64, 96 and 127, each run
  twice; the two searches must take opposite answers and end on that code and the one below. At
  +-20 nA the trial one code away would also lie inside the resolution at the top of the range.
- 256 dies over the corners and mismatch, of which 15 end at code 0 and 15 at code 127
- load in normal mode and in test mode (clearing done), test mode dropped after a search (code and
  done kept), start and load on one edge in either mode
- a restart at every clock of a search from the second on, each restarted search then finished
  or abandoned by dropping test mode, which must restore the code from before the first start
- test mode dropped at every clock of a search, load at every clock of a search (ignored), and an
  asynchronous reset at every clock, at 0.1, 2.4, 2.6 or 4.9 us after the falling edge
- 4000 clocks of pins at random from a fixed seed (test mode, start, load, code_in, the die and
  now and then an asynchronous reset), against the reference

Reset test
----------

Five copies of the logic power up with every input unknown, low, high, or at one of two
alternating patterns. rst_n then falls while every other input keeps its power-up level, and four
clock edges follow in reset. The inputs are then driven to defined levels, rst_n rises, and the
copies go through a load, a search, and a second search that is restarted and then dropped with
test mode. An asynchronous reset falls while the latch is open, and a last search runs to its end. Every output bit of every copy is
sampled 1 ns after each edge of its clock and of rst_n, from its first reset on.

The test sees outputs only. Icarus takes an unknown condition of an ``if`` as false, so a register
left out of the reset that feeds only a condition does not show. Removing the reset of start_q from
a copy of the RTL still gave 0 unknown outputs here. The self-checking testbench therefore reads
start_q inside the design right after the first reset, because the start-before-clock case rests
on it. On copies of the RTL of commit 2ffc895, run by hand, the removed reset gave 1 failure (that
check), and a reset of start_q to 0 gave 2156.

Results
-------

``signoff sim signoff/iref.toml logic --out /tmp/logic_sim`` on commit 2ffc895:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0 of 43938 checks
   * - unknown_outputs
     - 0 in 1108 samples
   * - sampling edges
     - 3345
   * - answers inside the resolution
     - 166 low, 167 high
   * - drawn dies' steps
     - 0.146 to 0.369 % of the centre
   * - dies at code 0 and at code 127
     - 15 and 15

Both rows, logic_bench and logic_reset, are met. The 6-bit testbench ran 65523 checks, most of
them the premise on every step of every die (63 a die), which the reachable codes replaced.

Planted fault
-------------

``tests/faults/search_clears_lower_bit.patch`` makes a decision of 1 clear the bit below the one
under trial. It applies to the 7-bit RTL unchanged. It is a [[fault]] of ``signoff/iref.toml`` with
``fails = "spec:logic_bench"``. On that configuration ``signoff run --only faults`` first runs every
row without the fault, which is the whole sign-off, so the fault was tried on a configuration that
holds only the logic bench and this fault under the same limits file, written to
``build/logic_faults.toml`` and not kept:

.. code-block:: toml

   include = "signoff/iref.limits.toml"

   [[bench]]
   name = "logic"
   command = "python3 -m measure.logic"
   no_corners = "an RTL simulation of the trim logic around a model of output A, on which no corner bears"

   [[fault]]
   patch = "tests/faults/search_clears_lower_bit.patch"
   fails = "spec:logic_bench"

``signoff run build/logic_faults.toml --only faults -j 2`` on commit 2ffc895 passed the faults
check: with the fault, logic_bench read 20910 failures, which signoff counted as caught.
``signoff sim signoff/iref.toml logic`` on a copy of the same commit with the patch applied gave
the same 20910 failures in 44203 checks, and logic_reset stayed met.
