enna-column strip settle: rows of 0, 200 and 0 mV on the analog column, hold-node error 1.0 us after hold rises
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column_analog.spice

* analog column with the register's lines held by the bench at code 16 and the mode, u31 on amp
Xcol vdd vss ibias vcm col rst hold out vo vo sn reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo amp g1 g1_n g8 g8_n enna_column_analog
.param gain = 4
.include register_static.spice
.include register_reset.spice
* full-scale column swing of the mode, 0.808 V at the hold node over the gain (0.404 V at gain 1)
Vswing swing_level 0 {gain == 1 ? 0.404 : 0.808/gain}
Vrd vrd_in 0 {vdd-0.1}

* the full row moves the hold node up by 0.8 V, the last row back down; ptx_full gives the full
* row and starts as the trial step of the calibration in row 0
.param calibrating = 1
.param ptx_full = {gain == 1 ? 0.58 : 1.16/gain}
Vtx0 ptx_in tx1 pulse(0 {-calibrating*ptx_full} 1.1u 0.3u 0.3u 2.7u 0)
Vtx1 tx1 0 pulse(0 {-ptx_full} 5.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col ptx out swing_level

* calibration, one full transfer, with 10 ns steps since only settled levels are read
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
.end
