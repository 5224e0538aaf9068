column_load_block: the column sink's current at the bottom and top of the column line's range

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* vbn from six vbn units carrying the 30 uA reference, as in the op-amp's bias diode
Iref vdd vbn 30u
XMB0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Column line held by a source; the sink draws its current out of it
Vcol col 0 0.45

Xload col vbn vdd vss column_load

.control
set num_threads=1
save vdd vbn i(vcol)

* lowest column level of the read (0.45 V), then near the top
op
let col_low_ua = -1e6*i(vcol)
alter vcol dc = 1.5
op
let col_low_ua = op1.col_low_ua
let col_high_ua = -1e6*i(vcol)
let vbn_v = v(vbn)

* change against the smaller of the two currents
let current_change_pct = 100*abs(col_high_ua - col_low_ua)/min(col_low_ua, col_high_ua)
print col_low_ua col_high_ua vbn_v current_change_pct
.endc
.end
