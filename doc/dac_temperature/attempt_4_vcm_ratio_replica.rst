Attempt 4, a replica driven from a buffered resistor ratio of vcm
=================================================================

Trim DAC step over temperature (design review DR12), row ``dac_step_hot``.

The unit current comes from a replica pair whose gates sit a fixed share of vcm apart, so that
the current follows the input pair's gm while the drive is a ratio of two resistances of one
kind. A small OTA buffers vcm onto the top of a chain of 25 ``res_high_po_1p41`` units (l = 20)
through a native driver, and the replica's gates take the taps 5 and 7 units down: 40 mV apart
around 0.38 V. The replica is a standard-Vt PMOS pair (4 x 40/5 a side, 2.5 uA tail), whose own
offset sigma is about 0.7% of the drive. The B side's drain feeds the DAC's local diode vbu
directly. The A side's current is taken back out of vbu by a bank of twelve DAC sinks as a diode
and twelve as the copy, so that the mirror in the subtraction is made of the DAC's own long
units and sees the same drain voltage on both sides. Nothing else in the DAC changed.

The circuit that was reviewed (only the first unit of the chain is shown; XR2 to XR25 continue
it to vss, with xa after XR5 and y after XR7)::

   * trim_dac_bias: unit current from a gm-tracking PMOS replica driven by a buffered ratio of vcm
   .subckt trim_dac_bias vbu vcm vbn vdd vss
   * reference from one vbn unit into a PMOS diode
   XMref1 pref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMref2 pref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMpref1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
   XMpref2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
   XMpref3 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
   XMpref4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
   * buffer: vcm onto the top of the divider
   XMot ot pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
   XMoa oa vcm ot vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
   XMob ob x ot vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
   XMna oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XMnb ob oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   XCo ob vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   XMdrv vdd ob x vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
   XR1 x r1 vss sky130_fd_pr__res_high_po_1p41 l=20
   * replica pair, gates on xa and y
   XMrt1 rt pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
   XMra1 da xa rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMrb1 vbu y rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMra2 da xa rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMrb2 vbu y rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMra3 da xa rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMrb3 vbu y rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMra4 da xa rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   XMrb4 vbu y rt rt sky130_fd_pr__pfet_01v8 w=40 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
   * the A side's current taken back out of vbu through a bank of DAC sinks
   Xsa1 da da vss vss trim_dac_sink
   Xsb1 vbu da vss vss trim_dac_sink
   Xsa2 da da vss vss trim_dac_sink
   Xsb2 vbu da vss vss trim_dac_sink
   Xsa3 da da vss vss trim_dac_sink
   Xsb3 vbu da vss vss trim_dac_sink
   Xsa4 da da vss vss trim_dac_sink
   Xsb4 vbu da vss vss trim_dac_sink
   Xsa5 da da vss vss trim_dac_sink
   Xsb5 vbu da vss vss trim_dac_sink
   Xsa6 da da vss vss trim_dac_sink
   Xsb6 vbu da vss vss trim_dac_sink
   Xsa7 da da vss vss trim_dac_sink
   Xsb7 vbu da vss vss trim_dac_sink
   Xsa8 da da vss vss trim_dac_sink
   Xsb8 vbu da vss vss trim_dac_sink
   Xsa9 da da vss vss trim_dac_sink
   Xsb9 vbu da vss vss trim_dac_sink
   Xsa10 da da vss vss trim_dac_sink
   Xsb10 vbu da vss vss trim_dac_sink
   Xsa11 da da vss vss trim_dac_sink
   Xsb11 vbu da vss vss trim_dac_sink
   Xsa12 da da vss vss trim_dac_sink
   Xsb12 vbu da vss vss trim_dac_sink
   .ends trim_dac_bias

First pass
----------

