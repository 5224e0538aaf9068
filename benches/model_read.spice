* model_read: one full-scale read of the column in the mode of gain, the pixel calibrated for the
* mode's full scale on the column line (400, 200 and 100 mV at gains 1, 4 and 8)
* Needs the column, its bench and clocks, and the register loaded, as in read.sp.

* pixel reset level and transfer; ptx_full starts as the calibration's trial step, about right for
* the mode's swing, because a distant trial overshoots
.param full_scale = {gain == 1 ? 0.4 : 0.8/gain}
.csparam swing_target = {full_scale}
.param ptx_full = {1.45*full_scale}
Vrd vrd_in 0 {vdd-0.1}
Vtx ptx_in 0 pulse(0 {-ptx_full} 1.1u 0.3u 0.3u 2.7u 0)

.control
set num_threads=1
set numdgt=10
save col ptx out vcm

* calibration on one trial transfer, settled levels only
tran 10n 2u
let ncal = 1
.include swing_calibration.spice
if calibration_ok > 0
  let step = ptx_step[0]
  alterparam ptx_full = $&step
  reset

  * full-scale read, levels as read_measure.spice takes them
  tran 2n 4u
  let level_rst = 1e30
  let level_sig = 1e30
  let level_out = 1e30
  let level_vcm = 1e30
  meas tran level_rst find v(col) at=0.99u
  meas tran level_sig find v(col) at=3.65u
  meas tran level_out find v(out) at=3.65u
  meas tran level_vcm find v(vcm) at=3.65u
  if abs(level_rst) + abs(level_sig) + abs(level_out) + abs(level_vcm) < 1e29
    let col_rst_v = level_rst
    let col_sig_v = level_sig
    let out_v = level_out
    let vcm_v = level_vcm
    let swing_mv = 1e3*(level_rst - level_sig)
    print col_rst_v col_sig_v out_v vcm_v swing_mv
  end
end
.endc
