enna-column mode noise: .noise in the reset, amplify and hold states in a gain mode, register lines held by the bench
.include column_bench.spice
.include ../cells/enna_column_analog.spice

* analog column with the register's lines held by the bench at code 16 and the mode
Xcol vdd vss ibias vcm col rst hold out vo vo sn reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo amp g1 g1_n g8 g8_n enna_column_analog
.param gain = 8
.include register_static.spice

* Bench element, not part of the column: it closes the loop from vo to sn at DC only, because sn has
* no DC path once rst opens. It is noiseless and open above 1 Hz.
Ldc vo sn 1e12
* The floating diffusion is held at its reset level the same way, so the pixel's reset noise, which
* correlated double sampling removes, does not enter.
Lfd vrd fd 1e12

* static states, reset first
Vrst_in rst_in 0 {vdd}
Vamp_in amp_in 0 0
Vhold_in hold_in 0 0
Vprst_in prst_in 0 0
Vtx ptx_in 0 0
Vrd vrd_in 0 {vdd-0.1}
.include register_reset.spice

.include noise_states.spice
.end
