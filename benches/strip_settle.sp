enna-column strip settle: rows of 0, 200 and 0 mV on the analog column, hold-node error 1.0 us after hold rises
.include column_bench.spice
.include read_clocks.spice
.include ../cells/enna_column_analog.spice

* analog column with the register's lines held by the bench at code 16 and the mode, u31 on amp
Xcol vdd vss ibias vcm col rst hold out vo vo sn reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo amp g1 g1_n g8 g8_n enna_column_analog
.param gain = 4
.include register_static.spice
.include register_reset.spice

* three rows and their settling error
.include settle_rows.spice
.end
