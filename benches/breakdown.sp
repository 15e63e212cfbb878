iref mismatch breakdown: output A at the reset code with one device group's mismatch on
.include ../ip/iref_top.spice
.include held_code.spice
.include code_select.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include running_state.inc
.param code=64 group=0

* MISMATCH GROUPS
* 0 all, 1 resistor bodies, 2 resistor heads, 3 nfet_01v8, 4 pfet_01v8, 5 pfet_01v8_lvt,
* 6 gate oxide, 7 PNPs. The kit's own coefficients, with every other group set to zero.
.param sw_mm_sky130_fd_pr__res_high_po = {(group == 0 || group == 1) ? 2.060e-02 : 0}
.param sw_mm_sky130_fd_pr__res_generic_po_head = {(group == 0 || group == 2) ? 6.300e-02 : 0}
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {(group == 0 || group == 3) ? 3.356e-03 : 0}
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8 = {(group == 0 || group == 4) ? 5.856e-03 : 0}
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = {(group == 0 || group == 5) ? 1.089e-02 : 0}
.param sw_mm_tox_lv = {(group == 0 || group == 6) ? 3.443e-03*sw_tox_lv_nom : 0}
.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = {(group == 0 || group == 7) ? 5.537e-02 : 0}
.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = {(group == 0 || group == 7) ? 1.662e-02 : 0}

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE, OUTPUTS HELD
xiref vdd 0 out_a out_b test 0 0 0 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 0
+ c0 c1 c2 c3 c4 c5 c6 done iref_top
Rtest test 0 10meg
Va out_a 0 0.6
Vb out_b 0 0.6

* 1 Tohm from every node to ground, so that gmin stepping ends on the circuit's own state
.option rshunt=1e12
.control
set num_threads=1
.include settled_op.inc
.include checked_op.inc
let out_a_pct = 100 * (i(va) / 20e-6 - 1)
let b_minus_a_pct = 100 * (i(vb) - i(va)) / i(va)
echo out_a_pct = $&out_a_pct
echo b_minus_a_pct = $&b_minus_a_pct

* MIRROR THRESHOLDS
* Each output device's threshold in both outputs, for scripts/mirror_shares.py. Code 64 turns on
* bit 6 alone, so the other fingers' draws do not reach the outputs.
set numdgt = 10
foreach device base_1 base_2 base_part_1 base_part_2 f6_1 f6_2 r_1 r_2 r_3 r_4 r_5 r_6 r_7 r_8 c sto
  set vector = "@m.xiref.xoutputs.xma{$device}.msky130_fd_pr__pfet_01v8_lvt[vth]"
  let threshold = $vector
  echo vth_a_$device = $&threshold
  set vector = "@m.xiref.xoutputs.xmb{$device}.msky130_fd_pr__pfet_01v8_lvt[vth]"
  let threshold = $vector
  echo vth_b_$device = $&threshold
end
foreach device base f6 r
  set vector = "@m.xiref.xoutputs.xsa{$device}.msky130_fd_pr__pfet_01v8[vth]"
  let threshold = $vector
  echo vth_a_$device = $&threshold
  set vector = "@m.xiref.xoutputs.xsb{$device}.msky130_fd_pr__pfet_01v8[vth]"
  let threshold = $vector
  echo vth_b_$device = $&threshold
end
.endc
.end