A first version copied vcm / R1 into a second resistor through PMOS mirrors and subtracted the
replica's drain currents through lvt mirrors. Its ratio to tt over the cases below was 0.976 to
1.042, so gm tracking worked, but its step sigma on 30 samples was 4.3%. Two things set it. The
difference of two mirrored currents carries each mirror's error times the ratio of the current
to the difference (two to three here), and the kit gives ``pfet_01v8_lvt`` a threshold mismatch
of 10.9 mV um against 3.4 mV um for ``nfet_01v8``. The version above drops the copy of the drive
(the replica sits on taps of the buffered chain), uses standard-Vt PMOS for the replica and its
tail, and subtracts through the DAC's own sinks.

Temperature and process
-----------------------

A scratch copy of the ``opamp_gain`` servo held the op-amp with the DAC at 0.9 V out and moved
all 31.5 units from d1 to d2 (plain ngspice with the kit's models, schematic, one run per case).
The step at the op-amp's input, as a ratio to tt (810 uV at tt):

====================================  ==========  ==========
Case                                  Attempt 4   As built
====================================  ==========  ==========
ss, -20 C, 1.7 V, res and cap high    1.052       0.952
ff, 85 C, 1.9 V, res and cap low      0.986       1.075
ss, 85 C, 1.7 V                       1.005       1.110
ff, 85 C, 1.7 V                       0.985       1.090
ff, 85 C, 1.9 V, res and cap high     0.986       1.075
ff, -20 C, 1.9 V, res and cap low     1.030       0.914
ss, -20 C, 1.9 V                      1.058       0.936
sf, -20 C, 1.7 V                      1.041       0.948
fs, -20 C, 1.7 V                      1.039       0.939
tt, -20 C, 1.8 V                      1.044       0.934
tt, 85 C, 1.8 V                       0.996       1.093
====================================  ==========  ==========

On 30 fixed-seed mismatch samples at tt the step sigma was 2.13% of the mean (775 to 847 uV),
against 1.40% for the DAC as built. The review below ran the trim bench itself
(``python3 -m enna.trim_bench`` on a scratch copy of the column with this bias, schematic):
the largest step at 85 C and 1.7 V was 1.093 mV at ss and 1.100 mV at ff (as built 1.251 mV on
the schematic and 1.273 mV extracted), the spans at ff, -20 C, 1.9 V were 17.42 mV down and
17.51 mV up, and on the eight samples at tt the down span was 16.22 to 17.14 mV, the up span
16.44 to 17.33 mV, the largest step 1.124 mV and the offset after trim at most 0.675 mV. So on
the schematic every DAC row of the specification and both DR12 rows were met.

Review and outcome
------------------

The bias was read against the specification, apart from its design, before it was
built. The findings are rows A4-1 to A4-5 of ``doc/design_review.rst``. The serious one is that
the block rows ``fullscale``, ``fullscale_gain1`` and ``fullscale_gain8`` of
``signoff/trim_dac.toml`` hold the DAC's full-scale current to windows derived for a fixed gm1
of 155 uS. A unit current that tracks gm1 leaves them at five of nine corner and mode cases
(1815 nA at ff_hot against at least 1905 nA at gain 4). Those rows are met today, so the change
cannot land until they are restated against the corner's own gm1, through the same review. The
minor findings are a buffer tail in triode at the cold, low-supply corners (its PMOS pair sits
1.68 V up at sf, -20 C, 1.7 V), the well of that pair coupling vdd onto the shared vcm, wrong
junction areas on the replica, and the new vcm port on every bench that instantiates the DAC.
Drawn, the bias would add about 12,400 um² to the DAC and 17 uA to the column, and the review
measured the trim bench 23% slower a sample.

The attempt was therefore not built or drawn, and ``dac_step_hot`` stays pending with its best
figure from CI. Building it means a native NMOS pair in the buffer (which removes the two
headroom findings), block rows on the step rather than the current, a stability row for the
buffer's loop (the review measured 64.9 to 75.2 degrees), and the DAC's layout redone.
