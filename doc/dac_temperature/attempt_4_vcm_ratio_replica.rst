Attempt 4, a PMOS replica driven from a resistor ratio of vcm
==============================================================

Trim DAC step over temperature (design review DR12), row ``dac_step_hot``.

The unit current is taken from a replica pair whose two gates sit a fixed share of vcm apart,
so that the current follows the input pair's gm while the drive is a ratio of two resistors
of one kind. An OTA with an lvt PMOS pair forces vcm onto a chain of 24 ``res_high_po_1p41``
units (l = 20) through a native driver, so I = vcm / R1 (about 4.4 uA at tt). A PMOS copy of I
flows through one more unit of the same resistor on top of an lvt NMOS diode, which gives the
replica 21 mV of drive at a usable common mode near 0.5 V. The replica (lvt PMOS, 2 x 60/5 a
side, 5 uA tail) has its drain currents subtracted by low-voltage cascode mirrors, and the
difference feeds the DAC's local diode in place of the PMOS bias copy. Nothing else in the DAC
changed.

The circuit, as simulated (the chain R1 is 24 units in series from x to vss)::

   * trim_dac_bias: unit current from a gm-tracking PMOS replica driven by a ratio of vcm
   .subckt trim_dac_bias vbu vcm vbn vdd vss
   * reference 5 uA from one vbn unit into a PMOS diode
   XMref pref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMpref1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMpref2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   * V to I: OTA forces vcm on x, I = vcm/R1
   XMot ot pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMoa oa vcm ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMob ob x ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMna oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMnb ob oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XCo ob vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   XMdrv pv ob x vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
   XMpv pv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
   XR1 x vss vss rchain
   * drive: I copied into R2 on top of an lvt diode
   XMpc ra pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
   XR2 ra rb vss sky130_fd_pr__res_high_po_1p41 l=20
   XMdb rb rb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
   * replica pair
   XMrt1 rt pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMrt2 rt pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMra1 da ra rt rt sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMra2 da ra rt rt sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMrb1 db rb rt rt sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMrb2 db rb rt rt sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   * difference db - da into vbu, low-voltage cascode mirrors so that each output sees its diode's Vds
   XMcb vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMcp vcn pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
   XMla sa da vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMlac da vcn sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMla2 sa2 da vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMla2c vbu vcn sa2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMlb sb db vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMlbc db vcn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMlb2 sb2 db vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMlb2c pc vcn sb2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
   XMpd pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMpo vbu pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
   .ends trim_dac_bias

Temperature and process
-----------------------

A scratch copy of the ``opamp_gain`` servo held the op-amp with the DAC at 0.9 V out and moved
all 31.5 units from d1 to d2. The table gives the step at the op-amp's input and its ratio to
tt, without mismatch (plain ngspice with the kit's models, one run per case). The DAC as built
gave a ratio of 0.914 (ff, -20 C, 1.9 V) to 1.110 (ss, 85 C, 1.7 V) in the same runs.

   ==================================  ========  ========
   Case                                Step uV   Ratio
   ==================================  ========  ========
   tt, 27 C, 1.8 V                     825       1.0
   ss, -20 C, 1.7 V, res and cap high  845       1.0241
   ff, 85 C, 1.9 V, res and cap low    815       0.9877
   ss, 85 C, 1.7 V                     846       1.0247
   ff, 85 C, 1.7 V                     807       0.978
   ff, 85 C, 1.9 V, res and cap high   815       0.9872
   ff, -20 C, 1.9 V, res and cap low   821       0.995
   ss, -20 C, 1.9 V                    859       1.0415
   sf, -20 C, 1.7 V                    849       1.0294
   fs, -20 C, 1.7 V                    805       0.9756
   tt, -20 C, 1.8 V                    840       1.0179
   tt, 85 C, 1.8 V                     837       1.0141
   ==================================  ========  ========

The ratio spans 0.976 to 1.042, against 0.914 to 1.110 for the DAC as built, so gm tracking
works. Scaled to the trim bench's 1.095 mV at gain 4 and tt, every case lies between 1.06 and
1.14 mV, inside the 1.032 to 1.2 mV window, and the cold down span at ff, -20 C, 1.9 V would be
about 16.9 mV.

Mismatch
--------

The same servo on 30 fixed-seed mismatch samples at tt gave a step sigma of 4.3% of the mean
(762 to 904 uV), against 1.4% for the DAC as built (813 to 858 uV). With a standard-Vt PMOS
replica of 4 x 40/10 a side, whose own offset is 1% of the drive, and a native diode under the
drive, the spread over the cases was 0.966 to 1.055 and the sigma 9.1%. The replica's offset
is therefore not the main term. Two things set it:

- The difference of two mirrored currents, each two to three times the difference, carries
  every mirror's error multiplied by that ratio. The lvt mirrors run in weak inversion, where
  a current's error is gm/Id times the threshold error.
- The kit gives ``pfet_01v8_lvt`` a threshold mismatch of 10.9 mV um, three times that of
  ``nfet_01v8`` (3.4 mV um), so the lvt PMOS copy into vbu and the OTA pair add the most.

The attempt fails the tt mismatch rows (``dac_step``, ``dac_span_down`` and ``dac_span_up``
on 8 samples need about 2% sigma at most), so it was not built, drawn or put to review.
``dac_step_hot`` stays out of reach. A next attempt would drop the subtraction's gain
(standard-Vt mirrors in strong inversion, which need about 70 um2 each for 0.2%), or use an
NMOS replica of ``nfet_01v8`` with its gates floated high, where the threshold matching is
best.
