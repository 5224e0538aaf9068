* sample_hold: transmission-gate track and hold onto a MIM capacitor
.subckt sample_hold in out hold vdd vss

* transmission gate
XMn in holdp out vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vt passes the lower half of 0.5 to 1.3 V
XMp in holdn out vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt needs L 0.35; equal W keeps the pedestal within 0.8 mV and RC near 11 ns at ss, 1.3 V

* hold capacitor, 1 pF
* The cell is the 5 x 5 um unit of the next stage's input and the ADC's DAC, because the kit's MIM
* area and perimeter terms move apart across the cap corners and only one cell shape keeps a ratio.
XCh1 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 19 cells of 53.3 fF at tt give 1.012 pF (20 would give 1.066 pF)
XCh2 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh3 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh4 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh5 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh6 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh7 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh8 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh9 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh10 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh11 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh12 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh13 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh14 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh15 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh16 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh17 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh18 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCh19 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate drivers
XMn1 holdn hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp1 holdn hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMn2 holdp holdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp2 holdp holdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends sample_hold
