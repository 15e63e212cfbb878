* NEAREST CODE BY WALKING
* Control lines, included inside a bench's .control block after best_code.inc. Starting from the code
* in $best, it walks to the largest code whose output A is not above $target and leaves in $best the
* nearer of that code and the next, as best_code.inc does. A second target a few tens of nA away
* needs one to three operating points this way instead of eight.
set low = $best
alter vselect dc = $low
.include checked_op.inc
while $low gt 0
  if i(va) le $target
    break
  end
  let next = $low - 1
  set low = "$&next"
  alter vselect dc = $low
  .include checked_op.inc
end
let gap = abs(i(va) - $target)
set below = "$&gap"
set best = $low
while $low lt 127
  let next = $low + 1
  set next = "$&next"
  alter vselect dc = $next
  .include checked_op.inc
  if i(va) gt $target
    if abs(i(va) - $target) lt $below
      set best = $next
    end
    break
  end
  set low = $next
  let gap = abs(i(va) - $target)
  set below = "$&gap"
  set best = $low
end
alter vselect dc = $best
