* model_noise: .noise of the column load and amplifier blocks in the reset, amplify and hold states,
* in the mode of gain
* The pixel is left out; a noiseless 10 kohm stands for its follower's output resistance.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 30u
Vcm vcm_src 0 0.5
Rcm vcm_src vcm 1k noisy=0
Vcol col_src 0 1.2
Rcol col_src col 10k noisy=0
XCline col vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

Xload col vbn vdd vss column_load
.include mode_levels.spice
Xcds col sn vo rst g1 g1_n g8 g8_n vdd vss cds
Xamp vcm sn vo ibias vbn d1 d2 g1 g1_n vdd vss opamp
Xdac d1 d2 vbn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss amp
+ g1 g1_n g8 g8_n vdd vss trim_dac
Xsh vo out hold vdd vss sample_hold
XCnext out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

Xbuf_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
Xbuf_amp amp_in vss vss vdd vdd amp sky130_fd_sc_hd__buf_2
Xbuf_hold hold_in vss vss vdd vdd hold sky130_fd_sc_hd__buf_4
Vrst_in rst_in 0 {vdd}
Vamp_in amp_in 0 0
Vhold_in hold_in 0 0

* Bench element, not part of the column: it closes the loop from vo to sn at DC only, because sn
* has no DC path once rst opens. It is noiseless and open above 1 Hz.
Ldc vo sn 1e12

.control
set num_threads=1
set numdgt=10
op
set supply = "$&v(vdd)"
alter @vcm[acmag] = 1
echo "reset_vo_v = $&v(vo)"

* reset: column against summing node, with rst closed
noise v(col,sn) vcm dec 20 1k 1G
set reset_raw = "$&onoise_total"

* amplify: rst open, DAC steered
alter vrst_in dc = 0
alter vamp_in dc = $supply
op
echo "amplify_sn_v = $&v(sn)"
echo "amplify_vo_v = $&v(vo)"
ac lin 1 1k 1k
let gain_noise = mag(v(vo))
set noise_gain = "$&gain_noise"
noise v(vo) vcm dec 20 1k 1G
set amplify_raw = "$&onoise_total"

* hold: switch closed onto the hold capacitor and the next stage
alter vhold_in dc = $supply
noise v(out) vcm dec 20 1k 1G
set hold_raw = "$&onoise_total"

* input-referred terms, uV rms, as the noise bench takes them
let reset_uv = 1e6*$reset_raw*($noise_gain - 1)/deck_gain
let amplify_uv = 1e6*$amplify_raw/deck_gain
let hold_uv = 1e6*$hold_raw/deck_gain
let noise_uv = sqrt(reset_uv^2 + amplify_uv^2 + hold_uv^2)
echo "noise_gain = $noise_gain"
echo "reset_uv = $&reset_uv"
echo "amplify_uv = $&amplify_uv"
echo "hold_uv = $&hold_uv"
echo "noise_uv = $&noise_uv"
.endc
