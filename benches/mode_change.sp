enna-column mode change: the first read after a change from gain 1 to gain 4, at the latency
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column

* Gain 1 with code 0 from the first row, then gain 4 with code 0 in the reset of row 5, once
* gain 1 has held for the 20 us latency. Code 0 holds the DAC's whole down span, the largest
* shift a trimmed column carries, so an unsettled unit current shows in full. Every row is dark.
.include mode_change_load.spice
Vrd vrd_in 0 {vdd-0.1}
Vtx ptx_in 0 0

.control
set num_threads=1
save out vcm

* Row 10 is the first whose hold falls 20 us or more after the change's load edge at 20.48 us,
* and row 15 reads the same level once the DAC's bias has settled. Only settled levels are
* read, so the run takes 10 ns steps.
tran 10n 64u
let first_read = 1e30
let settled_read = 1e30
let first_vcm = 1e30
let settled_vcm = 1e30
meas tran first_read find v(out) at=43.65u
meas tran first_vcm find v(vcm) at=43.65u
meas tran settled_read find v(out) at=63.65u
meas tran settled_vcm find v(vcm) at=63.65u
if abs(first_read) + abs(settled_read) + abs(first_vcm) + abs(settled_vcm) < 1e29
  let first_mv = 1e3*(first_read - first_vcm)/4
  let settled_mv = 1e3*(settled_read - settled_vcm)/4
  let error_mv = abs(first_mv - settled_mv)
  echo "shift_mv = $&settled_mv"
  echo "error_mv = $&error_mv"
end
.endc
.end
