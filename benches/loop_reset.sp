enna-column loop_reset: reset-loop phase margin in the mode of gain, loop broken at the op-amp output
.include column_bench.spice
.include loop_probe.spice
.include ../cells/enna_column_analog.spice

* analog column with the register's lines held by the bench at code 16 and the mode, u31 on amp
Xcol vdd vss ibias vcm col rst hold out vo_amp vo sn reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo amp g1 g1_n g8 g8_n enna_column_analog
Xprobe vo_amp vo loop_probe
.param gain = 4
.include register_static.spice
.include register_reset.spice

* The floating diffusion is held at its reset level by a bench inductor, open above 1 Hz.
Lfd vrd fd 1e12

* reset state: rst closed, DAC at code 16, hold open, pixel out of reset
Vrst_in rst_in 0 {vdd}
Vamp_in amp_in 0 0
Vhold_in hold_in 0 0
Vprst_in prst_in 0 0
Vtx ptx_in 0 0
Vrd vrd_in 0 {vdd-0.1}

.control
set num_threads=1
op
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"
set drive = vo_amp
set load = vo
.include loop_gain.spice
let dc_loop_gain_db = tloop_db[0]
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
