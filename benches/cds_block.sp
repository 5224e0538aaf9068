cds_block: capacitor ratio of the CDS stage alone in the mode of gain, from the charge that steps on col and vo push into sn
.param gain = 4

* sn is held at vcm by a bench source, the virtual ground that the op-amp makes in the amplify
* state, and the source takes the charge. The column steps down by the mode's input span from
* 0.2 V below vdd, where the gain-8 column switch conducts as in a read, then vo steps up by the
* same span times the gain. The mode's own span keeps the switches where a read has them.
.param span = {gain == 1 ? 0.4 : (gain == 4 ? 0.2 : 0.1)}
.param col_top = {vdd - 0.2}
.param vo_low = 0.5
.csparam deck_span = {span}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst 0 0
Vsn sn 0 0.5
Vcol col 0 pwl(0 {col_top} 100n {col_top} 102n {col_top - span})
Vvo vo 0 pwl(0 {vo_low} 300n {vo_low} 302n {vo_low + gain*span})
.include mode_levels.spice
Xcds col sn vo rst g1 g1_n g8 g8_n vdd vss cds

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
set numdgt=8
tran 0.05n 500n
* charge into sn over 190 ns after each edge, less the same time of the DC leakage before it
meas tran q_leak integ i(vsn) from=40n to=90n
meas tran q_col integ i(vsn) from=95n to=285n
meas tran q_vo integ i(vsn) from=295n to=485n
let leak = q_leak*190/50
let cs_ff = 1e15*abs(q_col - leak)/deck_span
let cf_ff = 1e15*abs(q_vo - leak)/(deck_gain*deck_span)
let cap_ratio = cs_ff/cf_ff
let ratio_error_pct = 100*abs(cap_ratio/deck_gain - 1)
print cs_ff cf_ff cap_ratio ratio_error_pct
.endc
.end
