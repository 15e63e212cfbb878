iref: trimmed 2 x 20 uA bandgap current reference
==================================================

iref sources two matched 20.0 uA currents, out_a and out_b, for the bias mirrors of column ADCs on
SKY130. A curvature-compensated Banba bandgap core sets the current from the PNP's VEB and VT ln 8,
and a third PNP at constant current cancels VEB's VT ln(T) term. One trim at 27 C sets both outputs
through a shared 7-bit code. In test mode an on-chip successive-approximation search finds the code
against a tester's precision sink on the test pin, and the code is read back on code_out.

- Each output within 1.5 % of 20.0 uA from -40 to 85 C and 1.71 to 1.89 V after one trim at 27 C
- 7-bit trim of about 0.26 % a step over 16.5 % each side of the range's centre, with a
  half-step rounding finger so that the search ends on the nearest code
- Output noise below 15 pA/rtHz at 10 kHz, supply current below 200 uA
- Drawn core of 329.6 by 100.8 um (PNP array in common centroid over interleaved resistor strings)

Figures are marked by source: **X** from simulation of the whole circuit with the drawn core's
extraction (capacitance only) and every other block a schematic, **M** from the model
(``doc/notes/model.rst``), fitted to block simulations at the same corner, **L** from the logic's
RTL simulation or its routed block. The corners are tt (1.8 V, 27 C), ss_cold (slow transistors,
1.71 V, -40 C, high resistance) and ff_hot (fast transistors, 1.89 V, 85 C, low resistance).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - out_a, out_b
     - output
     - 20.0 uA sourced into an NMOS diode load, 0.2 to 1.0 V
   * - test
     - output
     - output A in test mode, into the tester's sink
   * - clk
     - input
     - trim logic clock, 200 kHz during a search
   * - rst_n
     - input
     - asynchronous reset, active low, sets the code to 1000000
   * - test_mode
     - input
     - high routes output A to the test pin and allows a search
   * - start
     - input
     - a rising edge in test mode starts a search
   * - code_in[6:0], load
     - input
     - code written to the register at a rising clock edge while load is high and no search runs
   * - code_out[6:0]
     - output
     - the register's code
   * - done
     - output
     - high when a search has ended, cleared by a new start or a load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Output voltage, each output
     - 0.2 to 1.0 V
   * - Test pin capacitance, pad, cable and tester included
     - 100 pF at most
   * - Tester sink on the test pin
     - 20.0 uA within 20 nA, output resistance 1 Gohm or more
   * - clk during a search
     - 200 kHz, 50 % duty cycle (the comparator's latch closes on the falling edge)

Electrical characteristics
--------------------------

Figures from the CI run of ``.ci/run`` on a clean clone of commit 5ebf4c9, on 2026-12-26 (1117 s on
8 cores), worst over the three corners unless a corner is named. The figures marked M for the yield
and the model's noise come from ``make yield`` on commit 6e1f238, whose circuit is that of 5ebf4c9.
Output B against output A comes from the run named in its row.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Result
     - Source
   * - Output after trim
     - tt, 1.8 V, 27 C, code nearest 20.0 uA
     - within 1.5 %
     - 0.03 %
     - X
   * - Output after trim
     - each corner at its own supply and temperature
     - within 1.5 %
     - 0.07 % (ss_cold)
     - X
   * - Output after trim at 27 C and 1.8 V
     - -40 to 85 C, 1.71 and 1.89 V, 0.2 and 1.0 V out
     - within 1.5 %
     - 0.57 % (tt, 1.89 V, 1.0 V)
     - X
   * - Output after trim at 27 C, mismatch
     - -40 to 85 C, 1.71 and 1.89 V, 20 samples a corner
     - within 1.5 %
     - 0.91 % (ff_hot, 1.89 V, sample 3)
     - X
   * - Trim yield
     - 1000 dies a corner, trimmed by the search, -40 to 85 C, 0.2 and 1.0 V out
     - within 1.5 %
     - 1000 of 1000 at each corner, worst 1.06 % (tt); at the four crossings 1000 of 1000, worst 1.11 %;
       no die at code 0 or 127
     - M
   * - Output B against output A
     - tt, codes 4, 64 and 124, 100 samples of the breakdown bench on commit 1d0c4e0 (mismatch note)
     - none
     - 0.153, 0.126, 0.108 % (1 sigma)
     - X
   * - Output before trim
     - reset code, each corner
     - none
     - 0.29 % (tt) to 15.9 % (ff_hot)
     - X
   * - Box temperature coefficient after trim
     - tt, -40 to 85 C
     - 40 ppm/C
     - 21.6 ppm/C
     - X
   * - Line regulation after trim
     - ss_cold, 1.71 to 1.89 V, 0.2 and 1.0 V out
     - 0.5 %/V
     - 0.054 %/V
     - X
   * - Output noise at 10 kHz after trim
     - tt, into the diode load
     - 15 pA/rtHz
     - 13.70 pA/rtHz (model 13.60)
     - X, M
   * - Start-up, both outputs within 1 % of final
     - from the supply crossing 1.71 V, ramps of 1 us, 30 us and 1 ms
     - 50 us
     - 28.4 us (28.9 us over 10 mismatch samples a corner)
     - X
   * - Final output after start-up
     - smaller of the two outputs, with mismatch
     - 16 uA or more
     - 19.89 uA
     - X
   * - Trim range, half, relative to its centre
     - each corner
     - 15 % or more
     - 16.49 % (ff_hot)
     - X
   * - Trim step, largest
     - each corner, 20 mismatch samples; all 128 codes on the nominal die
     - 0.5 %
     - 0.334 % (ss_cold, sample 10)
     - X
   * - On-chip search against the best code
     - each corner, tester sink 20.0 uA, 100 pF
     - 1 code
     - 0 codes
     - X, L in d_cosim
   * - Output at the code found by the search
     - each corner
     - within 1.5 %
     - 0.07 % (ss_cold)
     - X, L in d_cosim
   * - Supply current, test mode off
     - tt, outputs included, after trim
     - 200 uA
     - 184.3 uA
     - X
   * - Loop phase margin, gain margin
     - codes 0, 64 and 127, each corner
     - 45 deg, 10 dB
     - 62.4 deg (ff_hot), 12.7 dB (ss_cold)
     - X
   * - Model against the whole circuit
     - output current, -40 to 85 C, each corner
     - 0.2 %
     - 0.047 % (ff_hot)
     - M against X
   * - Trim logic, self-checking testbench
     - 43938 checks, 256 dies, every out-of-order pin sequence, start before the clock
     - 0 failures
     - 0 failures
     - L
   * - Trim logic, outputs unknown after reset
     - Icarus, 1108 samples
     - 0
     - 0
     - L
   * - Trim logic, routed block
     - sky130hd, routing violations
     - 0
     - 0
     - L
   * - Trim logic, worst setup and hold slack
     - slow and fast corners, 5 % derate, 200 kHz
     - 0 ns or more
     - 1497.0 ns, 0.205 ns
     - L

Supply current
--------------

Supply current with test mode off, both outputs into their diode loads, averaged late in a
transient, from ``signoff sim signoff/iref.toml current --corner tt,ss_cold,ff_hot`` on commit
a90d004 (**X**). The trimmed column is at the code that each corner's own supply and temperature
need, and the other two hold the nominal die at the first and last codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed (code)
     - Code 0
     - Code 127
   * - tt, 1.8 V, 27 C
     - 184.3 uA (65)
     - 177.6 uA
     - 190.8 uA
   * - ss_cold, 1.71 V, -40 C
     - 166.9 uA (117)
     - 156.2 uA
     - 167.8 uA
   * - ff_hot, 1.89 V, 85 C
     - 208.2 uA (11)
     - 206.9 uA
     - 222.1 uA

On one die only the outputs follow the code, so the end codes move the supply by the outputs'
change alone. Every other branch is a copy of vg and follows the core's current, which sets the
code that a die needs. The limit of 200 uA holds at typical.

Trim procedure
--------------

The register resets to 1000000, the middle of the range. It has no power-on reset of its own, so
rst_n must be held low until the supply is up. After each reset the system writes the part's
stored code through code_in and load, and output A and output B then hold that code. load writes
code_in at a rising edge of clk, so clk must run for the load.

At production test, at 27 C and 1.8 V, the search uses these pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use in the procedure
   * - clk
     - input
     - 200 kHz, 50 % duty cycle, running from the first step
   * - rst_n
     - input
     - low through power-up, then released with test_mode high
   * - test_mode
     - input
     - high from before rst_n is released until the code has been read
   * - start
     - input
     - low for one rising edge of clk or more after rst_n rises, then raised to start the search
   * - test
     - output
     - output A in test mode, into the tester's 20.0 uA sink
   * - done
     - output
     - high when the search has ended, cleared by a new start or a load
   * - code_out[6:0]
     - output
     - the code found, read only while done is high
   * - load, code_in[6:0]
     - input
     - load held low, so that code_in is ignored

The tester runs these steps:

#. Bring the supply up with rst_n and start held low, and run clk from then on. Wait 50 us or
   more after the supply is up.
#. Set test_mode high, then release rst_n. code_out reads 1000000 and done is low. steer follows
   test_mode at the next rising edge of clk: output A flows into the test pin, and output B stays
   on out_b.
#. Sink 20.0 uA from the test pin and wait 15 us or more, with start still low. The pin rests near
   0.6 V, the comparator's threshold.
#. Raise start. The search tests one bit in four clock periods (trial code, settle, integrate,
   compare), from bit 6 down to bit 0. Output A's rounding finger, half a step, is off while it
   compares, so the search ends on the code nearest 20.0 uA.
