iref datasheet
==============

iref is a trimmed, curvature-compensated bandgap current reference for SKY130. It sources two
20.0 uA currents, out_a and out_b, into the bias mirrors of the column ADCs. One trim at 27 C sets
both outputs through a shared 6-bit code. In test mode an on-chip successive-approximation search
finds the code against a tester's precision sink on the test pin.

The figures below are schematic simulations. The core is not drawn yet, and no figure comes from
an extracted layout.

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
     - asynchronous reset, low active, sets the code to 100000
   * - test_mode
     - input
     - high routes output A to the test pin and allows a search
   * - start
     - input
     - a rising edge in test mode starts a search
   * - code_in[5:0], load
     - input
     - code written to the register at a clock edge while load is high and no search runs
   * - code_out[5:0]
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
   * - Tester sink
     - 20.0 uA within 20 nA, 1 Gohm or more

Electrical characteristics
--------------------------

Figures from the CI run of ``.ci/run`` on a clean clone of commit a84e09a, on 2026-12-26, with the
drawn core's extraction (capacitance only) and every other block a schematic, worst over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high resistance) and ff_hot (ff, 1.89 V,
85 C, low resistance) unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Status
   * - Output after trim at 27 C, -40 to 85 C, supply, output voltage
     - within 1.5 %
     - 0.68 % (ss_cold, 1.89 V, 1.0 V)
     - met
   * - Output after trim, with mismatch, 20 samples a corner
     - within 1.5 %
     - 1.15 % (ff_hot, 1.89 V, sample 3)
     - met
   * - Output after trim, with mismatch, 100 samples at ss_cold, 1.71 V, 1.0 V
     - within 1.5 %
     - 1.02 %, spread 0.14 % (1 sigma); commit ba9465c, outside CI
     - met
   * - Output B against output A, 100 samples at tt
     - none
     - 0.144 % (1 sigma); commit ba9465c, outside CI
     -
   * - Output before trim, -40 to 85 C, supply, output voltage
     - none
     - 15.8 %
     -
   * - Box temperature coefficient, tt
     - 40 ppm/C
     - 22.6 ppm/C
     - met
   * - Box temperature coefficient of trimmed parts, 100 samples at ss_cold
     - none (the row holds the nominal part)
     - 26.8 ppm/C mean, 6.9 ppm/C (1 sigma), 56.8 ppm/C at worst; commit ba9465c, outside CI
     -
   * - Line regulation, ss_cold
     - 0.5 %/V
     - 0.05 %/V
     - met
   * - Output noise at 10 kHz, tt
     - 15 pA/rtHz
     - 13.68 pA/rtHz
     - met
   * - Start-up, both outputs within 1 % after the supply crosses 1.71 V
     - 50 us
     - 29.2 us (29.7 us with mismatch)
     - met
   * - Trim range, half, relative to its centre
     - 15 % or more
     - 15.5 %
     - met
   * - Trim step, largest
     - 0.5 %
     - 0.495 %
     - met
   * - On-chip search against the best code
     - 1 code
     - 0 codes
     - met
   * - Supply current, tt, outputs included
     - 200 uA
     - 191.2 uA
     - met
   * - Loop phase margin and gain margin
     - 45 deg, 10 dB
     - 62.1 deg (ff_hot), 12.9 dB (ss_cold), at codes 0, 32 and 63
     - met

Trim procedure
--------------

The register resets to 100000, the middle of the range, at every power-up. The system must write
the part's code through code_in and load after each reset.

At production test, at 27 C and 1.8 V:

#. Pulse rst_n low, then hold it high.
#. Set test_mode high. Output A now flows into the test pin, and output B stays on out_b.
#. Sink 20.0 uA from the test pin. The pin settles near 0.6 V, the comparator's threshold.
#. Run clk at 200 kHz and raise start. The search takes 4 clock periods a bit, 24 periods or
   120 us in all, and then raises done.
#. Read code_out[5:0] and store it with the part.
#. Set test_mode low.

A start during a search begins the search again from the top bit. A load during a search is
ignored. If test_mode falls during a search, the search is abandoned and the code held before it
returns.

The comparator resolves 25 nA on 100 pF, so with the tester's 20 nA the trim can miss 20.0 uA by
45 nA. The accuracy rows include that error.

Curves
------

.. image:: figures/trimmed.png

Output A after the trim, from -40 to 85 C at 1.71 V and 0.2 V, at three corners (CI run of b1646ce,
drawn by ``scripts/plot_figures.py``).

.. image:: figures/startup.png

Start-up from a 30 us supply ramp at the slow, cold and fast, hot corners (same run).
