* settle_error: hold-node error 3.0 us into rows 1 to nrows - 1, counted from first_row, against
* the level at hold's fall,
* as a share of the step from the previous row's held level, and the smallest step
let worst = 0
let least_step = 1e30
let levels_ok = 1
let k = 1
while k < nrows
  let t_before = 4e-6*(k + first_row) - 0.35e-6
  let t_check = 4e-6*(k + first_row) + 3.0e-6
  let t_fall = 4e-6*(k + first_row) + 3.599e-6
  let level_before = 1e30
  let level_check = 1e30
  let level_fall = 1e30
  meas tran level_before find v(out) at=$&t_before
  meas tran level_check find v(out) at=$&t_check
  meas tran level_fall find v(out) at=$&t_fall
  if abs(level_before) + abs(level_check) + abs(level_fall) > 1e29
    echo "settle_error: a level of row $&k is missing"
    let levels_ok = 0
  end
  let step = level_fall - level_before
  let share = 100*abs(level_check - level_fall)/abs(step)
  echo "row $&k step $&step V error $&share %"
  if share > worst
    let worst = share
  end
  if abs(step) < least_step
    let least_step = abs(step)
  end
  let k = k + 1
end
if levels_ok > 0
  echo "error_pct = $&worst"
  echo "step_v = $&least_step"
end
