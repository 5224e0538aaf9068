* register_static: the code register's lines held static by kit buffers, for small-signal decks in
* a mode other than gain 4, which no register reset can give at an operating point
* Code 16 (u0 to u15 high, u16 to u30 low) with u31 following amp, as the decoder drives them,
* and the mode lines of gain (1, 4 or 8). sdo, which the next column's buffer reads, stays low.
Vreg_hi reg_hi_in 0 {vdd}
Vreg_lo reg_lo_in 0 0
Xbuf_hi reg_hi_in vss vss vdd vdd reg_hi sky130_fd_sc_hd__buf_2
Xbuf_lo reg_lo_in vss vss vdd vdd reg_lo sky130_fd_sc_hd__buf_2
Xbuf_sdo reg_lo_in vss vss vdd vdd sdo sky130_fd_sc_hd__buf_2

Vg1_in g1_in 0 {gain == 1 ? vdd : 0}
Vg1_n_in g1_n_in 0 {gain == 1 ? 0 : vdd}
Vg8_in g8_in 0 {gain == 8 ? vdd : 0}
Vg8_n_in g8_n_in 0 {gain == 8 ? 0 : vdd}
Xbuf_g1 g1_in vss vss vdd vdd g1 sky130_fd_sc_hd__buf_2
Xbuf_g1_n g1_n_in vss vss vdd vdd g1_n sky130_fd_sc_hd__buf_2
Xbuf_g8 g8_in vss vss vdd vdd g8 sky130_fd_sc_hd__buf_2
Xbuf_g8_n g8_n_in vss vss vdd vdd g8_n sky130_fd_sc_hd__buf_2

* A gain that is no mode gives this resistor an infinite value, and ngspice stops on it.
Rmode_check mode_check 0 {1k/((gain == 1) + (gain == 4) + (gain == 8))}
