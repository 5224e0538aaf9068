* settle_rows: three reads of 0, full-scale and 0 on the column after a swing calibration, and the
* hold-node error 1.0 us after hold rises; the including deck instantiates the column as Xcol,
* sets .param gain and gives its register lines
* full-scale column swing of the mode, 0.808 V at the hold node over the gain (0.404 V at gain 1)
Vswing swing_level 0 {gain == 1 ? 0.404 : 0.808/gain}
Vrd vrd_in 0 {vdd-0.1}

* the 200 mV row moves the hold node up by 0.8 V, the last row back down; ptx_full gives the
* 200 mV row and starts as the trial step of the calibration in row 0
.param calibrating = 1
.param ptx_full = {gain == 1 ? 0.58 : 1.16/gain}
Vtx0 ptx_in tx1 pulse(0 {-calibrating*ptx_full} 1.1u 0.3u 0.3u 2.7u 0)
Vtx1 tx1 0 pulse(0 {-ptx_full} 5.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col ptx out swing_level

* calibration, one full transfer
* The pixel's gain moves with the corner, so a trial transfer sets the full-scale ptx step for
* the mode's swing on the column (202 mV at gain 4), which keeps the output top near 1.31 V.
* Only settled levels are read, so the trial runs with 10 ns steps.
tran 10n 2u
let ncal = 1
let swing_target = v(swing_level)[0]
.include swing_calibration.spice
if calibration_ok > 0
let step = ptx_step[0]
alterparam ptx_full = $&step
alterparam calibrating = 0
reset

* three reads
tran 2n 12u
let nrows = 3
let first_row = 0
.include settle_error.spice
end
.endc
