enna-column inl: nine rows from 0 to 200 mV, held output against the end-point line
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column

* gain mode and trim code 16, loaded through the code register
.param gain = 4
.include code16.spice
Vrd vrd_in 0 {vdd-0.1}

* 25 mV more transfer each row; ptx_full gives a 200 mV row and starts as the trial step of
* the calibration in row 0
.param calibrating = 1
.param ptx_full = 0.29
Vtx0 ptx_in tx1 pulse(0 {-calibrating*ptx_full} 1.1u 0.3u 0.3u 2.7u 0)
Vtx1 tx1 tx2 pulse(0 {-ptx_full*0.125} 5.1u 0.3u 0.3u 2.7u 0)
Vtx2 tx2 tx3 pulse(0 {-ptx_full*0.250} 9.1u 0.3u 0.3u 2.7u 0)
Vtx3 tx3 tx4 pulse(0 {-ptx_full*0.375} 13.1u 0.3u 0.3u 2.7u 0)
Vtx4 tx4 tx5 pulse(0 {-ptx_full*0.500} 17.1u 0.3u 0.3u 2.7u 0)
Vtx5 tx5 tx6 pulse(0 {-ptx_full*0.625} 21.1u 0.3u 0.3u 2.7u 0)
Vtx6 tx6 tx7 pulse(0 {-ptx_full*0.750} 25.1u 0.3u 0.3u 2.7u 0)
Vtx7 tx7 tx8 pulse(0 {-ptx_full*0.875} 29.1u 0.3u 0.3u 2.7u 0)
Vtx8 tx8 0 pulse(0 {-ptx_full} 33.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col ptx out vcm

* calibration, one full transfer
* The pixel's gain moves with the corner, so a trial transfer sets the full-scale ptx step for
* 202 mV on the column, which keeps the output top near 1.31 V. Only settled levels are read,
* so the trial runs with 10 ns steps.
tran 10n 2u
let ncal = 1
let swing_target = 0.202
.include swing_calibration.spice
if calibration_ok > 0
let step = ptx_step[0]
alterparam ptx_full = $&step
alterparam calibrating = 0
reset

* nine reads
tran 2n 36u
let nreads = 9
.include read_measure.spice

.include inl_fit.spice
end
.endc
.end
