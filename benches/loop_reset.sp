enna-column loop_reset: reset-loop phase margin in the mode of gain, loop broken at the op-amp output
.include column_bench.spice
.include loop_probe.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out vo_amp vo sn enna_column_core
Xprobe vo_amp vo loop_probe

* The floating diffusion is held at its reset level by a bench inductor, open above 1 Hz.
Lfd vrd fd 1e12

* reset state: rst closed, DAC at code 16, hold open, pixel out of reset
Vrst_in rst_in 0 {vdd}
Vamp_in amp_in 0 0
Vhold_in hold_in 0 0
Vprst_in prst_in 0 0
Vtx ptx_in 0 0
Vrd vrd_in 0 {vdd-0.1}

* mode through the code register; a first op in reset gives the levels for the second
.param gain = 4
.include register_mode.spice
.include column_nodesets.spice

.control
set num_threads=1
op
.include column_levels.spice
op
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"
.include mode_check.spice

* A figure taken in another mode than the deck's is not printed.
if mode_ok > 0
  set drive = vo_amp
  set load = vo
  .include loop_gain.spice
  let dc_loop_gain_db = tloop_db[0]
  echo "dc_loop_gain_db = $&dc_loop_gain_db"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
