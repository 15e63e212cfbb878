* OUTPUTS OVER TEMPERATURE
* Control lines, included inside a bench's .control block. Both outputs at the code and conditions
* that the bench has set, on one operating point per temperature, written as one plot of out_a and
* out_b against temp to $sweep_file. A DC temperature sweep landed on points off the circuit's own
* state (doc/failures/false_operating_points.rst), while fresh operating points at the same
* temperatures did not. The list is kept above 0 by an offset of 100 C, because compose reads a
* minus sign in its list as a subtraction.
set shifted = ( )
set outputs_a = ( )
set outputs_b = ( )
set retried = 0
set previous = 0
set at_27 = 0
foreach temperature 27 56 85 10.25 -6.5 -23.25 -40
  option temp = $temperature
  op
  * A balanced core carries VT ln 8 across R1, 1.6 % more with its base currents, and neighbouring
  * points lie within 1 % of each other. A point that breaks either is off the circuit's own state,
  * so it is solved again from 27 C in two steps.
  let ptat = (v(xiref.b) - v(xiref.xcore.e2)) / (8.617333e-5 * ($temperature + 273.15) * ln(8))
  let jump = 0
  if $previous gt 0
    let jump = abs(abs(i(va)) / $previous - 1)
  end
  if abs(ptat - 1.016) gt 0.03 or jump gt 0.01
    let retried = $retried + 1
    set retried = "$&retried"
    let halfway = (27 + $temperature) / 2
    set halfway = "$&halfway"
    option temp = 27
    op
    option temp = $halfway
    op
    option temp = $temperature
    op
  end
  let point = $temperature + 100
  let output_a = abs(i(va))
  let output_b = abs(i(vb))
  set shifted = ( $shifted "$&point" )
  set outputs_a = ( $outputs_a "$&output_a" )
  set outputs_b = ( $outputs_b "$&output_b" )
  set previous = "$&output_a"
  if $at_27 eq 0
    set at_27 = "$&output_a"
  end
  if $temperature eq 85
    set previous = $at_27
  end
end
option temp = 27
setplot new
compose shifted values $shifted
compose out_a values $outputs_a
compose out_b values $outputs_b
let temp = shifted - 100
setscale temp
write $sweep_file temp out_a out_b
echo retried_points = $retried
