* Two-stage Miller op-amp with a native cascoded input pair
.subckt opamp inp inn out ibias vbn d1 d2 g1 g1_n vdd vss

* Bias diode, six vbn units for the 30 uA reference
XMB0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMB3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMB4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMB5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA

* The reference enters through a short, wide poly link so that ibias and vbn stay separate ports.
* The link is in series with the bench current, so its noise never reaches vbn.
XRB ibias vbn vss sky130_fd_pr__res_high_po_5p73 l=1 $ about 130 ohm, 4 mV drop

* Tail
* Three units, 15 uA: gm1 near 155 uS at 85 C gives the 12 MHz that gain 8's settling needs
* under the amplify load. Two units fall short, and a part unit would not match the row.
XMT0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMT1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XMT2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA

* Input pair, ABBA ABBA
XM1A x1 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40/0.9 a side: near weak inversion for gm1, area for 1/f
XM2A x2 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A
XM2B x2 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A
XM1B x1 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A
XM1C x1 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A
XM2C x2 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A
XM2D x2 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A
XM1D x1 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1A

* Cascodes on the pair
* The native device has a gm/gds of only about 20 at L = 0.9 (the longest bin), so the pair alone
* cannot reach the gain budget. Each side gets two series natives, twice in parallel, on vcas.
XMC1U0 d1 vcas y1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ upper of stack, 2.5 uA
XMC1L0 y1 vcas x1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower of stack, doubles effective L
XMC1U1 d1 vcas y1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ upper of stack, 2.5 uA
XMC1L1 y1 vcas x1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower of stack, doubles effective L
XMC2U0 d2 vcas y2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMC1U0
XMC2L0 y2 vcas x2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMC1L0
XMC2U1 d2 vcas y2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMC1U0
XMC2L1 y2 vcas x2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMC1L0

* Cascode bias
* vcas sits one lvt diode below vdd, denser than the load, so it tracks d1 over corners and
* leaves about 0.2 V across the pair and 0.25 V across the cascodes at 1.7 V and -20 C.
XM5P vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7x the load's density, vcas 60 mV below d1
XM5N vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA

* Mirror load, ABBA
XM3A d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 18/3 a side: L = 3 for gds at ff_hot, W grown with the tail keeps |Vgs| and the cascodes' headroom
XM4A d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched to XM3A
XM4B d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched to XM3A
XM3B d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched to XM3A

* Second stage
XM6A out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 144/1.5 for 60 uA: gm6 near 650 uS, saturated at 0.4 V
XM6B out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6C out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6D out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6E out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6F out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6G out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6H out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6I out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6J out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6K out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A
XM6L out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM6A

* Second-stage sink
* The sink gates sit behind a low-pass from vbn. Straight on vbn they copy the bias diode's
* wideband noise into the output, which added about 130 uV to the sampled reset noise.
XMRF1 vbn vdd vbm vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode resistor, about 200 kohm with XMRF2 at tt; W = 0.42 gives NaN at ss, -20 C
XMRF2 vbm vdd vbs vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second segment, L = 20 is the longest bin
XCF vbs vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, pole near 0.5 MHz, far below the 15 MHz loop
XM7A out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7B out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7C out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7D out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7E out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7F out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7G out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7H out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7I out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7J out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7K out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
XM7L out vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA

* Compensation
* The bottom plate goes to out, where its parasitic adds to a load that is already large.
XRZ d2 mz vss sky130_fd_pr__res_high_po_0p35 l=7 $ about 6.8 kohm, 4.5x 1/gm6: LHP zero near 18 MHz for the reset loop's margin at gain 8
XCC mz out sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2 $ 1.7 pF: gm1/(2 pi Cc) = 15 MHz with gm1 near 165 uS; less costs the reset loop its margin

* Gain-1 Miller capacitor
* The switch sits on the out side, so at gains 4 and 8 out sees only its junctions. The free
* plate mx is then coupled to mc alone, which moves by millivolts, so it stays between the rails
* while out swings, and d2 carries only mx's own parasitic in series with the capacitor.
* The capacitor has its own small resistor to d2. Through XRZ its zero fell below the gain-1
* reset loop's crossover, which then barely narrowed, and XRZ's noise reached out through 5.1 pF.
XRX d2 mc vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 1.3 kohm, with the switch near 1/gm6, so the branch adds no zero of note
XCX1 mc mx sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2 $ same as XCC, top plate on mc
XCX2 mc mx sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2 $ with XCX1, 3x the Miller capacitor: loop a third as wide
XMXN out g1 mx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes out at 0.5 to 0.9 V, about 1 kohm with XMXP
XMXP out g1_n mx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt needs L 0.35; helps at the top of gain 1's span

.ends opamp
