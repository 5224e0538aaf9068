* enna_column_analog: the five analog blocks of one column, drawn as one strip
* the register's lines as ports so that a bench can run the register apart
.subckt enna_column_analog vdd vss ibias vcm col rst hold out vo_amp vo sn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 g1 g1_n g8 g8_n
Xload col vbn vdd vss column_load
Xcds col sn vo rst g1 g1_n g8 g8_n vdd vss cds
Xamp vcm sn vo_amp ibias vbn d1 d2 g1 g1_n vdd vss opamp
Xdac d1 d2 vbn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 g1 g1_n g8 g8_n vdd vss trim_dac
Xsh vo out hold vdd vss sample_hold
.ends enna_column_analog
