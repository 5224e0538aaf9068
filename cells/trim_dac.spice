* trim_dac: 31 steered unit sinks and a half unit in the op-amp first-stage load

* unit sink, three long devices in series (W=1, L=60 in all)
.subckt trim_dac_sink d g s vss
XM1 d g n1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=60 in all keeps 41 to 74 nA in strong inversion (gm/Id about 10), so 3.4 mV um of Vt matching gives 0.6 % in current
XM2 n1 g n2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 20 um segment, the longest model bin
XM3 n2 g s vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1 avoids the narrow-width mismatch penalty below 1 um
.ends trim_dac_sink

* unit with its switch pair, u high steers the current to d2
* The switch pair is also the unit's cascode. ub lags u by one inverter delay, so on a falling u
* both switches are nearly off for about 0.2 ns, in which 63 nA moves the tail node by a few mV.
.subckt trim_dac_unit d1 d2 vbu u vdd vss
Xsink tail vbu vss vss trim_dac_sink
XMs1 d1 ub tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, least gate charge kicked into d1
XMs2 d2 u tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMs1
XMn ub u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter, drives one switch gate only
XMp ub u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XMn for a balanced edge
.ends trim_dac_unit

* half unit, two sinks in series halve the current with the unit geometry
.subckt trim_dac_half d1 d2 vbu u vdd vss
Xsink1 tail vbu mid vss trim_dac_sink
Xsink2 mid vbu vss vss trim_dac_sink
XMs1 d1 ub tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in the full unit
XMs2 d2 u tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in the full unit
XMn ub u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in the full unit
XMp ub u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as in the full unit
.ends trim_dac_half

* local diode sink that a mode switches in or out
* The switch is on the drain, where vbu leaves it a full volt of drive at ss_cold, and its few
* kohm are nothing beside the sink's 2 Mohm. An open switch lets the sink's drain fall to vss.
.subckt trim_dac_mode_diode vbu on vss
Xsink top vbu vss vss trim_dac_sink
XMs vbu on top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
.ends trim_dac_mode_diode

* half-size local diode that a mode switches in, two sinks in series as in the half unit
.subckt trim_dac_half_diode vbu on vss
Xsink1 top vbu mid vss trim_dac_sink
Xsink2 mid vbu vss vss trim_dac_sink
XMs vbu on top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as in the full mode diode
.ends trim_dac_half_diode

.subckt trim_dac d1 d2 vbn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 g1 g1_n g8 g8_n vdd vss

* bias copy from vbn
XMb1 pgate vbn nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit device, five in series give about 0.85 uA and follow the tail over corners
XMb2 nb1 vbn nb2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMb1
XMb3 nb2 vbn nb3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMb1
XMb4 nb3 vbn nb4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMb1
XMb5 nb4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMb1

* PMOS mirror into the local diode
* The unit follows the op-amp's gm1, about 155 uS at 27 C as the units see it with the 15 uA tail.
* With the noise gain of 5.3, 64.6 nA gives a 1.12 mV step at the column at gain 4, above the
* middle of the 1.032 to 1.2 mV window, so the spans at -20 C hold 16 mV at ff.
XMpd1 pgate pgate pmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=40 in two segments, gm/Id near 4 keeps the mirror error near 0.4 %
XMpd2 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so |Vgs| stays near 1 V and the vbn stack keeps its headroom at 1.7 V
XMpo1 vbu pgate pout vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=20 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ 3.9/4 of XMpd1 sets the unit to 64.6 nA at gain 4, unit current follows this width
XMpo2 pout pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=20 ad=1.13 as=1.13 pd=8.38 ps=8.38 $ as XMpo1

