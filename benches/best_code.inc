* BEST CODE ON OPERATING POINTS
* Control lines, included inside a bench's .control block. A successive approximation on operating
* points, at the conditions that the bench has set, leaves in $best the code whose output A lies
* nearest $target (in amperes), with the rounding finger on as in normal mode. Results are kept in
* shell variables because a vector made by let lives only in the plot that was current.
set low = 0
set step = 64
repeat 7
  let trial = $low + $step
  set trial = "$&trial"
  alter vselect dc = $trial
  .include checked_op.inc
  if i(va) le $target
    set low = $trial
  end
  let next = $step / 2
  set step = "$&next"
end

* nearest of the two codes around 20 uA
set best = $low
alter vselect dc = $low
.include checked_op.inc
let gap = abs(i(va) - $target)
set below = "$&gap"
if $low lt 127
  let upper = $low + 1
  set upper = "$&upper"
  alter vselect dc = $upper
  .include checked_op.inc
  if abs(i(va) - $target) lt $below
    set best = $upper
  end
end
alter vselect dc = $best
