enna-column inl: nine rows from 0 to 200 mV, held output against the end-point line
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold code0 code1 code2 code3 code4 out enna_column

.include code16.spice
Vrd vrd_in 0 {vdd-0.1}

* 25 mV more transfer each row
.param tx_gain = 1.25
Vtx1 ptx_in tx2 pulse(0 {-tx_gain*0.025} 5.1u 0.3u 0.3u 2.7u 0)
Vtx2 tx2 tx3 pulse(0 {-tx_gain*0.050} 9.1u 0.3u 0.3u 2.7u 0)
Vtx3 tx3 tx4 pulse(0 {-tx_gain*0.075} 13.1u 0.3u 0.3u 2.7u 0)
Vtx4 tx4 tx5 pulse(0 {-tx_gain*0.100} 17.1u 0.3u 0.3u 2.7u 0)
Vtx5 tx5 tx6 pulse(0 {-tx_gain*0.125} 21.1u 0.3u 0.3u 2.7u 0)
Vtx6 tx6 tx7 pulse(0 {-tx_gain*0.150} 25.1u 0.3u 0.3u 2.7u 0)
Vtx7 tx7 tx8 pulse(0 {-tx_gain*0.175} 29.1u 0.3u 0.3u 2.7u 0)
Vtx8 tx8 0 pulse(0 {-tx_gain*0.200} 33.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col out vcm
tran 2n 36u
let nreads = 9
.include read_measure.spice

.include inl_fit.spice
.endc
.end
