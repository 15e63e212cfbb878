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
foreach temperature 27 56 85 10.25 -6.5 -23.25 -40
  option temp = $temperature
  op
  let point = $temperature + 100
  let output_a = abs(i(va))
  let output_b = abs(i(vb))
  set shifted = ( $shifted "$&point" )
  set outputs_a = ( $outputs_a "$&output_a" )
  set outputs_b = ( $outputs_b "$&output_b" )
end
option temp = 27
setplot new
compose shifted values $shifted
compose out_a values $outputs_a
compose out_b values $outputs_b
let temp = shifted - 100
setscale temp
write $sweep_file temp out_a out_b
