* noise_states: .noise in the reset, amplify and hold states and the input-referred terms
* The including deck sets .param gain and drives the column into its reset state.
Vgain gain_level 0 {gain}

* At ff_hot every noise analysis's own operating point failed at ngspice's default gmin of
* 1e-12 S, although op and ac converged, and fell back to a transient from zero in which the DC
* closures hold nothing. At 1e-11 S every state converges at every corner, and the figures at
* ff_hot agree with a run at 3e-12 S to 0.01%.
.option gmin=1e-11

.control
set num_threads=1
op
set supply = "$&v(vdd)"
set cds_gain = "$&v(gain_level)"
alter @vcm[acmag] = 1
echo "reset_sn_v = $&v(sn)"
echo "reset_vo_v = $&v(vo)"

* reset: column against summing node, with rst closed
* A summary count on each noise line keeps every device's integrated term in the noise plot,
* which is written out for the listing of the largest contributors.
noise v(col,sn) vcm dec 20 1k 1G 1000
set reset_raw = "$&onoise_total"
print all > noise_reset.txt

* amplify: rst open, DAC steered
alter vrst_in dc = 0
alter vamp_in dc = $supply
op
echo "amplify_sn_v = $&v(sn)"
echo "amplify_vo_v = $&v(vo)"
ac lin 1 1k 1k
let gain_noise = mag(v(vo))
set noise_gain = "$&gain_noise"
noise v(vo) vcm dec 20 1k 1G 1000
set amplify_raw = "$&onoise_total"
print all > noise_amplify.txt

* hold: switch closed onto the hold capacitor and the next stage
alter vhold_in dc = $supply
noise v(out) vcm dec 20 1k 1G 1000
set hold_raw = "$&onoise_total"
print all > noise_hold.txt

* input-referred terms, uV rms
* Cs samples both plates, so the reset term reaches the input by (Cs + Cp)/Cs, which is the
* noise gain less one over the mode's gain.
let reset_uv = 1e6*$reset_raw*($noise_gain - 1)/$cds_gain
let amplify_uv = 1e6*$amplify_raw/$cds_gain
let hold_uv = 1e6*$hold_raw/$cds_gain
let input_uv = sqrt(reset_uv^2 + amplify_uv^2 + hold_uv^2)
echo "noise_gain = $noise_gain"
echo "reset_uv = $&reset_uv"
echo "amplify_uv = $&amplify_uv"
echo "hold_uv = $&hold_uv"
echo "input_uv = $&input_uv"
.endc
