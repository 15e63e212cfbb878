* CHECKED OPERATING POINT
* Control lines, included in place of op. The point goes to points.raw with every node voltage and
* ptat, the voltage across R1 over VT ln 8, and measure.post refuses the run if a node lies outside
* -0.1 V to vdd + 0.1 V, a state of the equations that no device of the circuit can hold.
* A point off the core's balance (ptat outside 1.016 +- 0.03, the band of measure.post) is solved once
* more by a transient from a power-on ramp of every source at the same code, and its first solution
* goes to replaced.raw. If the ramp ends balanced, that end state is the point; if it ends off balance
* too, the circuit latches there, and the bench goes on so that its figures show it.
op
let ptat = (v(xiref.b) - v(xiref.xcore.e2)) / (8.617333e-5 * ($temp + 273.15) * ln(8))
if abs(ptat - 1.016) gt 0.03
  if $?appendwrite
    write replaced.raw
  else
    set appendwrite
    write replaced.raw
    unset appendwrite
  end
  optran 0 0 0 1u 2m 20u
  op
  optran 1 1 1 1u 2m 0
  let ptat = (v(xiref.b) - v(xiref.xcore.e2)) / (8.617333e-5 * ($temp + 273.15) * ln(8))
end
if $?appendwrite
  write points.raw
else
  set appendwrite
  write points.raw
  unset appendwrite
end
