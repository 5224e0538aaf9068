opamp_block: the op-amp alone, DC gain over the output span in a DC servo

* The op-amp's own row: no trim DAC on d1 and d2, which stay open as in the drawn block
* before the column wires it. The servo method is that of opamp_gain.sp.

* Bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 30u
Vcm inp 0 0.5

* Mode lines
.param gain = 4
Vg1 g1 0 {gain == 1 ? vdd : 0}
Vg1_n g1_n 0 {gain == 1 ? 0 : vdd}

* Device under test
Xamp inp inn out ibias vbn d1 d2 g1 g1_n vdd vss opamp

* DC servo
* The servo drives inn to vcm + (out - target) through a pole near 1e-10 Hz, which holds the
* output at the target at DC and leaves the loop open at the 1 Hz measurement.
Esense sense 0 out 0 1
Rservo sense slow 1e9
Cservo slow 0 1
Vtarget target 0 0.5
Eservo servo 0 slow target 1
Vstim inn servo dc 0.5 ac 1

.control
set num_threads=1
save out

* output levels 0.5, 0.7, 0.9, 1.1 and 1.3 V
let levels = vector(5)*0.2 + 0.5
* A level that fails to run, or that the servo misses by more than 10 mV, reads -999 dB
let gains = vector(5)*0 - 999
let outs = vector(5)*0
let k = 0
while k < 5
  alter vtarget dc = levels[k]
  op
  let outs[k] = v(out)
  ac lin 1 1 1
  let gains[k] = vdb(out)
  if abs(outs[k] - levels[k]) > 0.01
    let gains[k] = -999
  end
  destroy all
  let k = k + 1
end

let gain_db = vecmin(gains)
let gain_lo_db = gains[0]
let gain_hi_db = gains[4]
let out_lo_v = outs[0]
let out_hi_v = outs[4]
let out_min_gain_v = outs[0]
let k = 0
while k < 5
  if gains[k] = gain_db
    let out_min_gain_v = outs[k]
  end
  let k = k + 1
end
print gain_db gain_lo_db gain_hi_db out_lo_v out_hi_v out_min_gain_v
.endc
.end
