enna-column read: six rows of 0, 100 and 200 mV at two reset levels, trim code 16
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column

* gain mode and trim code 16, loaded through the code register
.param gain = 4
.include code16.spice

* reset level, vdd - 0.1 V for rows 0 to 2 and vdd - 0.4 V after, from row 1 in the calibration
.param calibrating = 1
Vrd vrd_in 0 pulse({vdd-0.1} {vdd-0.4} {11.9u - 8u*calibrating} 10n 10n 1 0)

* pixel transfer, one source a row; ptx_full_a and ptx_full_b give 200 mV rows at the first and
* second reset level, and start as the trial step of the calibration
.param ptx_full_a = 0.29 ptx_full_b = 0.26
Vtx0 ptx_in tx1 pulse(0 {-calibrating*ptx_full_a} 1.1u 0.3u 0.3u 2.7u 0)
Vtx1 tx1 tx2 pulse(0 {-calibrating*ptx_full_b - (1 - calibrating)*0.5*ptx_full_a} 5.1u 0.3u 0.3u 2.7u 0)
Vtx2 tx2 tx3 pulse(0 {-ptx_full_a} 9.1u 0.3u 0.3u 2.7u 0)
Vtx3 tx3 tx4 pulse(0 0 13.1u 0.3u 0.3u 2.7u 0)
Vtx4 tx4 tx5 pulse(0 {-0.5*ptx_full_b} 17.1u 0.3u 0.3u 2.7u 0)
Vtx5 tx5 0 pulse(0 {-ptx_full_b} 21.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col ptx out vcm vdd#branch vpix#branch

* calibration, one full transfer at each reset level
* The pixel's gain moves with the corner, so a trial transfer sets the full-scale ptx step for
* 202 mV on the column, which keeps the output top near 1.31 V. Only settled levels are read,
* so the trial runs with 10 ns steps.
tran 10n 6u
let ncal = 2
let swing_target = 0.202
.include swing_calibration.spice
if calibration_ok > 0
let step_a = ptx_step[0]
let step_b = ptx_step[1]
alterparam ptx_full_a = $&step_a
alterparam ptx_full_b = $&step_b
alterparam calibrating = 0
reset

* six reads
tran 2n 24u
let nreads = 6
.include read_measure.spice

.include read_error.spice

meas tran col_min_v min v(col) from=0.9u to=24u
meas tran ivdd avg i(vdd) from=20u to=24u
meas tran ivpix avg i(vpix) from=20u to=24u
let supply_ua = -1e6*(ivdd + ivpix)
echo "supply_ua = $&supply_ua"
end
.endc
.end
