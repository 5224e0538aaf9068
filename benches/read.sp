enna-column read: six rows of 0, 100 and 200 mV at two reset levels, trim code 16
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold code0 code1 code2 code3 code4 out enna_column

.include code16.spice

* reset level, vdd - 0.1 V for rows 0 to 2 and vdd - 0.4 V after
Vrd vrd_in 0 pulse({vdd-0.1} {vdd-0.4} 11.9u 10n 10n 1 0)

* pixel transfer, one source a row, 1.25 V at ptx for each volt on the column
.param tx_gain = 1.25
Vtx0 ptx_in tx1 pulse(0 0 1.1u 0.3u 0.3u 2.7u 0)
Vtx1 tx1 tx2 pulse(0 {-tx_gain*0.1} 5.1u 0.3u 0.3u 2.7u 0)
Vtx2 tx2 tx3 pulse(0 {-tx_gain*0.2} 9.1u 0.3u 0.3u 2.7u 0)
Vtx3 tx3 tx4 pulse(0 0 13.1u 0.3u 0.3u 2.7u 0)
Vtx4 tx4 tx5 pulse(0 {-tx_gain*0.1} 17.1u 0.3u 0.3u 2.7u 0)
Vtx5 tx5 0 pulse(0 {-tx_gain*0.2} 21.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
save col out vcm vdd#branch vpix#branch
tran 2n 24u
let nreads = 6
.include read_measure.spice

.include read_error.spice

meas tran col_min_v min v(col) from=0.9u to=24u
meas tran ivdd avg i(vdd) from=20u to=24u
meas tran ivpix avg i(vpix) from=20u to=24u
let supply_ua = -1e6*(ivdd + ivpix)
echo "supply_ua = $&supply_ua"
.endc
.end
