iref loop: margins of the error amplifier loop, broken at vg by Tian's method with the whole circuit as load
.include iref_top_loop.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64
.param probe_v=1 probe_i=0

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE
xiref vdd 0 load_a load_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done vg_amp vg iref_top_loop
Rtest test 0 10meg

* LOOP PROBE
* Amplifier output on the vg_amp side, every other gate on vg
Vprobe vg_amp vg dc 0 ac {probe_v}
Iprobe 0 vg_amp dc 0 ac {probe_i}

* ADC BIAS MIRRORS
XDA load_a load_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB load_b load_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc

* Each code puts a different share of the fingers' gates on vg, so the loop is broken at codes 0, 64
* and 127 and the worst margins are the figures.
set worst_phase = 1000
set worst_gain = 1000
foreach trial 0 64 127

  * OPERATING POINT
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  alter vselect dc = $trial
  .include checked_op.inc

  * VOLTAGE INJECTION
  ac dec 50 10 1g
  let v_voltage = v(vg_amp)
  let i_voltage = i(vprobe)
  let gates = v(vg)
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  alter vselect dc = $trial
  ac dec 50 10 1g
  let v_voltage = {$voltage_plot}.v_voltage
  let i_voltage = {$voltage_plot}.i_voltage
  let gates = {$voltage_plot}.gates
  let v_current = v(vg_amp)
  let i_current = i(vprobe)

  * CAPACITANCE ON VG
  * The probe's current flows into the gates alone, so their admittance gives the capacitance at 10 kHz.
  let susceptance = imag(i_voltage / gates)
  meas ac vg_susceptance find susceptance at=10k
  let vg_cap_pf = 1e12 * vg_susceptance / (2 * pi * 10k)

  * RETURN RATIO
  * Tian's combination gives T with a phase near 0 deg at DC for negative feedback,
  * so the margin is 180 deg plus the phase of T at unity gain.
  let tian = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
  let loop_gain = tian / (1 - tian)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let top = length(gain_db) - 1
  let dc_loop_gain_db = gain_db[0]
  let dc_phase_deg = phase_deg[0]

  * SANITY
  * Stop before any figure is printed, so a missing margin fails its row instead of reading as a number.
  if abs(dc_phase_deg) gt 90
    echo loop phase at the lowest frequency is $&dc_phase_deg deg at code $trial and not that of negative feedback
    quit 1
  end
  if dc_loop_gain_db le 0
    echo loop gain at the lowest frequency is only $&dc_loop_gain_db dB at code $trial
    quit 1
  end
  let top_gain_db = gain_db[top]
  if top_gain_db ge 0
    echo loop gain is still $&top_gain_db dB at the top of the sweep at code $trial
    quit 1
  end

  * PHASE MARGIN
  meas ac crossover_hz when gain_db=0 fall=1
  meas ac crossover_phase_deg find phase_deg at=crossover_hz
  let phase_margin = 180 + crossover_phase_deg

  * GAIN MARGIN
  * Where the phase stays above -180 deg over the whole sweep, the margin is read at the top frequency.
  if vecmin(phase_deg) le -180
    meas ac phase_crossover_hz when phase_deg=-180 fall=1
    meas ac phase_crossover_gain_db find gain_db at=phase_crossover_hz
    let gain_margin = -phase_crossover_gain_db
  else
    let top_phase_deg = phase_deg[top]
    let gain_margin = -gain_db[top]
    echo phase stays above -180 deg over the sweep and ends at $&top_phase_deg deg at code $trial
  end

  echo phase_margin_code_$trial = $&phase_margin
  echo gain_margin_code_$trial = $&gain_margin
  echo unity_gain_hz_code_$trial = $&crossover_hz
  echo dc_loop_gain_db_code_$trial = $&dc_loop_gain_db
  echo vg_cap_pf_code_$trial = $&vg_cap_pf
  if phase_margin lt $worst_phase
    set worst_phase = "$&phase_margin"
  end
  if gain_margin lt $worst_gain
    set worst_gain = "$&gain_margin"
  end
end

echo phase_margin_deg = $worst_phase
echo gain_margin_db = $worst_gain
.endc
.end
