* cds: correlated double sampling capacitors, reset switch and gain groups
.subckt cds col sn vo rst g1 g1_n g8 g8_n vdd vss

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

* gain 8 group: four more sampling units
XCs5 sample_top sample_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 5 of 8
XCs6 sample_top sample_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 6 of 8
XCs7 sample_top sample_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 7 of 8
XCs8 sample_top sample_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cs unit 8 of 8
XMs_sn sn g8 sample_top vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.9 kohm at 0.5 V, ss_cold, 0.75 ns with the group; L 0.3 keeps its leakage off sn near 10 pA at ff_hot
XMs_col col g8_n sample_bottom vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ standard Vt: off with its gate 0.1 V above the column at ff_hot (a few pA); 1.0 kohm at 1.3 V, ss_cold
XMs_tie_top sample_top g8_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its leakage off sn is a few pA when the group is in use
XMs_tie_bottom sample_bottom g8_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gain 1 group: three more feedback units
XCf2 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cf unit 2 of 4
XCf3 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cf unit 3 of 4
XCf4 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Cf unit 4 of 4
XMf_sn sn g1 feedback_top vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMs_sn, 0.55 ns with the group
XMf_von vo g1 feedback_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard Vt, so it leaks 40 pA off vo at ff_hot where an lvt device leaks 0.3 to 1.3 nA
XMf_vop vo g1_n feedback_bottom vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries vo from 0.8 V up, so the pair is 1.9 kohm at worst over 0.5 to 0.95 V at ss_cold
XMf_tie_top feedback_top g1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMs_tie_top
XMf_tie_bottom feedback_bottom g1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cds
