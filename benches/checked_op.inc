* CHECKED OPERATING POINT
* Control lines, included in place of op. The point goes to points.raw with every node voltage and
* ptat, the voltage across R1 over VT ln 8, and measure.post refuses the run if a node lies outside
* -0.1 V to vdd + 0.1 V or the core is off its balance. Such points are states of the equations that
* the circuit can't reach, found when an operating point is solved from nothing.
op
let ptat = (v(xiref.b) - v(xiref.xcore.e2)) / (8.617333e-5 * ($temp + 273.15) * ln(8))
if $?appendwrite
  write points.raw
else
  set appendwrite
  write points.raw
  unset appendwrite
end
