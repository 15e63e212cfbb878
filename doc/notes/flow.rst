Trim logic through the OpenROAD flow
====================================

The trim logic (``rtl/iref_trim.sv``, module iref_trim) is taken from RTL to a routed and finished
block by the kit's stock OpenROAD flow (OpenROAD-flow-scripts under ``$FLOW_HOME``, platform
sky130hd). ``python3 -m measure.flow`` runs it and is the ``flow`` bench of ``signoff/iref.toml``.
The block has 30 flip-flops on one clock of 200 kHz (clk), 29 of them on the rising edge and the
latch close on the falling edge, with rst_n as an asynchronous reset.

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
     - 44 % utilisation after repair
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
bound it. At 1.60 V the slow cells are slower at -40 C than at 100 C (setup slack 1497.10 against
1497.52 ns on the same design), which is why the slow corner is ss at -40 C. The SPEF comes from the
one typical rules file that the platform ships, and both corners use it. The flow's ``make drc`` and
``make lvs`` are not run (``make lvs`` fails as installed).

Results
-------

Run with ``signoff sim signoff/iref.toml flow --corner tt --out /tmp/flow_sim`` on commit ddca27b,
and again with ``make flow`` on the same commit, with the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (ss, -40 C, 1.60 V)
     - Fast (ff, -40 C, 1.95 V)
     - Printed
   * - setup slack (ns)
     - 1497.0997
     - 1499.0124
     - 1497.0997
   * - hold slack (ns)
     - 0.8498
     - 0.1974
     - 0.1974
   * - routing violations
     -
     -
     - 0 (DRC 0, antenna nets 0)

The worst hold path is the done flip-flop back to itself at the fast corner, 0.1974 ns against the
0.2 ns that repair aimed for. The flow inserted 20 hold buffers, ten of them at input pins, which
have no minimum delay. The worst setup path at the slow corner runs from the latch-close flip-flop,
clocked on the falling edge, to the latch output, so it has half a period less the output delay.
Synthesis gives 135 cells (1408 um²), and the
finished block holds 47 repair buffers, 8 clock cells and 30 flip-flops in 2066 um².

The same ``6_final.odb`` timed with ``flow/sta.tcl`` at the other Liberty corners gave setup and
hold slacks of 1497.52 and 0.854 ns (ss_100C_1v60), 1499.01 and 0.211 ns (ff_100C_1v95) and
1498.60 and 0.381 ns (tt_025C_1v80). These were run by hand and are not part of the bench.

The three flow rows were also judged by ``signoff run`` with ``--only spec -j 2`` on a copy of
``signoff/iref.toml`` in /tmp that keeps only the flow bench, on commit ddca27b: all three passed
with these figures. The copy's other rows failed because it holds none of their benches, as
intended. ``--only`` takes whole checks, not rows, and ``--only spec`` on the project's
configuration runs every bench at every corner.

Run time
--------

The bench took 77 to 80 s of wall time on two cores in each run: 75 s of flow (of which detailed
routing 21 s and global routing 12 s) and 2 s of timing. Its work folder is about 43 MB.