#. Wait 150 us or more, and check that done is high. The search takes 28 periods (140 us) from
   the rising edge of clk that takes start. Then read code_out[6:0] and store it with the part. If
   done is low, no search ran: take start low for one rising edge or more and raise it again.
#. Reject the part if the code is 0000000 or 1111111, because its output may lie beyond the end of
   the trim range.
#. Set test_mode low and release the sink. The code and done stay as they are.

A start that is already high at the first rising edge after rst_n rises is no edge, so no search
runs and done stays low. This is why clk must run from the first step and start must stay low for
one rising edge after the reset.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - clk
     - 200 kHz, 50 % duty cycle (the comparator's latch closes on the falling edge)
   * - change of test_mode, start, code_in, load and the rise of rst_n
     - 0 to 1.0 us after a rising edge of clk
   * - setup before the next rising edge of clk
     - 4.0 us or more
   * - hold after a rising edge of clk
     - 0 ns or more
   * - rst_n low
     - 5 us or more, falling at any time
   * - start low after rst_n rises
     - one rising edge of clk or more
   * - search, from the rising edge that takes start to done
     - 28 periods, 140 us at 200 kHz

The input window is the one for which the routed logic is timed at its slow and fast corners with a
5 % derate (**L**, commit b6735ca). The routed logic itself needs about 6 ns of setup and no hold at
its pins, so the window leaves the margin to the tester.

.. list-table::
   :header-rows: 1

   * - Phase of one bit
     - Clock periods
     - What happens
   * - trial
     - 1
     - the bit under test is set in the code, and the test pin is held at the comparator's
       threshold
   * - settle
     - 1
     - the mirror settles on the trial code, the pin still held
   * - integrate
     - 1
     - the pin is released, and output A less the sink charges it
   * - compare
     - 1
     - the latch opens, and closes half a period before the edge that reads it; a decision of 1
       (output A above the sink) clears the bit

A start during a search begins the search again from bit 6. A load during a search is ignored. If
test_mode falls during a search, the search is abandoned and the code held before it returns. The
comparator resolves 25 nA on 100 pF, about half a step of the 7-bit code, so the search ends within
one code of the code nearest the sink's current, which is within 20 nA of 20.0 uA.

Curves
------

.. image:: figures/trimmed.png

Output A after the trim, from -40 to 85 C at 1.71 V and 0.2 V out, at the three corners (**X**).

.. image:: figures/supply.png

Both outputs against the supply after the trim, at ss_cold, 0.2 and 1.0 V out (**X**).

.. image:: figures/noise.png

Output A's current noise into its diode load at tt (**X**).

.. image:: figures/startup.png

Start-up from a 30 us supply ramp at ss_cold and ff_hot (**X**).

.. image:: figures/codes.png

Output A against the code at each corner's own supply and temperature (**X**).

.. image:: figures/yield.png

Worst error of each of 1000 dies a corner after its trim, from -40 to 85 C at 0.2 and 1.0 V out
(**M**, ``make yield`` on commit 6e1f238).

.. image:: figures/iref_core_layout.png

The drawn core: a 10 by 8 PNP array (Q1 at the centre, Q2 around it, Q3 at the sides, dummies
outside) over the row of res_high_po segments, with R1 and the R3 legs as one common-centroid group
at the row's centre (``make layout-figure``).

The curves X come from the raw files of the same CI run, drawn by ``scripts/plot_figures.py``.
