enna-column settle: rows of 0, 200 and 0 mV, hold-node error 1.0 us after hold rises
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column

* gain mode and trim code 16, loaded through the code register
.param gain = 4
.include code16.spice

* three rows and their settling error
.include settle_rows.spice
.end
