* enna_column: one pixel column, CDS amplifier of gain 1, 4 or 8 with trim and sample-and-hold

.include enna_column_analog.spice

* column with the op-amp output brought out twice and the summing node brought out, so the
* loop, noise and supply benches can break the loop or close it at DC
.subckt enna_column_core vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out vo_amp vo sn
Xanalog vdd vss ibias vcm col rst hold out vo_amp vo sn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 g1 g1_n g8 g8_n enna_column_analog
Xlogic sclk sdi load reset amp sdo u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 g1 g1_n g8 g8_n vdd vss trim_logic
.ends enna_column_core

.subckt enna_column vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out
Xcore vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out vo vo sn enna_column_core
.ends enna_column
