enna-column settle: rows of 0, 200 and 0 mV, hold-node error 1.0 us after hold rises
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold code0 code1 code2 code3 code4 out enna_column

.include code16.spice
Vrd vrd_in 0 {vdd-0.1}

* the 200 mV row moves the hold node up by 0.8 V, the last row back down
.param tx_gain = 1.25
Vtx1 ptx_in 0 pulse(0 {-tx_gain*0.2} 5.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save out
tran 2n 12u

* error at 3.0 us of each row against the level at hold's fall, as a share of the step
let worst = 0
let k = 1
while k < 3
  let t_before = 4e-6*k - 0.35e-6
  let t_check = 4e-6*k + 3.0e-6
  let t_fall = 4e-6*k + 3.599e-6
  meas tran level_before find v(out) at=$&t_before
  meas tran level_check find v(out) at=$&t_check
  meas tran level_fall find v(out) at=$&t_fall
  let step = level_fall - level_before
  let share = 100*abs(level_check - level_fall)/abs(step)
  echo "row $&k step $&step V error $&share %"
  if share > worst
    let worst = share
  end
  let k = k + 1
end
echo "error_pct = $&worst"
.endc
.end
