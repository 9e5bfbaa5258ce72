Power sweep at 22 GHz through the unbalanced resistive L-pad
* ============================================================================
* levels.sp    Five 22 GHz levels through a linear pad
* ============================================================================

.param level_dbm=-30
.param amplitude={2*sqrt(2*50*1e-3*10**(level_dbm/10))}

* Source of available power level_dbm behind 50 ohm; the pad's |S21| is 2/7
vs      src 0  dc 0 sin(0 {amplitude} 22g)
rs      src p1 50
rseries p1  p2 100
rshunt  p2  0  50
rload   p2  0  50

.control
set num_threads=1
let index = 0
foreach level -30 -20 -10 0 10
  alterparam level_dbm=$level
  reset
  tran 0.5p 1.5n 0 0.5p
  set name = p1db_$&index
  set suffix = .raw
  write $name$suffix v(src) v(p2)
  let index = index + 1
end
.endc

.end
