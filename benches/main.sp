iref main: both outputs at the best code, found on operating points at the corner's supply and temperature
.include ../ip/iref_top.spice
.include held_code.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param code=32 half_on=1

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100p

* REFERENCE, NORMAL MODE
xiref vdd 0 load_a load_b test 0 0 0 0 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 done iref_top
Rtest test 0 10meg

* ADC BIAS MIRRORS
* Diode-connected nfet_01v8 at about 0.75 V, with an ammeter in series
Va load_a diode_a 0
Vb load_b diode_b 0
XDA diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* Shell variables, because a vector made by let lives only in the plot that was current.

* untrimmed, at the reset code
op
let both = abs(vector(2))
let both[0] = abs(i(va) - 20e-6)
let both[1] = abs(i(vb) - 20e-6)
let worst = 100 * vecmax(both) / 20e-6
set untrimmed_pct = "$&worst"

* successive approximation on operating points, half finger on as in normal mode
set low = 0
set step = 32
repeat 6
  let trial = $low + $step
  set trial = "$&trial"
  alterparam code = $trial
  reset
  op
  if i(va) le 20e-6
    set low = $trial
  end
  let next = $step / 2
  set step = "$&next"
end

* nearest of the two codes around the target
set best = $low
alterparam code = $low
reset
op
let gap = abs(i(va) - 20e-6)
set below = "$&gap"
if $low lt 63
  let upper = $low + 1
  set upper = "$&upper"
  alterparam code = $upper
  reset
  op
  if abs(i(va) - 20e-6) lt $below
    set best = $upper
  end
end

* both outputs at the best code
alterparam code = $best
reset
op
let both = abs(vector(2))
let both[0] = abs(i(va) - 20e-6)
let both[1] = abs(i(vb) - 20e-6)
let error_pct = 100 * vecmax(both) / 20e-6
let out_a_ua = 1e6 * i(va)
let out_b_ua = 1e6 * i(vb)
echo best_code = $best
echo out_a_ua = $&out_a_ua
echo out_b_ua = $&out_b_ua
echo error_pct = $&error_pct
echo untrimmed_pct = $untrimmed_pct
.endc
.end
