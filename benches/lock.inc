* ============================================================================
* lock.inc   cycles from the release of RSTN to lock
* ============================================================================
* Needs drain1 and drain2 of turn_on.inc and release, the cycle in which
* RSTN rises. Lock is the first cycle from which every turn-on of both legs
* stays at 10 % of the supply or less to the end of the window. It is
* printed only if the window holds at least 10 cycles past it.

.control
let lock = -1
let c = cycles - 1
while c >= release
  if max(drain1[c], drain2[c]) > 10
    break
  end
  if min(drain1[c], drain2[c]) > -1000
    let lock = c
  end
  let c = c - 1
end
if lock >= 0
  if lock le cycles - 10
    let lock_cycles = lock - release
    print lock_cycles
  else
    echo "lock: lock at cycle $&lock leaves fewer than 10 cycles of the window"
  end
else
  echo "lock: no lock within the window"
end
.endc
