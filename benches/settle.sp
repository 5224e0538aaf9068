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

let nrows = 3
.include settle_error.spice
.endc
.end
