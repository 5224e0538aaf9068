* column_nodesets: starting levels near the operating point of Xcol for the first Newton solve
* With these the op of the whole column converges at once. Without them ngspice goes on to gmin
* stepping, whose first steps pull every latch of the code register to ground, so a nodeset
* there would be lost.
.nodeset v(ibias)=0.7 v(xcol.vbn)=0.7 v(xcol.d1)={vdd - 0.7} v(xcol.d2)={vdd - 0.6}
.nodeset v(sn)=0.5 v(vo)=0.5 v(vo_amp)=0.5
