enna-column loop_probe_check: the loop probe on a loop whose margin is known by hand
.include loop_probe.spice

* Ideal loop, used only to check the measurement: DC gain 1000 with a pole at 1 kHz, then a
* 1 kohm output resistance into 79.6 pF (2 MHz) and unity feedback. By hand the loop crosses
* unity at 910 kHz with 65.59 deg of margin. Driving the series source alone sees no load pole
* and reads about 90 deg.
Vref ref 0 0
E1 n1 0 ref inn 1000
R1 n1 n2 1k
C1 n2 0 159.155n
E2 n3 0 n2 0 1
Ro n3 a 1k
Xprobe a b loop_probe
Cl b 0 79.577p
Rfb b inn 1

.control
set num_threads=1
set drive = a
set load = b
.include loop_gain.spice
let pm_error_deg = abs(pm_deg - 65.59)
let tv_db = db(tv)
let tv_deg = 180*cph(tv)/pi
meas ac tv_ugf_hz when tv_db=0
meas ac tv_phase_deg find tv_deg when tv_db=0
let tv_only_pm_deg = tv_phase_deg + 180
echo "pm_deg = $&pm_deg"
echo "pm_error_deg = $&pm_error_deg"
echo "tv_only_pm_deg = $&tv_only_pm_deg"
.endc
.end
