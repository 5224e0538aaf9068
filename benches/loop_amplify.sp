enna-column loop_amplify: amplify-loop phase margin with hold open and closed, loop broken at the op-amp output
.include column_bench.spice
.include loop_probe.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold code0 code1 code2 code3 code4 out vo_amp vo sn enna_column_core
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
Vcode0 code_in0 0 0
Vcode1 code_in1 0 0
Vcode2 code_in2 0 0
Vcode3 code_in3 0 0
Vcode4 code_in4 0 {vdd}

.control
set num_threads=1
op
set supply = "$&v(vdd)"
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"

* hold open: voltage, then current injection
ac dec 40 100 1g
alter v.xprobe.vprobe acmag=0
alter i.xprobe.iprobe acmag=1
ac dec 40 100 1g
let tv = -ac1.v(vo_amp)/ac1.v(vo)
let forward = -ac2.i(v.xprobe.vprobe)
let ti = -forward/(1 + forward)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180*cph(tloop)/pi
meas ac ugf_open_hz when tloop_db=0
meas ac phase_open_deg find tloop_deg when tloop_db=0
let pm_open_deg = phase_open_deg + 180
echo "pm_open_deg = $&pm_open_deg"
set pm_open = "$&pm_open_deg"

* hold closed onto the hold capacitor and the next stage
alter vhold_in dc = $supply
alter v.xprobe.vprobe acmag=1
alter i.xprobe.iprobe acmag=0
ac dec 40 100 1g
alter v.xprobe.vprobe acmag=0
alter i.xprobe.iprobe acmag=1
ac dec 40 100 1g
let tv = -ac3.v(vo_amp)/ac3.v(vo)
let forward = -ac4.i(v.xprobe.vprobe)
let ti = -forward/(1 + forward)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180*cph(tloop)/pi
meas ac ugf_closed_hz when tloop_db=0
meas ac phase_closed_deg find tloop_deg when tloop_db=0
let pm_closed_deg = phase_closed_deg + 180
echo "pm_closed_deg = $&pm_closed_deg"

let pm_deg = pm_closed_deg
if $pm_open < pm_closed_deg
  let pm_deg = $pm_open
end
echo "pm_deg = $&pm_deg"
.endc
.end
