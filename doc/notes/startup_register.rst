Start-up with the trim register
===============================

The trim register is a row of flip-flops on the core's supply. Its outputs are at the level of the
vdd pin, so the code and the half finger's gate ramp with the supply, and they are unknown until
rst_n reaches the register. The register resets to 100000 with half on, and the system loads the
part's code after every reset. Between the reset and the load both outputs run at the reset code.

Two models stand for the register in the benches:

- ``benches/held_code.spice`` in the benches that hold one code. A set bit is driven at the vdd pin
  through 500 ohm, so the code ramps with the supply.
- ``ip/iref_trim_logic.spice``, the RTL in d_cosim. The bridges swing to the deck's supply, and
  every output is buffered after them by two kit inverters on the vdd pin.

The ``startup_logic`` bench runs the second model through a supply ramp, with the tester's pins as
below. The part's code is found first on operating points at 27 C and 1.8 V, as in the ``startup``
bench, and the ramp then runs at the corner's supply and temperature.

.. list-table::
   :header-rows: 1

   * - Pin
     - Drive
   * - VDD
     - 0 V to the corner's supply in 30 us, through 1 ohm
   * - clk
     - 200 kHz from 0 s, first rising edge at 2.5 us
   * - rst_n
     - low until 40 us, then high
   * - code_in[5:0]
     - the part's code from 0 s
   * - load
     - high from 45 to 50 us, taken by the rising edge at 47.5 us
   * - test_mode, start
     - low

The settle time is counted from the clock edge that takes the load, until both outputs stay within
1 % of their final value. The run ends 152.5 us after that edge, and each output must have held its
band for the last 20 us.

Results
-------

Run with ``signoff sim signoff/iref.toml startup_logic --corner CORNER --samples 0`` on commit
3c3a64b, on the schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Part's code
     - Output at the reset code (uA)
     - Final output (uA)
     - Settle of out_a / out_b from the load (us)
   * - tt
     - 32
     - 20.09
     - 19.98
     - 0 / 0
   * - ss_cold
     - 59
     - 18.13
     - 20.01
     - 2.15 / 2.14
   * - ff_hot
     - 3
     - 23.10
     - 19.98
     - 4.29 / 4.29

Every run ended with the part's code on the code pins (code_loaded), and the ff_hot run, whose raw
file we read, held 100000 at the supply's level from 20 us until the load. In the first runs of this
bench, on 2026-12-25, the code pins held the reset code once the supply passed about 0.75 V at
ss_cold, and below that the output inverters were too weak and every code pin sat between the rails.

At tt the reset code is the part's code, so both outputs are already within 1 % of final before
the load. At ss_cold and ff_hot the load moves the outputs by 10 to 14 %, and they settle within
4.3 us.

The ramp is fixed at 30 us in this bench. The ``startup`` rows cover the ramps of 1 us and 1 ms with
the code held.
