* loop_gain: the two injection sweeps through Xprobe and the loop gain they give
* Needs the variables drive and load, the probe's two nodes. Leaves tloop, tloop_db, tloop_deg,
* ugf_hz and pm_deg in the current plot.
alter v.xprobe.vprobe acmag=1
alter i.xprobe.iprobe acmag=0
ac dec 40 100 1g
set voltage_plot = $curplot
alter v.xprobe.vprobe acmag=0
alter i.xprobe.iprobe acmag=1
ac dec 40 100 1g
set current_plot = $curplot
let tv = -{$voltage_plot}.v($drive)/{$voltage_plot}.v($load)
let forward = -{$current_plot}.i(v.xprobe.vprobe)
let ti = -forward/(1 + forward)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180*cph(tloop)/pi
meas ac ugf_hz when tloop_db=0
meas ac phase_deg find tloop_deg when tloop_db=0
let pm_deg = phase_deg + 180
