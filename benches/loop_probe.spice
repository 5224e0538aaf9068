* loop_probe: place "Xprobe DRIVE LOAD loop_probe" between the op-amp output (DRIVE) and its load (LOAD), then run the two .ac sweeps below, T = (Tv Ti - 1)/(Tv + Ti + 2)
*
* Tian's combined injection (Middlebrook's general loop gain). The first sweep drives the series
* voltage source, the second the shunt current source into LOAD, so the real load stays on the
* output in both. The instance must be named Xprobe for the alter lines, and ac1 and ac2 must be
* the deck's first two ac plots.
*
*   ac dec 40 100 1g
*   alter v.xprobe.vprobe acmag=0
*   alter i.xprobe.iprobe acmag=1
*   ac dec 40 100 1g
*   let tv = -ac1.v(DRIVE)/ac1.v(LOAD)
*   let forward = -ac2.i(v.xprobe.vprobe)
*   let ti = -forward/(1 + forward)
*   let tloop = (tv*ti - 1)/(tv + ti + 2)
*   let tloop_db = db(tloop)
*   let tloop_deg = 180*cph(tloop)/pi
*   meas ac ugf_hz when tloop_db=0
*   meas ac phase_deg find tloop_deg when tloop_db=0
*   let pm_deg = phase_deg + 180
*   print pm_deg
*
* Checked on an ideal loop with a 1 kohm output resistance into 79.6 pF and a 1 kHz pole at a
* DC gain of 1000: 65.6 deg at 910 kHz, as computed by hand, where Tv alone reads about 90 deg.
.subckt loop_probe drive load
Vprobe load drive dc 0 ac 1
Iprobe 0 load dc 0 ac 0
.ends loop_probe
