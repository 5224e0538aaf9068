* swing_calibration: ptx step for a column swing of swing_target, from one trial transfer a row
* Needs ncal, swing_target and a finished transient with a transfer in rows 0 to ncal - 1. The
* pixel's gain is the column swing over the ptx step, both read before rst falls and after the
* transfer. A trial swing outside half to twice the target means the trial did not transfer as
* meant, so calibration_ok drops to 0 and ptx_step keeps no value for that row.
* one spare entry, because ngspice will not index a vector of length 1
let ptx_step = vector(ncal + 1)
let calibration_ok = 1
let k = 0
while k < ncal
  let t_before = 4e-6*k + 0.99e-6
  let t_after = 4e-6*k + 1.9e-6
  let col_before = 1e30
  let col_after = 1e30
  let ptx_before = 1e30
  let ptx_after = 1e30
  meas tran col_before find v(col) at=$&t_before
  meas tran col_after find v(col) at=$&t_after
  meas tran ptx_before find v(ptx) at=$&t_before
  meas tran ptx_after find v(ptx) at=$&t_after
  let ptx_step[k] = 0
  if abs(col_before) + abs(col_after) + abs(ptx_before) + abs(ptx_after) > 1e29
    echo "swing_calibration: a level of row $&k is missing"
    let calibration_ok = 0
  else
    let trial_swing = col_before - col_after
    let trial_ptx = ptx_before - ptx_after
    if trial_swing < swing_target/2 or trial_swing > 2*swing_target or trial_ptx <= 0
      echo "swing_calibration: row $&k swing $&trial_swing V for $&trial_ptx V at ptx is out of range"
      let calibration_ok = 0
    else
      let ptx_step[k] = swing_target*trial_ptx/trial_swing
      let trial_mv = 1e3*trial_swing
      let row_step = ptx_step[k]
      echo "calibration row $&k swing $&trial_mv mV for $&trial_ptx V at ptx, step $&row_step V"
    end
  end
  let k = k + 1
end
