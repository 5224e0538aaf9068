* model_opamp: op-amp open-loop gain at both ends of the output span, and the amplify loop's
* crossover with its loads
* Needs the parameters feedback, the amplify loop's feedback factor, and gain.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 30u
Vcm inp 0 0.5
Vhold hold 0 {vdd}

* op-amp with the DAC at code 16 after amp rises, the summing node's capacitors, the hold switch
* closed onto the hold capacitor and the next stage, in the mode of gain
.include mode_levels.spice
Xamp inp inn out ibias vbn d1 d2 g1 g1_n vdd vss opamp
Xdac d1 d2 vbn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd
+ g1 g1_n g8 g8_n vdd vss trim_dac
Vcol col 0 1.2
Vrst rst 0 0
Xcds col inn out rst g1 g1_n g8 g8_n vdd vss cds
Xsh out held hold vdd vss sample_hold
XCnext held vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* DC servo as in opamp_gain.sp: it holds the output at the target through a pole near 1e-10 Hz and
* leaves the loop open above it.
Esense sense 0 out 0 1
Rservo sense slow 1e9
Cservo slow 0 1
Vtarget target 0 0.5
Eservo servo 0 slow target 1
Vstim inn servo dc 0.5 ac 1

* loop gain of the amplify loop, the open-loop gain times the feedback factor
Eloop loop 0 out 0 {feedback}

.control
set num_threads=1
set numdgt=10
save out loop

let levels = vector(2)*0.8 + 0.5
let gains = vector(2)*0 - 999
let outs = vector(2)*0
let crossings = vector(2)*0
let k = 0
while k < 2
  alter vtarget dc = levels[k]
  op
  let outs[k] = v(out)
  ac lin 1 1 1
  let gains[k] = vdb(out)
  destroy all
  * A level that the servo misses by more than 10 mV reads -999 dB.
  if abs(outs[k] - levels[k]) > 0.01
    let gains[k] = -999
  end
  ac dec 40 10k 1g
  let crossing_hz = 0
  meas ac crossing_hz when vdb(loop)=0
  let crossings[k] = crossing_hz
  destroy all
  let k = k + 1
end

let gain_lo_db = gains[0]
let gain_hi_db = gains[1]
let out_lo_v = outs[0]
let out_hi_v = outs[1]
let crossing_lo_hz = crossings[0]
let crossing_hi_hz = crossings[1]
print gain_lo_db gain_hi_db out_lo_v out_hi_v crossing_lo_hz crossing_hi_hz
.endc
