* model_offset: the amplifier blocks without pixel or column load in the mode of gain, through one
* reset, the DAC at codes 16, 0 and 31 with amp high, and two column steps that take vo to the
* middle and the top of the mode's span (vcm + 0.4 V at gain 1, vcm + 0.8 V at gains 4 and 8).
* Levels are read on vo just before the hold switch opens, and the pedestal on out after it.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 30u
Vcm vcm_src 0 0.5
Rcm vcm_src vcm 1k noisy=0
.param column_step = {gain == 1 ? 0.2 : 0.4/gain}
Vcol col_src 0 pwl(0 1.2 4.5u 1.2 4.8u {1.2 - column_step} 5.5u {1.2 - column_step} 5.8u {1.2 - 2*column_step})
Rcol col_src col 1k noisy=0

.include mode_levels.spice
Xcds col sn vo rst g1 g1_n g8 g8_n vdd vss cds
Xamp vcm sn vo ibias vbn d1 d2 g1 g1_n vdd vss opamp
Xdac d1 d2 vbn
+ ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow ulow
+ uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh uhigh amp
+ g1 g1_n g8 g8_n vdd vss trim_dac
Xsh vo out hold vdd vss sample_hold
XCnext out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* clocks and DAC inputs through kit buffers
* The reset state is code 16 (ulow high, uhigh low). amp rises at code 16, then code 0 and code 31
* follow.
Xbuf_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_4
Xbuf_hold hold_in vss vss vdd vdd hold sky130_fd_sc_hd__buf_4
Xbuf_amp amp_in vss vss vdd vdd amp sky130_fd_sc_hd__buf_2
Xbuf_ulow ulow_in vss vss vdd vdd ulow sky130_fd_sc_hd__buf_2
Xbuf_uhigh uhigh_in vss vss vdd vdd uhigh sky130_fd_sc_hd__buf_2
Vrst_in rst_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vhold_in hold_in 0 pwl(0 0 1.05u 0 1.051u {vdd} 1.4u {vdd} 1.401u 0
+ 1.55u 0 1.551u {vdd} 2.4u {vdd} 2.401u 0 2.55u 0 2.551u {vdd} 3.4u {vdd} 3.401u 0
+ 3.55u 0 3.551u {vdd} 4.4u {vdd} 4.401u 0 4.95u 0 4.951u {vdd} 5.4u {vdd} 5.401u 0
+ 5.95u 0 5.951u {vdd} 6.4u {vdd} 6.401u 0)
Vamp_in amp_in 0 pwl(0 0 1.5u 0 1.501u {vdd})
Vulow_in ulow_in 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 3.5u 0 3.501u {vdd})
Vuhigh_in uhigh_in 0 pwl(0 0 3.5u 0 3.501u {vdd})

.control
set num_threads=1
set numdgt=10
save vo out vcm

tran 2n 6.5u

* A failed measure keeps its old value, so each level starts far away.
let reset_vo = 1e30
let code16_vo = 1e30
let code0_vo = 1e30
let code31_vo = 1e30
let vcm_level = 1e30
let reset_out = 1e30
let middle_vo = 1e30
let middle_out = 1e30
let top_vo = 1e30
let top_out = 1e30
meas tran reset_vo find v(vo) at=1.39u
meas tran code16_vo find v(vo) at=2.39u
meas tran code0_vo find v(vo) at=3.39u
meas tran code31_vo find v(vo) at=4.39u
meas tran vcm_level find v(vcm) at=1.39u
meas tran reset_out find v(out) at=1.45u
meas tran middle_vo find v(vo) at=5.39u
meas tran middle_out find v(out) at=5.45u
meas tran top_vo find v(vo) at=6.39u
meas tran top_out find v(out) at=6.45u

if abs(reset_vo) + abs(code16_vo) + abs(code0_vo) + abs(code31_vo) + abs(vcm_level) + abs(reset_out) + abs(middle_vo) + abs(middle_out) + abs(top_vo) + abs(top_out) < 1e29
  let offset_mv = 1e3*(reset_vo - vcm_level)
  let step_mv = 1e3*(code31_vo - code0_vo)/31
  let down_mv = 1e3*(reset_vo - code0_vo)
  let half_step_mv = 1e3*(code16_vo - reset_vo)
  print offset_mv step_mv down_mv half_step_mv
  let pedestal_lo_mv = 1e3*(reset_out - reset_vo)
  let pedestal_mid_mv = 1e3*(middle_out - middle_vo)
  let pedestal_hi_mv = 1e3*(top_out - top_vo)
  let pedestal_lo_v = reset_vo
  let pedestal_mid_v = middle_vo
  let pedestal_hi_v = top_vo
  print pedestal_lo_v pedestal_mid_v pedestal_hi_v pedestal_lo_mv pedestal_mid_mv pedestal_hi_mv
end
.endc
