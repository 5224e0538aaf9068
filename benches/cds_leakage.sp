enna-column cds_leakage: DC currents out of the summing node, the column line and vo of the CDS stage in the amplify state, in the mode of gain
.param gain = 4

* The op-amp holds sn at vcm in the amplify state, so a source stands for it here and takes every
* leakage current off sn: the off reset switch, the group switches and their ties. The sources on
* col and vo take the leakage of the group switches on those lines.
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

* vo at both ends of the output span, column at 1.2 V
op
let first_pa = 1e12*abs(i(vsn))
let first_vo_pa = 1e12*abs(i(vvo))
let first_col_pa = 1e12*abs(i(vcol))
set low_pa = "$&first_pa"
set vo_low_pa = "$&first_vo_pa"
set col_low_pa = "$&first_col_pa"
alter vvo dc = 1.3
op
let high_pa = 1e12*abs(i(vsn))
let vo_high_pa = 1e12*abs(i(vvo))
set high_pa = "$&high_pa"
set vo_high_pa = "$&vo_high_pa"

* column at the top reset level and at vdd, where an off PMOS switch has the least gate drive
let col_top = v(vdd) - 0.1
let col_vdd = v(vdd)
set col_top = "$&col_top"
set col_vdd = "$&col_vdd"
alter vcol dc = $col_top
op
let col_reset_pa = 1e12*abs(i(vcol))
set col_reset_pa = "$&col_reset_pa"
alter vcol dc = $col_vdd
op
let col_vdd_pa = 1e12*abs(i(vcol))

let low_pa = $low_pa
let high_pa = $high_pa
let vo_low_pa = $vo_low_pa
let vo_high_pa = $vo_high_pa
let col_low_pa = $col_low_pa
let col_reset_pa = $col_reset_pa
echo "leak_low_pa = $&low_pa"
echo "leak_high_pa = $&high_pa"
let leak_pa = low_pa
if high_pa > low_pa
  let leak_pa = high_pa
end
echo "leak_pa = $&leak_pa"

echo "col_low_pa = $&col_low_pa"
echo "col_reset_pa = $&col_reset_pa"
echo "col_vdd_pa = $&col_vdd_pa"
let col_leak_pa = col_low_pa
if col_reset_pa > col_leak_pa
  let col_leak_pa = col_reset_pa
end
if col_vdd_pa > col_leak_pa
  let col_leak_pa = col_vdd_pa
end
echo "col_leak_pa = $&col_leak_pa"

echo "vo_low_pa = $&vo_low_pa"
echo "vo_high_pa = $&vo_high_pa"
let vo_leak_pa = vo_low_pa
if vo_high_pa > vo_low_pa
  let vo_leak_pa = vo_high_pa
end
echo "vo_leak_pa = $&vo_leak_pa"
.endc
.end
