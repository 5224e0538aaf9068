enna-column mode read: a gain-1 or gain-8 column read over its range, its linearity and its settling
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column

* gain mode and trim code 16, loaded through the code register in the first row
.param gain = 8
.include code16.spice
Vrd vrd_in 0 {vdd-0.1}

* Reads start after settle_rows idle rows, because a new mode moves the DAC's local bias, which
* needs the mode-change latency to settle.
.param settle_rows = 5
Vsettle_rows settle_rows_level 0 {settle_rows}
Vgain gain_level 0 {gain}

* Full scale is 400 mV at gain 1 and 100 mV at gain 8, for an output span of 0.4 V and 0.8 V.
* The target is 1% high at gain 8, as at gain 4, and 2.5% high at gain 1, because the pixel's
* gain falls over a 400 mV swing and the calibration scales its trial linearly (401.7 mV for a
* 1% target at tt).
.param swing_full = {gain == 1 ? 0.41 : 0.101}
.param span_out = {gain == 1 ? 0.4 : 0.8}
Vswing swing_level 0 {swing_full}
Vspan span_level 0 {span_out}

* Rows 0 to 8 step by an eighth of full scale for the linearity fit, row 9 falls back to zero
* and row 10 rises to full scale for the settling. ptx_full starts as a trial step scaled from
* the gain-4 bench's and is then set by the calibration.
.param calibrating = 1
.param ptx_full = {0.29*swing_full/0.202}
.param row0 = {4e-6*settle_rows}
Vtx0 ptx_in tx1 pulse(0 {-calibrating*ptx_full} 1.1u 0.3u 0.3u 2.7u 0)
Vtx1 tx1 tx2 pulse(0 {-ptx_full*0.125} {row0 + 5.1e-6} 0.3u 0.3u 2.7u 0)
Vtx2 tx2 tx3 pulse(0 {-ptx_full*0.250} {row0 + 9.1e-6} 0.3u 0.3u 2.7u 0)
Vtx3 tx3 tx4 pulse(0 {-ptx_full*0.375} {row0 + 13.1e-6} 0.3u 0.3u 2.7u 0)
Vtx4 tx4 tx5 pulse(0 {-ptx_full*0.500} {row0 + 17.1e-6} 0.3u 0.3u 2.7u 0)
Vtx5 tx5 tx6 pulse(0 {-ptx_full*0.625} {row0 + 21.1e-6} 0.3u 0.3u 2.7u 0)
Vtx6 tx6 tx7 pulse(0 {-ptx_full*0.750} {row0 + 25.1e-6} 0.3u 0.3u 2.7u 0)
Vtx7 tx7 tx8 pulse(0 {-ptx_full*0.875} {row0 + 29.1e-6} 0.3u 0.3u 2.7u 0)
Vtx8 tx8 tx9 pulse(0 {-ptx_full} {row0 + 33.1e-6} 0.3u 0.3u 2.7u 0)
Vtx9 tx9 tx10 pulse(0 0 {row0 + 37.1e-6} 0.3u 0.3u 2.7u 0)
Vtx10 tx10 0 pulse(0 {-ptx_full} {row0 + 41.1e-6} 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col ptx out vcm settle_rows_level gain_level swing_level span_level

* calibration, one full transfer in row 0
* Only settled levels are read, so the trial runs with 10 ns steps. Vectors do not outlive the
* plot, so the run length is kept in a variable and the levels are read again after the reads.
tran 10n 2u
meas tran swing_target find v(swing_level) at=1u
meas tran first_row find v(settle_rows_level) at=1u
let stop_seconds = 4e-6*(first_row + 11)
set stop_time = "$&stop_seconds"
let ncal = 1
.include swing_calibration.spice
if calibration_ok > 0
let step = ptx_step[0]
alterparam ptx_full = $&step
alterparam calibrating = 0
reset

* idle rows, then eleven reads
tran 2n $stop_time
meas tran swing_target find v(swing_level) at=1u
meas tran cds_gain find v(gain_level) at=1u
meas tran output_span find v(span_level) at=1u
meas tran first_row find v(settle_rows_level) at=1u
let nreads = 11
.include read_measure.spice
.include read_error.spice
meas tran col_min_v min v(col) from=0.9u to=$stop_time

* linearity over rows 0 to 8
let nreads = 9
.include read_measure.spice
.include inl_fit.spice

* settling over rows 8 to 10: full scale down to zero and back
let first_row = first_row + 8
let nrows = 3
.include settle_error.spice
end
.endc
.end
