* model_capacitors: Cs, Cf and the rest of the summing node, by .ac at 1 MHz, in the mode of gain
* The op-amp is biased with its output held at vcm, so that its input pair loads the summing node
* as in the amplify state; the DAC sits at code 16.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst 0 0
Vcol col 0 dc 1.2 ac 0
Vsn sn 0 dc 0.5 ac 0
Vvo vo 0 dc 0.5 ac 0

Ibias vdd ibias 30u
Vcm vcm 0 0.5

.include mode_levels.spice
Xcds col sn vo rst g1 g1_n g8 g8_n vdd vss cds
Xamp vcm sn vo ibias vbn d1 d2 g1 g1_n vdd vss opamp
Xdac d1 d2 vbn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd
+ g1 g1_n g8 g8_n vdd vss trim_dac

.control
set num_threads=1
set numdgt=10
save i(vsn)
let cs_ff = 0
let cf_ff = 0
let sn_total_ff = 0

* Each plate is driven alone, and the summing node's source takes the charge.
alter @vcol[acmag] = 1
ac lin 1 1meg 1meg
let cs_ff = 1e15*abs(imag(i(vsn)))/(2*pi*1e6)
destroy all

alter @vcol[acmag] = 0
alter @vvo[acmag] = 1
ac lin 1 1meg 1meg
let cf_ff = 1e15*abs(imag(i(vsn)))/(2*pi*1e6)
destroy all

alter @vvo[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 1meg 1meg
let sn_total_ff = 1e15*abs(imag(i(vsn)))/(2*pi*1e6)

setplot const
let cp_ff = sn_total_ff - cs_ff - cf_ff
let cap_ratio = cs_ff/cf_ff
let feedback = cf_ff/sn_total_ff
print cs_ff cf_ff cp_ff cap_ratio feedback
.endc
