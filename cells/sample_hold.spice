* sample_hold: transmission-gate track and hold onto a MIM capacitor
.subckt sample_hold in out hold vdd vss

* transmission gate
XMn in holdp out vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vt passes the lower half of 0.5 to 1.3 V
XMp in holdn out vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt needs L 0.35; equal W keeps the pedestal within 0.8 mV and RC near 11 ns at ss, 1.3 V

* hold capacitor, 1 pF
XCh1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 5 units of 206 fF, bottom plate on vss
XCh2 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh3 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh4 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh5 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate drivers
XMn1 holdn hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp1 holdn hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMn2 holdp holdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp2 holdp holdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* estimated wiring
Cw_in in vss 5f
Cw_out out vss 10f $ output lead towards the next stage
Cw_holdp holdp vss 3f
Cw_holdn holdn vss 3f
.ends sample_hold