* local bias diode
* Thirteen sinks at gain 4. The unit current is the copy over the number of diode sinks, so
* gain 1 switches in eight more (21), and gain 8 switches two out and a half-size diode in
* (11.5). Each count centres that mode's largest and smallest step over the eight samples in
* the 1.032 to 1.2 mV window. g1_n is not needed here.
* Each change moves vbu, which takes up to 18 us to settle within 0.1% (trim_dac_mode).
* vbu needs no filter capacitor. The long sink gates hold about 15 pF, which puts the
* bias noise pole near 80 kHz and keeps switching kicks on vbu to some 10 uV.
Xdiode1 vbu vbu vss vss trim_dac_sink
Xdiode2 vbu vbu vss vss trim_dac_sink
Xdiode3 vbu vbu vss vss trim_dac_sink
Xdiode4 vbu vbu vss vss trim_dac_sink
Xdiode5 vbu vbu vss vss trim_dac_sink
Xdiode6 vbu vbu vss vss trim_dac_sink
Xdiode7 vbu vbu vss vss trim_dac_sink
Xdiode8 vbu vbu vss vss trim_dac_sink
Xdiode9 vbu vbu vss vss trim_dac_sink
Xdiode10 vbu vbu vss vss trim_dac_sink
Xdiode11 vbu vbu vss vss trim_dac_sink
Xdiode12 vbu g8_n vss trim_dac_mode_diode
Xdiode13 vbu g8_n vss trim_dac_mode_diode
Xdiode14 vbu g1 vss trim_dac_mode_diode
Xdiode15 vbu g1 vss trim_dac_mode_diode
Xdiode16 vbu g1 vss trim_dac_mode_diode
Xdiode17 vbu g1 vss trim_dac_mode_diode
Xdiode18 vbu g1 vss trim_dac_mode_diode
Xdiode19 vbu g1 vss trim_dac_mode_diode
Xdiode20 vbu g1 vss trim_dac_mode_diode
Xdiode21 vbu g1 vss trim_dac_mode_diode
Xdiode_half vbu g8 vss trim_dac_half_diode

* steered units
Xu0 d1 d2 vbu u0 vdd vss trim_dac_unit
Xu1 d1 d2 vbu u1 vdd vss trim_dac_unit
Xu2 d1 d2 vbu u2 vdd vss trim_dac_unit
Xu3 d1 d2 vbu u3 vdd vss trim_dac_unit
Xu4 d1 d2 vbu u4 vdd vss trim_dac_unit
Xu5 d1 d2 vbu u5 vdd vss trim_dac_unit
Xu6 d1 d2 vbu u6 vdd vss trim_dac_unit
Xu7 d1 d2 vbu u7 vdd vss trim_dac_unit
Xu8 d1 d2 vbu u8 vdd vss trim_dac_unit
Xu9 d1 d2 vbu u9 vdd vss trim_dac_unit
Xu10 d1 d2 vbu u10 vdd vss trim_dac_unit
Xu11 d1 d2 vbu u11 vdd vss trim_dac_unit
Xu12 d1 d2 vbu u12 vdd vss trim_dac_unit
Xu13 d1 d2 vbu u13 vdd vss trim_dac_unit
Xu14 d1 d2 vbu u14 vdd vss trim_dac_unit
Xu15 d1 d2 vbu u15 vdd vss trim_dac_unit
Xu16 d1 d2 vbu u16 vdd vss trim_dac_unit
Xu17 d1 d2 vbu u17 vdd vss trim_dac_unit
Xu18 d1 d2 vbu u18 vdd vss trim_dac_unit
Xu19 d1 d2 vbu u19 vdd vss trim_dac_unit
Xu20 d1 d2 vbu u20 vdd vss trim_dac_unit
Xu21 d1 d2 vbu u21 vdd vss trim_dac_unit
Xu22 d1 d2 vbu u22 vdd vss trim_dac_unit
Xu23 d1 d2 vbu u23 vdd vss trim_dac_unit
Xu24 d1 d2 vbu u24 vdd vss trim_dac_unit
Xu25 d1 d2 vbu u25 vdd vss trim_dac_unit
Xu26 d1 d2 vbu u26 vdd vss trim_dac_unit
Xu27 d1 d2 vbu u27 vdd vss trim_dac_unit
Xu28 d1 d2 vbu u28 vdd vss trim_dac_unit
Xu29 d1 d2 vbu u29 vdd vss trim_dac_unit
Xu30 d1 d2 vbu u30 vdd vss trim_dac_unit
Xu31 d1 d2 vbu u31 vdd vss trim_dac_half
.ends trim_dac
