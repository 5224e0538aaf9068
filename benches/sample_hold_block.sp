sample_hold_block: the hold switch's pedestal at three input levels, with the next stage's input

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Each input is driven through 2 kohm, about 1/gm6 of the op-amp's second stage: above the
* loop's bandwidth Cc ties M6's gate to its drain, so that is what the switch's charge meets.
Vin_lo in_lo_src 0 0.5
Vin_mid in_mid_src 0 0.9
Vin_hi in_hi_src 0 1.3
Rin_lo in_lo_src in_lo 2k noisy=0
Rin_mid in_mid_src in_mid 2k noisy=0
Rin_hi in_hi_src in_hi 2k noisy=0

* hold falls at 0.5 us through a kit buffer of its own for each copy
Vhold_in hold_in 0 pulse({vdd} 0 0.5u 1n 1n 1 2)
Xbuf_lo hold_in vss vss vdd vdd hold_lo sky130_fd_sc_hd__buf_4
Xbuf_mid hold_in vss vss vdd vdd hold_mid sky130_fd_sc_hd__buf_4
Xbuf_hi hold_in vss vss vdd vdd hold_hi sky130_fd_sc_hd__buf_4

Xsh_lo in_lo out_lo hold_lo vdd vss sample_hold
Xsh_mid in_mid out_mid hold_mid vdd vss sample_hold
Xsh_hi in_hi out_hi hold_hi vdd vss sample_hold

* next stage's 2 pF input on each hold node
XCnext_lo out_lo vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCnext_mid out_mid vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCnext_hi out_hi vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
set numdgt=10
save out_lo out_mid out_hi hold_lo

tran 0.1n 0.7u

* A failed measure keeps its old value, so each level starts far away.
let track_lo = 1e30
let track_mid = 1e30
let track_hi = 1e30
let held_lo = -1e30
let held_mid = -1e30
let held_hi = -1e30
meas tran track_lo find v(out_lo) at=0.49u
meas tran track_mid find v(out_mid) at=0.49u
meas tran track_hi find v(out_hi) at=0.49u
meas tran held_lo find v(out_lo) at=0.6u
meas tran held_mid find v(out_mid) at=0.6u
meas tran held_hi find v(out_hi) at=0.6u

* pedestal at the hold node, signed, and the worst magnitude
let pedestal_lo_mv = 1e3*(held_lo - track_lo)
let pedestal_mid_mv = 1e3*(held_mid - track_mid)
let pedestal_hi_mv = 1e3*(held_hi - track_hi)
let pedestal_mv = max(abs(pedestal_lo_mv), max(abs(pedestal_mid_mv), abs(pedestal_hi_mv)))
print track_lo track_mid track_hi pedestal_lo_mv pedestal_mid_mv pedestal_hi_mv pedestal_mv
.endc
.end
