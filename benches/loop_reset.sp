enna-column loop_reset: reset-loop phase margin, loop broken at the op-amp output
.include column_bench.spice
.include loop_probe.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold code0 code1 code2 code3 code4 out vo_amp vo sn enna_column_core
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
Vcode0 code_in0 0 0
Vcode1 code_in1 0 0
Vcode2 code_in2 0 0
Vcode3 code_in3 0 0
Vcode4 code_in4 0 {vdd}

.control
set num_threads=1
op
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"

* voltage, then current injection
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
meas ac ugf_hz when tloop_db=0
meas ac phase_deg find tloop_deg when tloop_db=0
let pm_deg = phase_deg + 180
let dc_loop_gain_db = tloop_db[0]
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
