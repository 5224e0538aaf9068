enna-column cds_leakage: DC current out of the summing node of the CDS stage in the amplify state, in the mode of gain
.param gain = 4

* The op-amp holds sn at vcm in the amplify state, so a source stands for it here and takes every
* leakage current off sn: the off reset switch, the group switches and their ties.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst 0 0
Vcol col 0 1.2
Vsn sn 0 0.5
Vvo vo 0 0.5
.include mode_levels.spice
Xcds col sn vo rst g1 g1_n g8 g8_n vdd vss cds

.control
set num_threads=1
op
let first_pa = 1e12*abs(i(vsn))
set low_pa = "$&first_pa"
alter vvo dc = 1.3
op
let low_pa = $low_pa
let high_pa = 1e12*abs(i(vsn))
echo "leak_low_pa = $&low_pa"
echo "leak_high_pa = $&high_pa"
let leak_pa = low_pa
if high_pa > low_pa
  let leak_pa = high_pa
end
echo "leak_pa = $&leak_pa"
.endc
.end
