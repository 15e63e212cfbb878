# iref

iref is a trimmed, curvature-compensated bandgap current reference for the column ADCs of a SKY130
image sensor. It sources two 20.0 uA outputs, out_a and out_b, from one 1.71 to 1.89 V supply over
-40 to 85 C, after one production trim at 27 C. The core is a Banba current-mode bandgap on
pnp_05v5 devices. A third PNP at a constant current feeds (VEB1 - VEB3)/R3 into both core nodes to
cancel the VT ln(T) curvature of VEB. A 7-bit code trims both outputs in steps of about 0.26 %, and
in test mode an on-chip successive-approximation search finds the code against a tester's precision
20 uA sink.

```
                 vdd
   ┌──────────┬───┴────────┬─────────────┬───────────────┐
   │ startup  │ cascoded   │ cascode bias│ outputs A, B  │
   │ injector ├─► vg ◄─────┤ (vcas)      │ base + 7 trim ├──► out_a / test pin
   └──────────┘ sources    └─────────────┤ fingers       ├──► out_b
                  │ error amplifier      └───────▲───────┘
         a, b ──►│ (NMOS pair, two stages)      │ code[6:0], round
   ┌──────────────┴──────┐                ┌──────┴───────┐   cmp   ┌────────────┐
   │ core: Q1 4x, Q2 32x │                │ trim logic   │◄────────┤ latched    │◄── test pin
   │ Q3, R1, R2 legs, R3 │                │ (SAR, SV)    │────────►│ comparator │
   └─────────────────────┘                └──────────────┘ phases  └────────────┘
```

## Results

