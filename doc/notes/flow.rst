Trim logic through the OpenROAD flow
====================================

The trim logic (``rtl/iref_trim.sv``, module iref_trim) is taken from RTL to a routed and finished
block by the kit's stock OpenROAD flow (OpenROAD-flow-scripts under ``$FLOW_HOME``, platform
sky130hd). ``python3 -m measure.flow`` runs it and is the ``flow`` bench of ``signoff/iref.toml``.
The block holds the 7-bit code and has 33 flip-flops on one clock of 200 kHz (clk), 32 of them on
the rising edge and the latch close on the falling edge, with rst_n as an asynchronous reset.

The script works in the ``orfs`` folder of its run folder (``$SIGNOFF_DIR`` under signoff, or
``--out``) and never in the source tree. It empties that folder first, so that make skips no step.
Then it:

- runs ``make finish`` on ``flow/config.mk`` with two cores, to ``6_final.odb``, the GDS and the
  SPEF of the flow's own extraction (OpenRCX with the platform's ``rcx_patterns.rules``);
- counts the routing violations as the detailed router's DRC count plus the nets that its last
  ``check_antennas`` finds, and fails if the DRC report and the router's metrics disagree;
- times ``6_final.odb`` with ``flow/sta.tcl`` in a separate OpenROAD run for each corner, with that
  corner's Liberty alone, ``flow/iref_trim.sdc``, propagated clocks and the flow's SPEF;
- prints ``violations``, ``setup_slack_ns`` and ``hold_slack_ns``, the slacks being the worse of
  the two corners.

Setup slack includes recovery, and hold slack removal. Each timing run also fails unless
``check_setup`` finds no unclocked or unconstrained pin and every driven net carries parasitics.
The script exits non-zero when make or a timing run fails or takes too long (20 and 5 minutes), or
when a result, report or figure is missing or cannot be read.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - clk
     - 5000 ns, uncertainty 0.1 ns
     - the tester's 200 kHz clock
   * - rst_n, test_mode, start, code_in, load
     - input delay 1000 ns max, 0 min
     - the tester changes its pins within the first fifth of the cycle
   * - decision
     - input delay 3000 ns max, 0 min
     - the comparator's latch closes on the falling edge, so decision may settle until 0.6 of the
       cycle
   * - every input
     - driven by sky130_fd_sc_hd__inv_2
     - pad buffer or the comparator's kit inverter
   * - every output
     - output delay 1000 ns max, 0 min, load 50 fF
     - kit inverters at the analog switches, or pads for done and the readout
   * - derate
     - 0.95 early, 1.05 late
     - on cell and wire delays, data and clock paths alike

No minimum input delay is granted, so every input path meets hold by itself.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Why
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog; Yosys here has read_slang built in. The RTL is read unchanged.
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, ss_n40C_1v60 and ff_n40C_1v95 from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``
     - the stock flow repairs one corner unless given both
   * - HOLD_SLACK_MARGIN
     - 0.2 ns
     - hold repair aims above zero, because the flow repairs on its own parasitic estimate
   * - DIE_AREA, CORE_AREA
     - 90 by 90 um, core 10 to 80 um
     - 48 % utilisation after repair
   * - PLACE_DENSITY
     - 0.5
     -
   * - NUM_CORES
     - 2
     - set by the script
   * - TMPDIR
     - /tmp
     - set by the script, because Yosys's abc hangs on a long TMPDIR

Both Liberty corners lie outside the supply range (1.60 and 1.95 V against 1.71 to 1.89 V), so they
bound it. At 1.60 V the slow cells are slower at -40 C than at 100 C (setup slack 1497.03 against
1497.45 ns on the same routed block, below), which is why the slow corner is ss at -40 C. The SPEF comes from the
one typical rules file that the platform ships, and both corners use it. The flow's ``make drc`` and
``make lvs`` are not run (``make lvs`` fails as installed).

Results
-------

Run with ``python3 -m measure.flow --out build/flow`` on commit b6735ca, and again with
``signoff sim signoff/iref.toml flow --out /tmp/logic_flow_sim`` on the same commit, with the same
figures. Every later commit up to the notes leaves ``rtl/iref_trim.sv`` and ``flow/`` as they are.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (ss, -40 C, 1.60 V)
     - Fast (ff, -40 C, 1.95 V)
     - Printed
   * - setup slack (ns)
     - 1497.0313
     - 1498.9901
     - 1497.0313
   * - hold slack (ns)
     - 0.8449
     - 0.2050
     - 0.2050
   * - routing violations
     -
     -
     - 0 (DRC 0, antenna nets 0)

The three flow rows are met. The worst hold path is bit 3 of the saved code back to itself at the
fast corner, 0.2050 ns against the 0.2 ns that repair aimed for. The flow inserted 27 hold buffers,
11 of them at input pins, which have no minimum delay. The worst setup path at the slow corner runs
from the latch-close flip-flop, clocked on the falling edge, to the latch output, so it has half a
period less the output delay. Synthesis gives 141 cells (1528 um²), and the finished block holds
56 repair buffers, 8 clock cells and 33 flip-flops in 2262 um².

The same ``6_final.odb`` timed with ``flow/sta.tcl`` at the other Liberty corners gave setup and
hold slacks of 1497.45 and 0.841 ns (ss_100C_1v60), 1499.00 and 0.225 ns (ff_100C_1v95) and
1498.56 and 0.382 ns (tt_025C_1v80). These were run by hand and are not part of the bench.

The input pins need far less than the window that the constraints grant. Timed by hand on the same
block, the tester's inputs meet setup at the slow corner with 3993.8 ns to spare on their 1000 ns
input delay (about 6 ns of setup before the capturing edge), and decision with 1996.0 ns on its
3000 ns. A change at the rising edge itself meets hold with 0.25 ns to spare at the fast corner.
rst_n's release is also timed against the falling edge, where the latch-close flip-flop takes it,
with 1499.8 ns to spare, so it must not rise near the falling edge.

Run time
--------

The bench took 89 s of wall time on two cores in the run of b6735ca: 87 s of flow (of which
detailed routing 23 s and global routing 14 s) and 2 s of timing. Its work folder is about 43 MB.
