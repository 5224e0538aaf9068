enna-column loop_amplify: amplify-loop phase margin in the mode of gain, hold open and closed, loop broken at the op-amp output
.include column_bench.spice
.include loop_probe.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out vo_amp vo sn enna_column_core
Xprobe vo_amp vo loop_probe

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

* mode through the code register; a first op in reset gives the levels for the second
.param gain = 4
.include register_mode.spice
.include column_nodesets.spice

.control
set num_threads=1
op
.include column_levels.spice
op
set supply = "$&v(vdd)"
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"
.include mode_check.spice
set open_mode_ok = "$&mode_ok"

set drive = vo_amp
set load = vo

* hold open
.include loop_gain.spice
set pm_open = "$&pm_deg"
echo "pm_open_deg = $pm_open"

* hold closed onto the hold capacitor and the next stage
alter vhold_in dc = $supply
op
.include mode_check.spice
set closed_mode_ok = "$&mode_ok"
.include loop_gain.spice
set pm_closed = "$&pm_deg"
echo "pm_closed_deg = $pm_closed"

* A figure taken in another mode than the deck's is not printed.
if $open_mode_ok > 0 and $closed_mode_ok > 0
  let pm_deg = $pm_closed
  if $pm_open < $pm_closed
    let pm_deg = $pm_open
  end
  echo "pm_deg = $&pm_deg"
end
.endc
.end
