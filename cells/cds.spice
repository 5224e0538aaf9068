* cds: correlated double sampling capacitors and reset switch
.subckt cds col sn vo rst vdd vss

* sampling and feedback capacitors, 206 fF units
XCs1 sn col sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 1 of 4, top plate on sn
XCs2 sn col sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 2 of 4
XCs3 sn col sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 3 of 4
XCs4 sn col sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 4 of 4
XCf sn vo sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cf, one unit, so the gain is set by a unit ratio

* reset switch with half-size dummy
XMrst vo rstp sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 2 kohm at vo = 0.5 V, RC with Cs far below 1 ns
XMdum sn rstn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of XMrst, takes back the channel charge left on sn

* local clock drivers
XMn1 rstn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1 rstn rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2 rstp rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 rstp rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wiring
Cw_sn sn vss 8f $ metal 4 top-plate strap and the op-amp input lead
Cw_col col vss 20f $ bottom plates of Cs over substrate
Cw_vo vo vss 6f $ bottom plate of Cf and the output lead
Cw_rstp rstp vss 2f
Cw_rstn rstn vss 2f
.ends cds
