enna-column loop_amplify: amplify-loop phase margin in the mode of gain, hold open and closed, loop broken at the op-amp output
.include column_bench.spice
.include loop_probe.spice
.include ../cells/enna_column_analog.spice

* analog column with the register's lines held by the bench at code 16 and the mode, u31 on amp
Xcol vdd vss ibias vcm col rst hold out vo_amp vo sn reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_hi reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo amp g1 g1_n g8 g8_n enna_column_analog
Xprobe vo_amp vo loop_probe
.param gain = 4
.include register_static.spice
.include register_reset.spice

* Bench elements, not part of the column: sn has no DC path once rst opens, so a noiseless
* inductor, open above 1 Hz, closes vo to sn at DC. The floating diffusion is held the same way.
Ldc vo sn 1e12
Lfd vrd fd 1e12

* amplify state: rst open, DAC steered, hold open first
Vrst_in rst_in 0 0
Vamp_in amp_in 0 {vdd}
Vhold_in hold_in 0 0
Vprst_in prst_in 0 0
Vtx ptx_in 0 0
Vrd vrd_in 0 {vdd-0.1}

.control
set num_threads=1
op
set supply = "$&v(vdd)"
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"
set drive = vo_amp
set load = vo

* hold open
.include loop_gain.spice
set pm_open = "$&pm_deg"
echo "pm_open_deg = $pm_open"

* hold closed onto the hold capacitor and the next stage
alter vhold_in dc = $supply
op
.include loop_gain.spice
set pm_closed = "$&pm_deg"
echo "pm_closed_deg = $pm_closed"

let pm_deg = $pm_closed
if $pm_open < $pm_closed
  let pm_deg = $pm_open
end
echo "pm_deg = $&pm_deg"
.endc
.end
