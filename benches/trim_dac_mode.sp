trim_dac_mode: settling of the DAC's unit current after each change of gain mode

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* d1 and d2 held one diode drop below vdd, as in trim_dac_block
Vd1 vdd d1 0.6
Vd2 vdd d2 0.6

* vbn from six vbn units carrying the 30 uA reference
Iref vdd vbn 30u
XMB0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Modes every 40 us: 4, 1, 8, 4, 8, 1, 4, which passes through all six changes.
* The mode lines move together with 1 ns edges, as the register's outputs do at a load edge.
Vg1 g1 0 pwl(0 0 40u 0 40.001u {vdd} 80u {vdd} 80.001u 0 200u 0 200.001u {vdd} 240u {vdd} 240.001u 0)
Vg1_n g1_n 0 pwl(0 {vdd} 40u {vdd} 40.001u 0 80u 0 80.001u {vdd} 200u {vdd} 200.001u 0 240u 0 240.001u {vdd})
Vg8 g8 0 pwl(0 0 80u 0 80.001u {vdd} 120u {vdd} 120.001u 0 160u 0 160.001u {vdd} 200u {vdd} 200.001u 0)
Vg8_n g8_n 0 pwl(0 {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd})

* Every unit on d2, so i(vd2) is 31.5 unit currents
Xdac d1 d2 vbn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ g1 g1_n g8 g8_n vdd vss trim_dac

.control
set num_threads=1
* A 2 uA current read through an ideal source wanders by a percent on the extracted block with
* the default tolerances, so the integration is tightened to read 0.1%.
option reltol=1e-5 abstol=1e-14 method=gear
save i(vd2)
tran 10n 280u 0 20n
let id2 = i(vd2)

* Each change is judged against the mean of the last 2 us before the next one, some fifteen
* time constants of vbu later. A change that never enters the band reads 999 us.
let changes = vector(6)*40u + 40u
let worst_05_us = 0
let worst_01_us = 0
let k = 0
while k < 6
  let start = changes[k]
  let stop = start + 40u
  let settle_from = stop - 2u
  let before_from = start - 2u
  meas tran settled avg id2 from=$&settle_from to=$&stop
  meas tran before avg id2 from=$&before_from to=$&start
  let deviation = abs(id2/settled - 1)
  let t05 = stop + 999u
  let t01 = stop + 999u
  meas tran t05 when deviation=5e-3 fall=last from=$&start to=$&stop
  meas tran t01 when deviation=1e-3 fall=last from=$&start to=$&stop
  let lat05 = 1e6*(t05 - start)
  let lat01 = 1e6*(t01 - start)
  let change_pct = 100*(settled/before - 1)
  echo "change $&k: $&lat05 us to 0.5 %, $&lat01 us to 0.1 %, unit moved by $&change_pct %"
  if lat05 > worst_05_us
    let worst_05_us = lat05
  end
  if lat01 > worst_01_us
    let worst_01_us = lat01
  end
  let k = k + 1
end
let latency_05_us = worst_05_us
let latency_01_us = worst_01_us
print latency_05_us latency_01_us
.endc
.end