The table is the sign-off run of `.ci/run` on a clean clone of commit 5ebf4c9, on 2026-12-26, 8
cores, 1117 s in all, 307 tests passed. The core is the drawn core's extraction (capacitance only)
in every bench that holds it, and every other block is a schematic. The drawn core's own
configuration, `signoff/iref_core.toml`, ended SIGNOFF PASS (DRC, LVS, the core row at three
corners, the planted open Q2 emitter caught). The whole circuit ended SIGNOFF PASS: all 24 rows are
met, and all four planted faults fail their rows with a value (the amplifier's inputs swapped,
main at tt 32.9 % on the latched state; output B's code bus reversed, main at ff_hot 28.0 %; one Q3
unit's emitter left open in the drawn core, the model's agreement 6.75 %; the search clearing the
wrong bit, 20910 failures of the logic's bench). The model's row holds the model against the whole
circuit on transistors, and the logic rows come from Icarus and the routed block. The stretch box
coefficient (21.6 ppm/C against 15) and the core's resistance record stay listed in
`signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each output after trim, typical corner alone | at most 1.5 | 0.032939 | % | tt | 0.032939 | 0.032939 | met on the schematic |
| Each output after trim at the corner's own supply and temperature | at most 1.5 | 0.069781 | % | ss_cold | 0.018682 | 0.069781 | met on the schematic |
| Each output before trim, at the reset code | no limit | 0.28627 | % | tt | 0.28627 | 15.933 | measured on the schematic (stretch) |
| Each output after trim at 27 C, over -40 to 85 C, supply and output voltage | at most 1.5 | 0.566 | % | tt vdd=1.89 vout=1.0 | 0.3625 | 0.566 | met on the schematic |
| Each output after trim at 27 C, over -40 to 85 C, supply and mismatch | at most 1.5 | 0.9115 | % | ff_hot vdd=1.89 sample 3 | 0.395 | 0.9115 | met on the schematic |
| Each output before trim, over -40 to 85 C, supply and output voltage | no limit | 0.537 | % | tt vdd=1.71 vout=0.2 | 0.537 | 16.196 | measured on the schematic (stretch) |
| Each output before trim, over -40 to 85 C, supply and mismatch | no limit | 0.816 | % | tt vdd=1.71 sample 1 | 0.1615 | 17.451 | measured on the schematic (stretch) |
| Box temperature coefficient after trim, -40 to 85 C | at most 40 | 21.551 | ppm/C | tt | 21.551 | 21.551 | met on the schematic |
| Box temperature coefficient after trim, stretch goal | at most 15 | 21.551 | ppm/C | tt | 21.551 | 21.551 | missed on the schematic (stretch) |
| Output change from 1.71 to 1.89 V after trim | at most 0.5 | 0.054121 | %/V | ss_cold vout=0.2 | 0.037964 | 0.054121 | met on the schematic |
| Output current noise at 10 kHz by .noise, after trim | at most 15 | 13.698 | pA/rtHz | tt | 13.698 | 13.698 | met on the schematic |
| Both outputs within 1% of final after VDD crosses 1.71 V | at most 50 | 28.383 | us | ff_hot ramp=1e-06 | 0 | 28.383 | met on the schematic |
| Smaller final output after a supply ramp, never resting at zero or at a false point | at least 16 | 19.938 | uA | ff_hot ramp=1e-06 | 19.938 | 19.993 | met on the schematic |
| Start-up over mismatch, whose offset sign decides the release | at most 50 | 28.899 | us | ff_hot ramp=1e-06 sample 4 | 0 | 28.899 | met on the schematic |
| Smaller final output over mismatch, never resting at zero or at a false point | at least 16 | 19.885 | uA | ff_hot ramp=1e-06 sample 2 | 19.885 | 20.021 | met on the schematic |
| Half of the trim range, relative to its centre | at least 15 | 16.49 | % | ff_hot | 16.49 | 16.557 | met on the schematic |
| Largest step of one code over mismatch, relative to the range's centre | at most 0.5 | 0.33389 | % | ss_cold sample 10 | 0.26895 | 0.33389 | met on the schematic |
| Code found by the on-chip search against the best code | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Each output at the code that the on-chip search found | at most 1.5 | 0.069624 | % | ss_cold | 0.018631 | 0.069624 | met on the schematic |
| Supply current with test mode off, outputs included, after trim | at most 200 | 184.33 | uA | tt | 184.33 | 184.33 | met on the schematic |
| Phase margin of the error amplifier loop | at least 45 | 62.429 | deg | ff_hot | 62.429 | 67.373 | met on the schematic |
| Gain margin of the error amplifier loop | at least 10 | 12.735 | dB | ss_cold | 12.735 | 19.545 | met on the schematic |
| Model against transistors, output current over -40 to 85 C | at most 0.2 | 0.046571 | % | ff_hot | 0.033146 | 0.046571 | met on the schematic |
| Self-checking bench of the trim logic | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing violations of the trim logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1497 | ns | tt | 1497 | 1497 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.205 | ns | tt | 0.205 | 0.205 | met |

Figures of the same design outside the rows, each from the run named:

- Trim yield of the model: 1000 of 1000 dies within 1.5 % at tt, ss_cold and ff_hot (worst 1.06 %)
  and at each of the four crossings (worst 1.11 %), and no die at code 0 or 127 anywhere
  (`make yield` on commit 6e1f238, the circuit of 5ebf4c9, `doc/notes/model.rst`).
- The model's noise at 10 kHz: 13.60 pA/rtHz at tt against the noise bench's 13.70 (same runs).
- Output B against output A: 0.153, 0.126 and 0.108 % (1 sigma) at codes 4, 64 and 124, over 100
  samples of the breakdown bench at tt on commit 1d0c4e0 (`doc/notes/mismatch.rst`).
- 100 samples of the trimmed bench at ss_cold, 1.71 V, 1.0 V out, on commit 5ebf4c9: worst 0.863 %,
  mean 0.611 %, spread 0.115 % (1 sigma), every sample within 1.5 % (same note).
- Supply current at every corner and at the first and last codes: 184.3 uA at tt, 166.9 uA at
  ss_cold, 208.2 uA at ff_hot, 156.2 to 222.1 uA at the end codes (`signoff sim` on a90d004, the
  circuit of 5ebf4c9, `doc/datasheet.rst`).
- Output change from 0.2 to 1.0 V out at 1.71 V, nominal die: 0.012 to 0.071 % over tt, ss and ff
  at -40 and 85 C, on the 6-bit outputs with the same cascodes and switches
  (`doc/failures/mirror_compression_stacked.rst`).
- VDS above VDSAT, line bench at ss_cold (this run) and ff_hot (`signoff sim signoff/iref.toml line
  --corner ff_hot --at vout=0.2,1.0` on 5ebf4c9): core sources 180 and 191 mV, Q3 bias 178 and
  188 mV, amplifier tail 199 and 120 mV, output bases 113 and 97 mV. The output cascodes keep 219 mV
  at ss_cold and 6 mV at ff_hot with 1.0 V out at 1.71 V, where the bases keep their room instead.
- Capacitance on vg: 61.1 to 70.9 pF at codes 127 to 0 (loop bench, this run).
- Every block works at the four crossings of the ranges, and the search ends on the best code there
  (`doc/notes/crossings.rst`, runs on 031aa89 and a90d004).
- Wiring of the drawn core: 3.0 ohm in R1's loop, 52.5 and 50.6 ohm in the R2 legs, 4.8 and 4.4 ohm
  in the R3 legs, 0.29 ohm in Q3's emitter path (`python3 layout/draw_core.py`). The resistance
  extraction reads the branch 0.33 to 0.41 % under the capacitance-only core, from the devices' own
  contacts, which the kit's models already hold (`doc/notes/layout.rst`, listed in
  `signoff/pending`).

## Running it

On a fresh machine with the kit under `PDK_ROOT` and the tools listed below, the whole circuit at
the typical corner, printing its figures:

    make main

The tests:

    make test

The drawn core alone, with its DRC, LVS, extraction, bench and planted fault
(`signoff/iref_core.toml`):

    make core

The trim logic's testbenches in Icarus (`doc/notes/logic.rst`):

    make logic

`make flow` takes the trim logic through the OpenROAD flow in `build/flow` and prints its
violations and slacks, as the `flow` bench does.

The model's trim yield, outside CI: the model bench at tt, ss_cold, ff_hot and the four crossings,
then 1000 dies at each, trimmed at 27 C as the search does (`doc/notes/model.rst`):

    make yield

`make signoff` runs every bench at every corner, with the mismatch samples, as CI does.
`make core-rc`, outside CI, runs the drawn core's bench over temperature on a
resistance-and-capacitance extraction against the capacitance-only one (`doc/notes/layout.rst`).

The project needs `signoff`, the sign-off tool installed on these machines. It runs the benches
under `benches/` at the corners of `signoff/iref.limits.toml` and holds each figure to the
specification's limits. Only its last line, SIGNOFF PASS, is a sign-off. Rows that are not met yet,
and every part that is not built yet, are listed with their reasons in `signoff/pending`, which CI
prints.

Tools: ngspice 45 with XSPICE d_cosim and Icarus support, Icarus Verilog 13, Python 3 with numpy,
scipy, matplotlib, pytest and gdstk (`.ci/run` installs the Python packages), GNU make, and
OpenROAD-flow-scripts under `FLOW_HOME` with its OpenROAD, Yosys (read_slang built in) and KLayout.
Raw files are read by `measure/raw.py`. spicelib was tried in its place and passed damaged files
as data and hung on batch ASCII output, so it is not used (`doc/notes/raw_files.rst`).

## Blocks

| Block | File | Ports |
|---|---|---|
| core: Q1 (4 units), Q2 (32 units), Q3 (4 units), R1, R2 legs, R3 to both nodes | ip/iref_core.spice (typed out by scripts/make_core.py), drawn by layout/draw_core.py | a b ta c vss |
| core sources A and B, Q3 bias, all cascoded | ip/iref_sources.spice (typed out by scripts/make_sources.py) | vdd vss vg vcas a b c |
| error amplifier, NMOS pair at the core nodes | ip/iref_amp.spice (typed out by scripts/make_amp.py) | vdd vss inp inn out vg vcas |
| start-up injector, vcas pull-down | ip/iref_startup.spice | vdd vss vg vcas sense |
| cascode bias | ip/iref_cascode_bias.spice | vdd vss vg vcas |
| outputs A and B, each a base with trim fingers | ip/iref_outputs.spice (typed out by scripts/make_outputs.py) | vdd vss vg vcas code_n0..code_n6 round_n steer out_a out_b test |
| latched comparator | ip/iref_comparator.spice | vdd vss in reset latch enable decision |
| trim logic, SAR | rtl/iref_trim.sv, in ngspice through ip/iref_trim_logic.spice | clk rst_n test_mode start decision code_in[6:0] load, code[6:0] round reset latch steer done |
| top level | ip/iref_top.spice | vdd vss out_a out_b test clk rst_n test_mode start code_in0..6 load code_out0..6 done |

The core sources sit in a block of their own, iref_sources, next to the blocks of the plan, so that
the core stays the PNP and resistor array that will be drawn. Both outputs are one block, so that
they can later be drawn in one array. Its code_n, round_n and steer inputs are the switch gates:
code_n and round_n are low for a finger that is on, and steer high routes output A to the test pin.
Kit inverters (sky130_fd_sc_hd__inv_2) in the top level turn the logic's code into those gates.
Bit 0 is half a unit, bit k is 2^(k-1) units, and the rounding finger is a quarter unit. The
rounding finger is on in both outputs in normal mode and off in output A while the search compares,
so the search ends on the nearest code; output B keeps its own on at every time.

Every matched source on vg (the mirror bases, core sources A and B and the Q3 bias) is built of one
unit, a stack of two pfet_01v8_lvt strips of 0.84/9 um in series, so that every ratio among them is
a count of units and keeps its value over temperature and process. The stack has four times a
strip's gate area for its current, which brings output B against output A to 0.144 % (1 sigma,
100 samples, `doc/notes/mismatch.rst`). The amplifier's bias strips, its output diode and the
start-up's replica are single strips, whose ratios to the sources set no output.

## Benches

Every bench is a plain ngspice deck under `benches/`, or a Python command for the trim search, the
model, the trim logic and its flow.

| Bench | Prints | What it does |
|---|---|---|
| main | error_pct, untrimmed_pct | best code on operating points at the corner's supply and temperature, both outputs into their diode loads |
| trimmed | error_pct, untrimmed_pct, box_ppm, b_minus_a_pct | trim at 27 C and 1.8 V with the outputs at 0.6 V, to 20 uA less and more the trim's 45 nA error, then one operating point every 25 C from -40 to 85 C at the row's supply and output voltage; refuses an output that jumps by more than 1 % between neighbouring temperatures |
| core | balance_ua | the drawn core alone (signoff/iref_core.toml), fed by ideal sources in the sources' ratio |
| breakdown | out_a_pct, b_minus_a_pct, vth_a_DEVICE, vth_b_DEVICE | design-review run: untrimmed spread with one device group's mismatch on (`--at group=0..7`), and every mirror device's threshold in both mirrors for `scripts/mirror_shares.py` |
| line | regulation_pct_per_v, margin_DEVICE_low_v, margin_DEVICE_high_v | trim at 27 C, then the supply from 1.71 to 1.89 V; VDS - VDSAT at both ends of the sweep for core sources A and B, the Q3 bias strips, each mirror's base, their cascodes and the amplifier's tail |
| noise | density_pa, each block's share | .noise of each output's current into its diode load at 10 kHz |
| startup | settle_us, final_ua, final_off_pct, injector_on_us, reference_us | supply ramp from 0 V through 1 ohm, settling from the source's crossing of 1.71 V; fails if a final value (the mean of the last 10 us) is more than 0.2 % from the operating point at the same code, supply and temperature, or if the injector's gate does not cross 0.35 V exactly once up and once down |
| trim | span_pct, step_max_pct, code0_ua, last_code_ua | output A at all 128 codes on the nominal die; in a mismatch sample, at codes 0 and 127 and both sides of the seven kinds of carry (c to c + 1 for c = 2^k - 1), since a binary code has no other steps |
| trim_search | code_distance, error_pct | test mode with the logic in d_cosim and a tester sinking 20.0 uA through 1 Gohm and 100 pF, then normal mode at the code found; fails if decision is between 0.3 and 0.7 of VDD at a sampling edge |
| current | idd_ua, idd_code0_ua, idd_code127_ua | supply current averaged late in a transient, at the best code and at both ends of the code |
| loop | phase_margin_deg, gain_margin_db, vg_cap_pf_code_N | Tian's method at vg with the whole circuit as load, at codes 0, 64 and 127, the worst margins as the figures; the capacitance on vg at 10 kHz at each code |
| sensitivity, preset | tap gain, release from a preset current | design-review runs for `signoff sim` only |
| startup_logic | settle_us, settle_a_us, settle_b_us, final_a_ua, final_b_ua | design-review run: supply ramp with the logic in d_cosim and rst_n low, then reset release and load of the part's code, settling from the load |
| logic | failures, checks, unknown_outputs, reset_samples | Icarus runs of the trim logic: the self-checking testbench `benches/iref_trim_tb.sv` around a model of output A and the comparator, against the pin-level reference `benches/iref_trim_reference.sv`, and the reset test `benches/iref_trim_reset_tb.sv` (`doc/notes/logic.rst`); no corner bears on it |
| amp_offset, amp_noise | offset_mv, density_nv | the amplifier alone, closed around a bench source and resistor: input offset (with `--samples`) and input noise at 10 kHz; design-review runs |
| model | agreement_pct, noise_pa, node_gain_pct_per_mv, code | the model in `model/` fitted to block runs at the corner (PNP unit, resistor segment, sources and mirrors against vg, the amplifier's offset, block noise), then the whole circuit at the model's code nearest 20 uA at 27 C, both outputs at 0.6 V, one checked operating point every 25 C from -40 to 85 C and at 27 C; the figure is the largest difference of either output from the model's (`doc/notes/model.rst`) |
| flow | violations, setup_slack_ns, hold_slack_ns | the trim logic through the kit's OpenROAD flow to a finished block (`flow/config.mk`, `flow/iref_trim.sdc`), then OpenSTA on the routed design with the flow's extracted parasitics at the slow and fast Liberty corners, 5 % derate; command bench with no_corners (`doc/notes/flow.rst`) |

Benches that hold one code replace the trim logic with `benches/held_code.spice`, whose register
outputs follow code_in through 500 ohm as after a load, because d_cosim runs in transient analysis
only. A set bit is driven at the vdd pin, so the code ramps with the supply, and the d_cosim netlist
buffers the logic's outputs with kit inverters on the vdd pin. The trim logic itself runs in
`trim_search`. Figures that .meas can't make come from `measure/post.py`, on the raw files that the
decks write.

The test pin's total capacitance, pad, cable and tester included, must not exceed 100 pF, and the
tester's sink must have 1 Gohm or more of output resistance and be within 20 nA of 20.0 uA.
trim_search runs at that capacitance. The comparator resolves 25 nA, so the trim's own error is
budgeted at 45 nA, and the trimmed bench trims each part to 20 uA less and more 45 nA and reports
the worse of the two.

Every operating point that a bench reports or picks its code from is solved through
`benches/checked_op.inc`, which writes it to `points.raw` with every node voltage and ptat, the
voltage across R1 over VT ln 8. The line bench writes its supply sweep the same way. The post step
in `measure/post.py` refuses the run, naming the bench, the point, the node and its value, when a
node of the circuit lies outside -0.1 V to vdd + 0.1 V. A point whose ptat lies outside
1.016 +- 0.03, the band of a balanced core, is solved once more from a power-on ramp of every source
at the same code, and its first solution goes to `replaced.raw`. If the ramp ends balanced, its end
state is the point; if it ends off balance too, that is the circuit's latched state, and the bench
goes on and prints its figures there. The post step prints the points replaced
(`replaced_points`), those still off balance (`unbalanced_points`) and the ratio farthest from
balance (`r1_ratio`) (`doc/failures/latched_state_refused.rst`). The tester's code pins and the run-parameter sources are the bench's own nodes
and are not held to the supply. A missing file or vector fails the run. This covers main, trimmed,
line, trim, noise, loop, current, startup, breakdown and sensitivity, and the best-code decks of
trim_search and startup_logic. Preset reports from transients alone and has no such check.

The code pins come from `benches/code_select.spice`, which reads vselect against a 1 V unit source.
Source stepping scales both alike, so a point finished by source stepping keeps its code, where
floor() of vselect alone stepped through lower codes on the way. Between integers each bit is
interpolated, so the levels are continuous in vselect and exact at every code.

Every deck that trims on operating points uses ngspice's default sparse solver and a 1 Tohm shunt
on every node, because KLU returned operating points that break Kirchhoff's current law
(`doc/failures/klu_operating_points.rst`). Every bench lets the transient that finishes an
operating point missed by gmin and source stepping run for 2 ms, because the default 10 us returned
a snapshot of the start-up, and starts its iterations with the start-up's comparator at rest
(`benches/running_state.inc`), because one point solved from nothing ended above the supply
(`doc/failures/false_operating_points.rst`). Alike parallel strips are
one instance with m and mult in the generated netlists, so the kit's mismatch divides by the
group's area.

The crossings of the ranges (`crossings/crossings.toml`) are a configuration of their own, outside
`signoff/`, for `signoff sim` by hand. CI does not run it. Their runs are in `doc/notes/crossings.rst`.

## CI

`.ci/run` installs the packages, builds the tables, netlists, logic and the core's layout, runs
`make test`, then `signoff run` with `-j $(nproc)` on every configuration in `signoff/` (the
`*.toml` files there that are not limits files), and prints `signoff/pending`. On a clean clone of
5ebf4c9 it took 1117 s on 8 cores, against the 25 min that the project holds it to. A second
clean-clone run on 87394c9, whose changes since are documents only, gave the same table in 1446 s,
so the margin is small. Its longest single run is the model bench at ss_cold (320 s): its sources
deck holds about 1400 kit device instances, and loading them under signoff's ngbehavior=hsa takes
most of its time (the same deck loads in seconds without it, but reads up to 0.1 % apart, so the
bench keeps signoff's setting).

## Documents

`doc/datasheet.rst` gives the pins, the operating conditions, the characteristics and the tester's
trim procedure.

`doc/design_review.rst` keeps the review's cases and the runs that cover them. `doc/notes/` holds
the design notes (tap gain, curvature, noise, start-up, amplifier, mismatch, layout, crossings, the
model and its yield, trim logic testbenches, the logic's flow, raw files), and `doc/failures/` one
note for each design failure met, with its cause and fix.
