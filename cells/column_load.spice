* column_load: cascode current sink for the pixel column line
.subckt column_load col vbn vdd vss

* main sink, 5 uA
XMsink ncas vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbn unit, 5 uA, long for matching to the bias diode
XMcas col vcas ncas vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, Vov about 0.1 V keeps compliance near 0.3 V

* cascode bias, 2.5 uA
XMref pref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 2.5 uA
XMpd pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode, lvt for headroom at 1.7 V
XMpm vcas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy into the cascode bias diode
XMbias vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L about 1/8 of the sink density, sets Vds of XMsink near 1.5 Vov

.ends column_load
