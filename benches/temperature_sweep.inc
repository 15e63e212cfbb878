* OUTPUTS OVER TEMPERATURE
* Control lines, included inside a bench's .control block. Both outputs at the code and conditions
* that the bench has set, on one operating point per temperature from -40 to 85 C in steps of 25 C,
* written to $sweep_file as out_a and out_b against temp. A DC sweep of temp gave outputs that
* wandered by 0.2 % between neighbouring points and differed by 0.1 % from an operating point at the
* same temperature, so it is not used. The steps are as coarse as the box allows: a bow of 0.4 % over
* the range, sampled every 25 C, is read within 0.02 %. The ratio of the voltage across R1 to VT ln 8
* goes with the outputs as ptat, so that the post-processing can refuse a point that is not a state
* of a balanced core. The list is kept above 0 by an offset of 100 C, because compose reads a minus
* sign in its list as a subtraction.
set shifted = ( )
set outputs_a = ( )
set outputs_b = ( )
set ratios = ( )
foreach temperature -40 -15 10 35 60 85
  option temp = $temperature
  .include checked_op.inc
  let point = $temperature + 100
  let output_a = abs(i(va))
  let output_b = abs(i(vb))
  let ratio = ptat
  set shifted = ( $shifted "$&point" )
  set outputs_a = ( $outputs_a "$&output_a" )
  set outputs_b = ( $outputs_b "$&output_b" )
  set ratios = ( $ratios "$&ratio" )
end
option temp = 27
setplot new
compose shifted values $shifted
compose out_a values $outputs_a
compose out_b values $outputs_b
compose ptat values $ratios
let temp = shifted - 100
setscale temp
write $sweep_file temp out_a out_b ptat
