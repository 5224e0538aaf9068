trim_dac_block: full-scale differential current of the trim DAC alone

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* d1 and d2 held one diode drop below vdd, near the op-amp's first-stage load level
Vd1 vdd d1 0.6
Vd2 vdd d2 0.6

* vbn from six vbn units carrying the 30 uA reference, as in the op-amp's bias diode
Iref vdd vbn 30u
XMB0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mode lines
.param gain = 4
Vg1 g1 0 {gain == 1 ? vdd : 0}
Vg1_n g1_n 0 {gain == 1 ? 0 : vdd}
Vg8 g8 0 {gain == 8 ? vdd : 0}
Vg8_n g8_n 0 {gain == 8 ? 0 : vdd}

* Every thermometer input on one level
Vu u 0 0

Xdac d1 d2 vbn
+ u u u u u u u u u u u u u u u u
+ u u u u u u u u u u u u u u u u
+ g1 g1_n g8 g8_n vdd vss trim_dac

.control
set num_threads=1
save vdd i(vd1) i(vd2)

* all u low, every unit into d1
op
let d1_low = i(vd1)
let d2_low = i(vd2)
let supply = v(vdd)

* all u high, every unit into d2
alter vu dc = $&supply
op
let d1_high = i(vd1)
let d2_high = i(vd2)
let d1_low = op1.d1_low
let d2_low = op1.d2_low

* The two states differ by 31.5 units moved from d1 to d2, so the differential
* current d2 - d1 changes by twice the moved current.
let fullscale_na = 1e9 * ((d2_high - d1_high) - (d2_low - d1_low)) / 2
let unit_na = fullscale_na / 31.5
let d1_low_na = 1e9 * d1_low
let d2_high_na = 1e9 * d2_high
let leak_na = 1e9 * (d2_low + d1_high)
print fullscale_na unit_na d1_low_na d2_high_na leak_na
.endc
.end
