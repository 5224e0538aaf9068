Design notes
============

Each entry records a failure met while designing the column, its cause and the fix that was
kept. Figures name the run that showed them.

Column and bench
----------------

Row select set the column level
   With an ``nfet_01v8`` row-select device the column sat near 1.0 V at tt and moved only
   35 mV over a 0.7 V sweep of the floating diffusion (DC sweep of the bench pixel with
   ``column_load``). The select device, not the follower, was acting as the source follower
   because of its threshold and body effect. The bench pixel now uses a native
   ``nfet_03v3_nvt`` select device, and the column follows the diffusion with a gain near 0.83.

Follower in triode at the top reset level
   Resetting the diffusion to vdd left the native follower with under 0.1 V across it, so a
   row meant as 200 mV gave 184 mV at tt and 168 mV at ff_hot (``read`` bench). The two reset
   levels are now vdd - 0.1 V and vdd - 0.4 V and the transfer step is 1.25 V at ``ptx`` per
   volt on the column. Every figure is measured against the column swing, so the pixel's own
   gain does not enter the read error.

Hold-switch pedestal
   The first transmission gate (NMOS 4/0.15, PMOS 8/0.35) left a 2.6 mV pedestal at a 1.3 V
   output at ff_hot. The PMOS channel charge dominated. Equal widths (3 um each) bring it to
   -0.8 mV at 0.5 V and +0.8 mV at 1.3 V, with a switch time constant near 11 ns at ss,
   1.3 V (scratch transient of ``sample_hold`` with the 2 pF next stage).

First .noise run aborted
   The reset-state ``.noise`` stopped with "Too many iterations without convergence" after a
   warning that its input source had no AC value. Giving ``vcm`` an AC magnitude before the
   first ``noise`` command fixed it. Control vectors are lost when ngspice changes plots, so
   the deck keeps the integrated terms in ``set`` variables.

First row after an idle with rst low
   A transient of the extracted strip started from its operating point with ``rst`` low, as a
   user who idles the clocks low would run it. The summing node floated and ``vo`` went to a
   rail, so the first row read after the idle missed the trimmed offset, and the first ``rst``
   edge lifted the free plate of the gain-1 Miller capacitor above vdd. Every bench that reads a
   row starts with ``rst`` high, so none of them showed it. The datasheet's read sequence now
   requires ``rst`` high whenever no row is read, from power-up on.

Op-amp
------

Native pair gain too low
   The plain native pair gave 61 dB at tt because its gm/gds is about 20 at L = 0.9 um, the
   longest bin of ``nfet_03v3_nvt``. Each side now has two series natives on ``vcas``, twice in
   parallel, with ``vcas`` one lvt diode below vdd so it tracks ``d1``. The gain rose to 82 to
   84 dB (``opamp_gain``).

Gain short at ff_hot
   With one cascode, the mirror load at L = 2 and the second stage at L = 1, ff_hot gave
   73.8 dB, under the 75 dB budget. Stacked cascodes, the load at L = 3 and the second stage
   at L = 1.5 give 77.0 dB with the trim DAC attached.

Bias noise copied into the second stage
   The first version gave 290 uV at the output in reset. The wideband noise of the bias diode
   was copied into the eight sink devices. The sink gates now sit behind a 200 kohm, 1 pF
   filter (two ``nfet_01v8`` 1/20 in series with a MIM capacitor), which brought the reset
   term to 217 uV at tt. The reset term still misses its 150 uV budget, but the total stays
   well inside the specification's 500 uV.

Filter pole too high
   A single W = 0.42, L = 8 device with 0.5 pF put the filter pole near 3 MHz, so its own
   thermal noise showed at 1 MHz. Two W = 1, L = 20 devices with 1 pF replaced it.

Kit model fails at W = 0.42, L = 20
   ``nfet_01v8`` at W = 0.42 um, L = 20 um gave a NaN operating point at ss, -20 C. W = 1 um
   works.

Indirect compensation rejected
   Moving the Miller capacitor to the cascode node raised the reset noise to 580 to 1220 uV
   through noise peaking, so plain Miller compensation with a nulling resistor stays.

Supply rejection short of the stretch goal
   PSRR at 100 kHz is 33.8 to 34.4 dB (``psrr`` in CI) against the 40 dB stretch goal. A scratch
   copy of the ``psrr`` deck at tt gave each block, then each op-amp device group, its own supply
   source. Almost all of the 77 mV per volt at the hold node comes from the op-amp, by two paths.
   First, ``vcas`` sits one diode below vdd, so the pair's drains follow vdd and couple through
   the input devices' gate-drain capacitance into the floating summing node: 54 mV per volt at
   the output, flat from 100 Hz to 100 kHz. Second, the PMOS second stage with its Miller
   capacitor copies vdd to the output above the dominant pole, held down only by the amplify
   loop's gain of about 19 at 100 kHz: 59 mV per volt there, partly cancelled by the mirror's
   own path. With ``vcas`` on an ideal source referred to vss, the same scratch run gave 37.6 dB,
   still short. No fix is in the circuit yet. 40 dB needs both a ``vcas`` referred to the input
   common mode and a second stage that does not copy vdd (the cascode-node Miller connection was
   rejected above for its noise). The row gates nothing and is printed as missed.

Trim bench
----------

Bench buffers missing from the command netlist
   ngspice stopped on an unknown ``sky130_fd_sc_hd__buf_4``, because the netlist that signoff
   hands a command bench holds only the cells of the listed blocks. The bench first copied each
   missing standard cell from the kit into its run folder; the two buffers are now listed with
   the bench's blocks in ``signoff/enna_column.toml``, so the netlist carries them and the
   copying code is gone.

Empty seed at a nominal run
   A run without mismatch leaves ``SIGNOFF_SEED`` empty, and ``int()`` failed on it. An empty or
   unset seed now takes the fixed seed 1, which is written into ``trim_search.txt``.

Trim bench run time
   With the register's transistors in the column, the trim transient took 481 to 846 s a
   sample in the CI run of a59803f, because ngspice stepped at 0.1 ns through every one of the
   192 sclk edges, and the eight samples and three temperature runs set CI's 30 minutes. The
   bench now runs the same mapped netlist (``build/trim_logic_cosim.vvp``, compiled by ``make
   logic`` from ``build/trim_logic.gl.v``) in Icarus through ngspice's d_cosim, with bridges at
   half of vdd. On the staircase at tt, 85 C and 1.7 V its levels came within 11 uV
   (input-referred) of the transistor register's, and the run took 90 s against 453 s (a
   scratch copy of the trim deck of commit e283a62 with the 5-bit register in Icarus, against
   ``signoff sim ... trim --samples 0`` of that commit). The bridges hold
   every register line at 0 V in the operating point, so the DAC's mode diodes start out of
   their gain-4 state, and each run waits the 20 us mode-change latency before its reset. The
   register's transistors are still simulated in every other column bench and read back at
   every corner (``register_readback``).

Co-simulation deadlock
   In a clean-clone CI run of commit d835024 one of the 27 trim runs (tt, sample 2) stopped
   right after its operating point: ngspice and the Icarus thread of d_cosim both waited on a
   futex and used no CPU for 26 minutes, where about 90 earlier runs had completed. The cause
   inside ngspice's ivlng was not found. The bench now watches the run's CPU time, stops a run
   that has used none for twelve polls of 5 s and runs it again, up to three runs, and fails if
   none completes. The deterministic deck gives the same levels on a second run, and a stopped
   run is written to stderr.

Register image path lower-cased
   In the same clean-clone run every trim run failed its check of the code the DAC sees
   (0 units where 16 were loaded). ngspice lower-cases the path in d_cosim's ``sim_args``, and
   the clone's folder had capitals, so Icarus could not open the image and d_cosim ran with no
   ports, warning only. The bench now copies the image into its run folder as ``register.vvp``
   and names it relative to it, and a log that shows a co-simulator with mismatched ports or an
   input file it could not open fails the run.

Trim DAC and logic
------------------

DAC step too large with the real op-amp
   With 54 nA units the mean step was 1.31 mV at the column, over the 1.2 mV limit (trim
   bench, 8 samples at tt). The op-amp's gm1 is about 110 uS at 27 C rather than the 130 uS of
   the plan, and the measured noise gain is 5.2 to 5.3. The unit was cut to 44.7 nA, which
   gave steps of 1.07 to 1.12 mV but left the down span at 16.05 mV on one sample. The
   mirror width was then raised 2.6% to 45.9 nA, which centres the step in the 1.032 to
   1.2 mV window (largest step 1.152 mV, smallest span 16.46 mV).

No headroom with a standard PMOS bias mirror
   ``pfet_01v8`` needed 1.35 V of gate drive at 0.7 uA with L = 40 um, leaving the seven-device
   vbn stack no room at 1.7 V. ``pfet_01v8_lvt`` needs about 1.0 V and leaves 0.53 V across the
   top device of the stack at ss_cold.

False step spread in a scratch transient
   Steps read from a transient with ngspice's default tolerances scattered by 25% with no
   mismatch, because 1.7 uA was read through ideal sources with 100 nA of numerical noise. The
   scratch bench was run with gear integration and reltol 1e-5. The trim bench reads voltages
   at the hold node, where tightening reltol to 1e-5 moved no level by more than 4.6 uV.

Undriven outputs after synthesis
   ``check -assert`` found every ``u`` output undriven after ``abc``, because Yosys did not know
   the kit cells' pin directions. Reading the Liberty file as a library first fixed it, and an
   ``opt_clean -purge`` before ``insbuf`` stopped a buffer being put on every port (89 cells
   became 52).

Trim reads closer to the load edge
   Seven shifts a code put the trim bench's load edge 0.15 us into each 0.5 us window, where
   five shifts put it at 0.11 us, so a level was read 0.34 us after the DAC moved and the test
   that asks for 0.35 us (``test_each_read_sees_its_own_code_settled``) failed. Each code is
   now shifted in during the last seven sclk periods of the window before its own, while the held
   code stays, and its load edge opens its window. A level is read 0.49 us after the DAC moves,
   and the test passes at gain 4 and on the end-code walk.

Read-back bench slower with 7-bit registers
   With seven stages a register the pattern needs 30 sclk edges in place of 26. With its step
   capped at 0.1 ns the deck took 206 s at tt (``signoff sim signoff/enna_column.toml
   register_readback --corner tt``), where the 5-bit deck took 158 to 182 s in CI. ngspice's own
   error control puts about 100 time points in the 10 ns around each clock edge whatever the
   cap, so the edges rather than the cap set the time. The sclk source now repeats one period
   with the paced points of ``code16.spice`` and the cap is gone. That gave 141 s at tt, 138 s
   at ss_cold and 149 s at ff_hot, with no wrong bit and the gain lines held (commit 4bba2d3).

Trim DAC layout
---------------

The DAC is drawn by ``layout/trim_dac.tcl`` as one column of 58 sink rows at a 3 um pitch
above a band that holds its bias copy. Each row is three W=1, L=20 devices in series, with a
substrate tap strip between rows. The 31 units, the half unit's two sinks, the 21 local diodes
and the two sinks of the half-size diode share the array, with a dummy row at each end. Eleven
diodes are always on, two more are on except at gain 8, eight more only at gain 1, and the
half-size diode only at gain 8. The diodes of each mode have their centroid within a tenth of a
row of the array's centre. A diode's mode switch sits where a unit's d2 switch would, and the
three mode lines run up the switch side on metal 3. The switch pairs and local inverters sit on
the left of their unit's row, with the inverter pfets in one n-well strip and its vdd tap.

The bias copy fills an 11.5 um band under the array and as wide as it. The PMOS mirror is a
2 x 2 common centroid, with the diode's two segments on one diagonal and the output's on the
other, and the five vbn units sit in a row beside it. The d1, d2, vbn and supply ports are on
the bottom edge next to the band, facing the sample-and-hold. Each thermometer line leaves its
row on metal 2 over the tap strip above it and climbs to the top edge on its own metal 4 track
over the first sinks, where the code register will sit. A metal 3 sheet on vss lies between the
tracks and the sinks. The mode lines end on the top edge too, and vdd and vss reach both edges.
Metal 5 is not used.

The block is 71.8 x 186.5 um (13,394 um²), against 88.6 x 177.2 um (15,700 um²) with the
mirror above the array. About 200 um² of the band holds no device: left of the mirror, where the
switch column's buses pass, and beside the vbn stack, which is one row of five. ``signoff run -j
2 signoff/trim_dac.toml`` passes with zero DRC errors and a unique LVS match (commit ffd634b).
The full-scale current and the mode latency on the extracted netlist are:

========  ============  ============  ============  ====================
Corner    Gain 1 (nA)   Gain 4 (nA)   Gain 8 (nA)   Mode latency (us)
========  ============  ============  ============  ====================
tt        1261.7        2033.3        2299.7        16.9
ss_cold   1263.4        2037.2        2303.9        15.8
ff_hot    1262.3        2033.3        2299.9        18.2
========  ============  ============  ============  ====================

At gain 4 that is 31.5 units of the schematic's 64.6 nA (the table of commit 85960bc came before
the unit was raised), and the other modes scale it by 13/21 and 13/11.5.

The three sinks added on vbu (the eighth gain-1 diode and the half-size diode) slow the change
from gain 1 to gain 8, the slowest of the six, from 17.8 to 18.2 us at ff_hot. Extraction
puts 33.9 fF on d1 and 37.8 fF on d2, against 27.6 and 27.1 fF before the fold, because both
buses now also cross the band and d2 runs beside the u lines' climb to metal 2, and 1.33 pF of
wiring on vbu.

Estimated wire loads refused by LVS
   The first LVS run stopped before matching, because the schematic held ideal capacitors
   (the ``Cw_*`` wire estimates, 169 of them once every sink instance was expanded) that no
   layout can contain. The estimates were removed from ``cells/trim_dac.spice``, and the
   wiring now comes from extraction. It gives 27.6 fF on d1 and 27.1 fF on d2, against the
   20 fF estimated for each, and 1.36 pF of wiring in all, most of it on the vbu gate line.

Block bench lost its first state
   The first ``trim_dac_block`` run printed no figure. A ``destroy all`` between the two
   operating points deleted the vectors of the all-low state, which live in the plot of the
   analysis that made them. The deck now keeps both plots and reads the first state as
   ``op1.d1_low`` after the second ``op``.

Code lines over the sink gates
   The first fold ran the thermometer lines on metal 3 straight over the first sinks, with
   their metal 2 stubs beside the sinks' gate strap. ``make trim-modes`` at commit 114c2bf then
   gave a smallest step of 0.976 to 1.018 mV at gain 1, under 1.032 mV on all 8 samples, and the
   same pattern without mismatch: the steps from codes 0 to 3 at 0.90 to 0.98 of the mean, and
   the odd steps near the top 4 to 6% large. Each u edge coupled into vbu through the sink gates
   under its line (up to 55 rows for the units in the lower half), and vbu, which takes about
   2 us to recover, moved every unit alike, which shifts a level by the share of units on one
   side over the other. The lines now run on metal 4 over a metal 3 sheet on vss, and the stubs
   over the tap strips. On samples 1 and 2 at tt the steps then lay within 0.986 to 1.015 of the
   mean at gain 1 and 0.987 to 1.028 at gain 8 (scratch runs of the trim bench at commit
   ffd634b). Extraction still finds 0.1 to 1.6 fF from each u line to vbu, most of it along the
   longest stubs, and without mismatch the gain-1 staircase at 85 C now tilts by about 1.5% from
   its first step to its last (``make trim-modes`` at ffd634b).

via3 too small to be written
   LVS found every u line open at its rise to metal 4. A via3 painted at its 0.2 um cut size
   wrote no cut into the GDS, because Magic sizes a contact with its metal surround. It is now
   painted 0.4 um square.

Tap strip cut off from vss
   With the tap strips split for the u stubs, the strip over the half unit, which leaves the
   vss bus on the right for the join of the two half sinks, kept no metal path to vss, and LVS
   refused the upper half sink's source. Every split strip now has a via up to the metal 3
   sheet, which is on vss.

Op-amp layout
-------------

The op-amp is drawn by ``layout/opamp.tcl`` (122.5 x 60.6 um, 7423.5 um²) and signed
off alone by ``signoff/opamp.toml``: the ``opamp_block`` bench gives 83.6, 82.5 and 78.4 dB
of least DC gain at tt, ss_cold and ff_hot on the extracted block (limit 66 dB, commit
68c5fc4). The gain-1 Miller capacitor (XCX1 and XCX2) takes the column to the right of XCC,
which accounts for most of the growth from 4760.7 um².

Devices drawn wrong under micron units
   The first Magic check of the full rules gave 569 errors, among them diff/tap.2, licon.11
   and li.3 inside XM6, the cascodes and the bias row: the eight-finger XM6 came out 4 um wide
   with diffusion contacts across its gates. The script had set ``units microns`` and called
   the toolkit's ``magic::gencell_makecell``, which runs the kit's drawing procedure in the
   current units, while those procedures expect the internal units that
   ``magic::gencell_create`` sets around them. Every device is now placed with
   ``magic::gencell``, which sets the units itself, and then moved to its origin.

Contacts in the corners of the tap rings
   The hand-drawn rings (pair, cascodes, n-well) failed licon.7 and li.5 at every corner: the
   contact strips ran into the corners, where the tap and li no longer reach 0.12 and 0.08 um
   past them. The contact strips now stop 0.35 um short of each corner; li still runs all round.

Ring ties against the ring's side
   The vss ties from the pair and cascode rings down to the bias row's ring failed li.3: the
   li pad of the tie's contact sat 0.005 um from the ring's side. The ties moved 0.4 um along
   the ring.

Metal 3 area and MIM spacing
   The via stacks up to metal 4 (mz at XRZ, vbs beside XCF) failed met3.6, since a 0.38 um
   landing pad holds 0.14 um² against 0.24; they have 0.5 um pads. Beside XCF, the vbs
   stack lay 1.1 um from the capm (capm.11 asks 1.34 um from unrelated metal 3) and the via2s
   from the bottom plate to the vss bus sat under the capm (capm.8). XCF moved 0.6 um right and
   1.2 um up, and its metal 3 plate runs down past the capm onto the bus, where the via2s now are.

Mirror drain left open
   The first match failed with "pfet_01v8_lvt: 5 in the layout, 4 in the schematic" and one
   unmatched net holding a single source/drain: the d1 bar of the mirror ended on the d1
   trunk, which lies left of XM3B's drain. The bar now runs to XM3B.

Supply rejection lower on the extracted op-amp
   PSRR at 100 kHz fell from 33.8 to 34.4 dB on the schematic to 31.5 to 32.6 dB on the
   extracted core (``psrr`` in CI), further from the 40 dB stretch goal. The extraction gives
   the d2 trunk 16 fF to vdd where it runs up through the n-well, a path from vdd onto the
   second stage's gate, but no run has yet separated it from the other extracted wiring. Moving
   that trunk off the n-well is the first thing to try. No fix is in the layout yet.

Ideal wiring capacitors in the schematic
   LVS refused ``cells/opamp.spice`` for its estimated wiring capacitors (ideal elements, which
   can't be drawn). They are removed; the extraction now gives 444 fF of wiring in all. Most of
   it is supply to supply (105 fF) or parallel to a capacitor (76 fF from mz to out beside XCC,
   60 fF from vbs to vss), but d2 carries 38 fF against the 8 fF estimated, 16 fF of it to vdd
   from the d2 trunk's run up through the n-well, and out 46 fF against 40 fF without mz.

Column load layout
------------------

The column load is drawn by ``layout/column_load.tcl`` (22.2 x 16.8 um, 373 um²). The sink
``XMsink`` (4/2) and ``XMref`` (2/2), the cascode branch's copy of vbn, sit side by side in one
substrate ring with the same orientation, gates vertical and drains on the left strip, and a
dummy of each one's own width on its outer side. ``XMcas`` and the long ``XMbias`` diode share a
second ring below them, and the PMOS copy ``XMpd``/``XMpm`` has its own n-well beside that. col
leaves at the bottom edge under ``XMcas`` and vbn at the top edge, while vdd and vss run the full
height on metal 3. ``signoff run signoff/column_load.toml`` passes with 25.8 fF of extracted
wiring (commit 77d86ec). The block's own row is the change in the sink's current between 0.45 V
and 1.5 V on col, with vbn from six vbn units carrying 30 uA, as the op-amp's bias diode gives it:

========  ==================  ==================  ===========
Corner    At 0.45 V (uA)      At 1.5 V (uA)       Change (%)
========  ==================  ==================  ===========
tt        4.716               4.727               0.226
ss_cold   4.664               4.676               0.248
ff_hot    4.760               4.771               0.223
========  ==================  ==================  ===========

The limit is 2%. Extraction gives col 1.3 fF inside the block, against the 10 fF that the
schematic had estimated.

Sink split into two half units
   The first layout drew ``XMsink`` as two 2/2 halves on either side of ``XMref``, for a common
   centroid. The extracted sink then carried 4.12 uA at ss_cold, 4.36 uA at tt and 4.59 uA at
   ff_hot, against 4.66 to 4.76 uA on the schematic, because a 2 um wide device carries less than
   half of a 4 um unit at the same vbn and the copy no longer matched the op-amp's 4/2 bias
   units. ``XMsink`` is now one 4/2 device, the same shape as the bias units, and the extracted
   currents equal the schematic's.

Gate ties drawn on the wrong side
   The first Magic run gave met1.1 and met1.2 errors at the dummies and at ``XMbias``, and LVS
   found floating dummy gates and an ``XMbias`` that was not diode-connected. The short metal 1
   piece meant to join a gate pad to its own strip grew away from the pad. It now spans from
   the pad's end across the strip.

Sample-and-hold layout
----------------------

The hold capacitor is 19 cells of ``cap_mim_m3_1`` at 5 x 5 um, 53.3 fF each at tt, so 1.012 pF
against the 1.033 pF of the five 10 x 10 um units it replaces (20 cells would give 1.066 pF).
The next stage's input and the ADC's DAC will use the same cell, which keeps their ratio over
the cap corners, where the kit's area and perimeter terms move apart.

``layout/sample_hold.tcl`` (44.66 x 45 um, 2,010 um²) places the cells in a 6 x 7 array whose
outer ring is dummy cells, with each dummy's top plate tied to its own bottom plate. The 20
inner places hold the 19 units and one more dummy in a corner, so that no column's metal 4
spine has to cross a dummy. The array first stood 7 wide and 6 high (51.66 x 38.4 um), 1 um too
wide to sit beside the DAC in the strip, so it was turned to 6 x 7. The bottom plates form one metal 3 sheet on vss that reaches both
edges, and the spines join on a metal 4 bus in the gap between the middle rows, which runs out
to the out channel on the left. The transmission gate and its two inverters sit under the
bottom-left corner of the array, NMOS in a substrate ring and PMOS in one n-well, with in
leaving on metal 3 at the bottom edge, hold on metal 2 at the bottom edge, out on metal 3 at the
top edge and vdd on a metal 2 trunk that reaches both edges.

``signoff run signoff/sample_hold.toml`` passes (commit 77d86ec, and the same pedestals after the
array was turned). The block's row is the
pedestal at the hold node with each input driven through 2 kohm, about 1/gm6 of the op-amp's
second stage above the loop's bandwidth, hold from a kit buffer and the next stage's 2 pF on out:

========  ==========  ==========  ==========
Corner    0.5 V (mV)  0.9 V (mV)  1.3 V (mV)
========  ==========  ==========  ==========
tt        -0.662      +0.271      +0.743
ss_cold   -0.601      -0.131      +0.508
ff_hot    -1.086      +0.451      +1.119
========  ==========  ==========  ==========

The limit is 2 mV, the column's ``hold_pedestal`` limit of 0.5 mV input-referred carried to the
hold node at gain 4. The schematic gave 1.27 mV at ff_hot with the same bench. Extraction puts
79 fF of wiring from out to vss, against the 10 fF that the schematic had estimated, and 110 fF
of wiring in all. The dummy cells come out of the extraction as capacitors from vss to vss.

With both blocks extracted into the column, ``signoff sim signoff/enna_column.toml read
--corner tt`` and ``settle --corner ss_cold`` give nearly the figures of the schematics
(commit 1ae8e45 before, 039ac58 after, one run each, no operating point fell back to a
transient):

=====================  ==============  ==============
Figure                 Schematics      Drawn
=====================  ==============  ==============
read.error_mv (tt)     0.845           0.844
read.pedestal_mv (tt)  0.188           0.184
read.col_min_v (tt)    1.1658          1.1657
settle.error_pct       0.00849         0.00851
=====================  ==============  ==============

Metal 1 beside the switch's strip
   The holdp via next to the switch's NMOS gate pad sat 0.115 um from the corner of its drain
   strip (met1.2). The via moved 0.2 um to the right.

Unused gate pads under the minimum area
   The gate pads of the 0.15 um devices that carry no connection hold 0.067 um² of metal 1,
   under the 0.083 um² of met1.6. Each is grown 0.45 um away from its device.

The strip
---------

``layout/enna_column.tcl`` places the five drawn blocks in one strip 122.5 um wide, the
op-amp's width, and 388.3 um long (47,565 um²). From the pixel end up it holds the column load,
cds, the op-amp mirrored left to right so that its inn sits near cds's summing-node pin, and a
row with the sample-and-hold at the top left and the DAC on the right. Channels between the rows
carry metal 2 across and metal 3 or 4 along. The supplies run the strip's length as two 3 um
metal 5 rails in the right margin, which is clear of cds. Control and bias lines cross the op-amp
and the DAC on metal 5 and drop into the channel under the op-amp. Nothing crosses cds on metal 5,
because its top plates are the summing node. The ports are on the two ends: col, sn and the
supplies at the pixel end, and the code, mode, bias and control lines, out, vo, vo_amp and the
supplies at the other.

Column line shorted to vss under cds
   The first cut took col up to cds's pin on metal 3, through the bottom of cds, where two
   metal 3 buses of the block run along its edge. LVS reported col and vss shorted. The strip
   now changes to metal 2 below cds and enters the pin on that layer.

The DAC's vss left on the substrate
   The supply track in C2 stopped at the rail and missed the DAC's vss trunk by 5 um, so the
   DAC's sources reached vss only through the substrate, which signoff refuses. The track now
   runs to the trunk. The DAC's second vdd pin, at its top, is tied to the rail on metal 4 over
   the sample-and-hold.

Gain 4.6% low through the probe pins
   With sn, vo and vo_amp all taken to the pixel end as parallel metal 3 trunks 1 um apart in
   the right margin, the settling bench on the extracted strip read full-scale steps of 0.770
   to 0.781 V instead of 0.81 V (``signoff sim signoff/enna_column_strip.toml settle``). The
   trunks coupled sn to vo by roughly 10 fF, which adds to Cf. vo and vo_amp now leave at the
   other end through the gap beside the DAC, sn alone runs down the margin beside the quiet vbn
   trunk, and in the channel under the op-amp vo's track is the one farthest from sn's. The steps
   came back to 0.805 to 0.818 V. The sn trunk still adds about 17 fF to the summing node: the
   noise gain is 5.33 to 5.36 with the blocks extracted apart and 5.37 to 5.45 on the strip.

Metal 3 area at the via stacks
   A stack from metal 2 to metal 5 has no metal 3 but its two via pads, 0.14 um² against the
   0.24 um² minimum. The stack's metal 3 pad is drawn at 0.5 x 0.5 um.

Sample-and-hold one micron too wide
   The DAC (71.8 um) and the sample-and-hold as first drawn (51.7 um) came to 123.5 um side by
   side. Its array was turned to 6 cells wide and 7 high (44.7 x 45 um), and a via under it was
   moved 2.2 um clear of the first capacitor for capm.11.

Op-amp and DAC in the gain modes
--------------------------------

Gain 8 needs 12 MHz of GBW at ff_hot under the amplify load, and the Miller capacitor stays
at 1.7 pF for the reset loop's margin, so gm1 went up. The tail is three vbn units (15 uA),
the second stage twelve (60 uA, XM6 at twelve fingers of 12/1.5), and the mirror load grew to
18/3 a side to keep its gate-source voltage and the cascodes' headroom. The vbn unit stays at 5 uA, so the
column load is unchanged. At gain 1 a transmission gate on g1 and g1_n adds XCX1 and XCX2
(3.4 pF, with XRX of about 1.3 kohm to d2) beside XCC, which narrows both loops about
threefold. The gate sits on the out side, so at gains 4 and 8 out sees only its junctions, and
the free bottom plates (mx) couple only to mc, which moves by millivolts. With the DAC unit
scaled with the tail (63 nA at gain 4), ``loop_reset`` and ``loop_amplify`` on the extracted
op-amp and DAC gave these margins in degrees, with the loop's crossover in MHz (commit 68c5fc4):

=========  ==============  ==============  ==============  ==============  ==============  ==============
Corner     Reset, gain 1   Reset, gain 4   Reset, gain 8   Amplify, 1      Amplify, 4      Amplify, 8
=========  ==============  ==============  ==============  ==============  ==============  ==============
tt         78.3 at 4.27    84.3 at 15.9    78.8 at 14.6    84.7 at 2.11    92.3 at 2.54    96.7 at 1.44
ss_cold    83.7 at 4.08    87.2 at 19.3    83.3 at 16.5    88.2 at 2.01    96.6 at 2.46    99.3 at 1.38
ff_hot     73.0 at 4.38    76.5 at 13.4    71.6 at 12.7    81.3 at 2.14    87.7 at 2.52    93.5 at 1.46
=========  ==============  ==============  ==============  ==============  ==============  ==============

The amplify crossover at gain 8 and ff_hot times the noise gain of about 9.3 puts the GBW near
13.5 MHz under the amplify load, and gain 1's amplify loop has a time constant of 74 to 79 ns.
At gain 4 the least DC gain was 82.1 dB at ss_cold and 77.0 dB at ff_hot (``opamp_gain``),
settling at ff_hot 0.018% (``settle``), noise at tt 293.4 uV (``noise``) and the supply
current at tt 125.2 uA with a read error of 0.83 mV (``read``). The DAC unit moves
with the number of local diode sinks (20 at gain 1, 13 at gain 4, 11 at gain 8), and vbu then
needs up to 13.5 us to come within 0.5% of its final value and 17.8 us within 0.1%
(``trim_dac_mode`` at ff_hot, commit 85960bc), so a mode must be loaded five rows (20 us)
before a trimmed read. The counts were later moved to 21 and 11.5 diodes at gains 1 and 8, which
takes the 0.1% latency at ff_hot to 18.2 us (section "Trim DAC in the gain modes", design review DR24). At tt without mismatch the trim bench gave spans of 16.90 mV down and
17.04 mV up at gain 4, with steps of 1.067 to 1.107 mV (``trim --samples 0``, commit 94451ec).

Gain-1 loop barely narrowed through XRZ
   XCX1 and XCX2 first shared XRZ with XCC. At gain 1 the reset loop's crossover came only to
   9.4 MHz at tt and 16.1 MHz at ss_cold, against 16.5 and 20.3 MHz at gain 4, because XRZ
   with 5.1 pF puts the compensation zero near 3 MHz, below the crossover. XRZ's noise also
   reached out through the whole 5.1 pF. A copy of ``noise`` taking the deck's gain through
   the register gave 485 uV at gain 1 and tt, 394 uV of it in the amplify term and most of that
   above 10 MHz. With the gain-1 capacitor on its own 1.3 kohm to d2, the gain-1 reset loop
   crosses at 4.1 to 4.4 MHz and the same copy gives 304 uV at tt and 272 uV at ss_cold.

Gain 8 below the step window with twelve diodes
   The first DAC followed the plan's 21 and 12 diode sinks. With the summing node's parasitic
   near 0.23 of a unit (noise gain 5.229 at tt, ``noise``), the factor from the op-amp's input
   to the column's is 2.057 at gain 1, 1.307 at gain 4 and 1.154 at gain 8. Against a gain-4
   step of 1.09 mV, twelve diodes give 1.03 mV at gain 8, on the 1.032 mV floor. Eleven
   diodes at gain 8 and twenty at gain 1 put both near 1.11 mV. With the gain groups in the
   column the noise gains came to 2.084, 5.261 and 9.337 at tt (the copy of ``noise`` that
   takes the deck's gain), and the estimate below, scaled to the trim bench's 1.095 mV at
   gain 4, gives 1.13 mV at gain 1 and 1.15 mV at gain 8.

   ========  ===========  ===========  ===========
   Corner    Gain 1 (mV)  Gain 4 (mV)  Gain 8 (mV)
   ========  ===========  ===========  ===========
   tt        1.130        1.095        1.147
   ss_cold   1.071        1.041        1.091
   ff_hot    1.222        1.178        1.234
   ========  ===========  ===========  ===========

   Each figure is 2 Iu k NG / (G gm1) times 1.033, with Iu from ``trim_dac_block``, gm1 from
   an operating point of the column in the amplify state (167.5, 179.1 and 154.9 uS), k the
   cascode loss below and 1.033 the ratio of the trim bench to this estimate at gain 4 and tt.
   The corners differ by the step's known temperature dependence, so only tt is held to the
   window.

DAC step above 2 Iu / gm1
   In a scratch copy of the ``opamp_gain`` servo at tt, moving one unit from d1 to d2 moved
   the op-amp's input by 809 uV, where 2 Iu / gm1 from the operating point gives 755 uV (ratio
   1.072, and 1.090 at ss_cold, 1.065 at ff_hot). The previous op-amp gave 1.068 at tt. The
   units act at d1 and d2, above the native cascodes, which pass only about 93% of the pair's
   signal current at a gm/gds near 20. The full-scale bands of ``signoff/trim_dac.toml``
   therefore take gm1 as 155 uS rather than the 167 uS of the pair.

Mode latency read through an ideal source
   ``trim_dac_mode`` on the extracted DAC at ff_hot found no 0.1% crossing for two of the six
   changes, and at tt reached 0.1% before 0.5% for others. The 2 uA read through Vd2 wandered
   by about 1% over tens of microseconds with the default tolerances, while the schematic run
   settled cleanly. With reltol 1e-5, abstol 1e-14 and gear integration the extracted run gives
   12.5 us and 16.5 us at tt, next to 11.4 us and 15.0 us on the schematic.

Top plates entered from the right
   The first match of the drawn op-amp with XCX merged mz into out. The metal 4 strap from
   XCC's top plate into XCX1 crossed XCC's right edge, where the kit's MIM cell brings the
   bottom plate up to metal 4. mz now runs from the XRZ strap down and under XCC into XCX2,
   and every top plate is entered from its left.

Capacitor rules around the new column
   DRC gave capm.2b between XCX1's and XCX2's bottom plates, 1 um apart although on one net,
   and capm.2b_a and capm.11 where the g1_n trunk ran 0.4 um from the out trunk, which counts
   as XCC's bottom plate. The two bottom plates are now joined across their width, and the
   g1 and g1_n trunks keep 1.2 um from the out trunk.

Unused gate pads under minimum area
   The gain-1 switch devices' unused gate pads failed met1.6. Turning the unused contact off
   with ``topc`` or ``botc`` moved the device off the origin that the script assumes, and the
   gate came out open in LVS. The contacts stay on both sides and the unused pad gets 0.5 um
   more metal 1.

Fault patch after the mirror moved
   The mirror now sits right of the d1 and d2 trunks, so the old fault (XM3B's gate bar joined
   to the d2 trunk beside it) no longer described a slip in this layout. The fault now drops
   the mirror's gate via on the d2 trunk, 1.2 um from d1, and LVS still catches it
   (``signoff run signoff/opamp.toml``).

Noise at tt with the wider loops
   ``noise`` at tt gave 293.4 uV on the extracted core, against 252.8 uV with the 10 uA tail.
   The reset term went from 199 to 237 uV and the amplify term from 131 to 148 uV, because the
   reset loop's crossover rose from about 9 MHz to 13 to 19 MHz and the sampled white noise
   rises with the square root of the bandwidth. The 500 uV row keeps its margin, and the
   300 uV stretch row is close at tt.

Trim DAC in the gain modes
--------------------------

The unit current is the mirror's copy over the number of diode sinks on vbu: 21 at gain 1, 13 at
gain 4 and 11.5 at gain 8, where a half-size diode (two sinks in series, as in the half unit) is
switched in by g8. The trim bench walks every code in every mode, so the largest and smallest
step have rows at gains 1 and 8 (``mode_dac_step_max`` at most 1.2 mV and ``mode_dac_step_min``
at least 1.032 mV, 8 samples at tt), next to the locked step rows at gain 4. ``make trim-modes``
at commit ffd634b (``doc/trim_modes.rst``) gave:

======  =======================  ========================  =======================
Gain    Largest step (mV)        Smallest step (mV)        Before (commit 7053d36)
======  =======================  ========================  =======================
1       1.142 (sample 2)         1.069 (sample 1)          1.124 to 1.196
8       1.173 (sample 2)         1.093 (sample 5)          1.088 to 1.224
======  =======================  ========================  =======================

The spans are 16.36 mV or more at gain 1 and 16.86 mV or more at gain 8, and every sample
trims to within 0.54 mV. At gain 4, where the unit did not change, the same walk gave steps of
1.104 to 1.180 mV on the 8 samples, spans of 16.13 and 16.33 mV at ff, -20 C and 1.9 V, and a
hot step (the pending row ``dac_step_hot``) of 1.289 mV at ff and 1.270 mV at ss, 85 C and
1.7 V, against 1.273 and 1.261 mV in the sign-off of 853567c (``signoff sim -j 2
signoff/enna_column.toml trim --at gain=4`` at commit 2f989cf).

In a whole walk the steps form a shallow bowl. At gain 8 the DAC moves the input pair by about
1 mV a step, so the end codes put about 15 mV on it, and the pair's current, which saturates
like a tanh, needs more input per step there. On sample 1 at tt (a scratch run with 0.8 us
windows) the steps near both ends ran 1.011 to 1.016 of the mean and those in the middle 0.987
to 0.998. At gain 1 the pair moves half
as far and the bowl is a third as deep. Unit mismatch (about 1% of a step) lies on top, so the
largest step sits near one end and the smallest anywhere in the middle.

First step at gain 8 read short
   In the record of commit 7053d36 the smallest gain-8 step, 1.088 to 1.115 mV, was the step
   from code 0 on every sample, 6 to 7% under the sample's mean. At gain 8 the amplify loop's
   time constant is about 110 ns, and the hold switch tracked each 0.5 us window for 0.38 us,
   which leaves 3% of the step, so every level lagged its code by the same 3% of a step except
   code 0, which followed a 1 us window. Its own jump of half the span from code 16 also leaves a
   tail of about 1% of a step after 1 us. Each code now gets 0.8 us and the first code 2 us. On
   sample 1 the step from code 0 went from 0.936 of the mean to 1.007 (scratch runs of the trim
   bench at tt with 1 and 2 us first windows and 0.5 and 0.8 us windows).

Gain-8 step at the top of its window
   With the unit raised 2.6% so that both spans hold 16 mV at ff, -20 C and 1.9 V at gain 4,
   the gain-8 mean step reached 1.195 mV on one sample (row ``mode_dac_step``, sign-off of
   commit 853567c) and the largest step 1.224 mV, over 1.2 mV on 4 of the 8 samples (``make
   trim-modes`` at commit 7053d36). Eleven diode sinks at gain 8 put its step about 5% above
   gain 4's, because the summing node's parasitic makes the factor from the op-amp's input to
   the column's 1.154 rather than 9/8 of gain 4's, and the bowl and mismatch add 2 to 3% at the
   top. Twelve sinks would put the smallest step near 1.04 mV, 1% over 1.032 mV. The half-size
   diode gives 11.5 sinks and scales the gain-8 step by 0.957. Gain 1 had its largest step at
   1.196 mV, and an eighth switched diode (21 in all) scales it by 0.952. With these counts the
   steps of both modes sit 2 to 6% inside the window (table above).

The walk's cost
   The end-code walk took 19 to 20 s a run at tt and the whole walk 116 to 142 s, with 0.5 or
   0.8 us a code alike (scratch runs of the trim bench at commits 1ae8e45 and ffd634b, two at a
   time), and 118 to 162 s in ``make trim-modes`` at ffd634b, three at a time. Every code costs
   one serial load through the register, seven bits and a load edge through the kit buffers,
   about 3 s whatever its window, and every step needs both its codes, so one ascending walk
   over the 32 codes is the cheapest that yields every step. The 16 runs at gains 1 and 8 add
   about 1,800 core-seconds to CI (16 runs of about 115 s more each), and the longer windows add
   a few seconds to each gain-4 run.

CDS stage in the gain modes
---------------------------

The gain 8 group (four Cs units) and the gain 1 group (three Cf units) each sit behind an NMOS
switch at sn and a transmission gate at col or vo, and both free plates of a group out of use
are tied to vss. The entries below describe the stage as it was first built. The column switch
later became one standard-Vt PMOS and the vo gate standard-Vt devices, because the lvt switch
leaked off the column line at ff_hot (design review DR23); the section "CDS stage" below has
that repair and the drawn stage. The capacitor deck gives Cs/Cf of 0.99982, 3.9975 and 7.9939 at gains 1, 4
and 8 and feedback factors of 0.471, 0.185 and 0.105 (``signoff sim ... model --corner tt
--at gain=1,4,8``, commit 192d259). The two off switches add 6.6 fF to sn at gain 4 (84.4 fF
against 77.8 fF before the groups, scratch run of ``model_capacitors.spice`` at tt on the
previous op-amp), which raises the noise gain by 0.6% and the DAC step with it.

The loop margins in each mode, with the extracted op-amp and DAC (``signoff sim ...
loop_reset loop_amplify --corner tt,ss_cold,ff_hot --at gain=1,4,8``, commit 0c8b1f4, with the
gain-1 Miller capacitor on its own resistor):

==============  ======  ========  ========  ========
Loop            Gain    tt        ss_cold   ff_hot
==============  ======  ========  ========  ========
Reset           1       78.3      83.7      73.0
Reset           4       84.3      87.2      76.5
Reset           8       78.8      83.3      71.6
Amplify         1       84.7      88.2      81.3
Amplify         4       92.3      96.6      87.7
Amplify         8       96.7      99.3      93.5
==============  ======  ========  ========  ========

The reset loop is least at gain 8, where four more units hang from sn towards the column, and
the amplify loop at gain 1, whose feedback factor is the largest.

Column gate dead at 0.9 V
   A gate of a standard NMOS (2/0.15) and PMOS (4/0.15) measured 36 to 80 kohm between 0.9 and
   1.0 V at ss_cold (scratch .op sweep of the pair), where neither device has gate drive left.
   The column never goes below 1.0 V at gain 8, but the gate at vo must pass 0.5 to 0.9 V at
   gain 1. Both gates now use ``pfet_01v8_lvt``, and the vo gate an lvt NMOS too: the col gate
   (NMOS 2/0.15, PMOS 10/0.35) measures 1.0 kohm at 1.1 V and the vo gate (4/0.15, 8/0.35)
   at most 1.8 kohm over 0.5 to 0.9 V, both at ss_cold, which is 0.8 and 1.1 ns with their
   groups.

Leakage off sn at ff_hot
   The reset switch leaks little, because its gate is 0.5 V below its source on sn. A group
   switch at sn has its other end on a plate tied to vss, so it sits at Vgs = 0 with 0.5 V
   across it. A 3/0.15 device leaked 44 pA at ff_hot, a 3/0.3 one 11 pA (9 pA of it channel)
   and a 3/0.5 one no less (scratch .op of single devices). The switches are 3/0.3 and the
   ties 0.42/1 (3.6 pA). The CDS stage alone then takes 24.9 pA out of sn at gain 4 and
   21.1 pA at gains 1 and 8 (``cds_leakage`` at ff_hot, commit 6f49722), against 2.5 pA before
   the groups (scratch .op of the earlier stage at ff_hot). Over the 2.6 us from rst falling to hold falling, 24.9 pA moves vo by
   0.31 mV at gain 4, 0.08 mV at the input. It is the same in every row, so the trim takes it
   out. The ``cds_leakage`` row holds it under 50 pA at ff_hot in every mode.

Guard on the gain in a bench fragment
   An ``.if`` on the gain in ``mode_levels.spice`` stopped every kit model with "Undefined
   parameter" once the fragment was included after the kit's libraries. The fragment now gives
   a resistor the value 1k over the number of modes that match, so a gain that is no mode makes
   it infinite and ngspice stops on it.

Mode lost in the loop decks' operating point
   With the register released and a nodeset on each flip-flop's slave latch, ``loop_reset`` at
   ss_cold and gain 8 read the mode lines of gain 1 and the DAC at code 0. The op did not
   converge at once and went on to dynamic gmin stepping, which starts with 1 mS from every
   node to ground and pulls every latch low, so the register came out as all zeros. At gain 1
   the mode lines happened to be right, so a check of g1 and g8 alone passed with the DAC at
   code 0. The column's own nets as nodesets did not help at ss_cold. The op-amp's inner nets
   (tail, vcas, x1, x2, y1, y2, vbs, vbm, mz) were also needed. The loop decks now run a first
   op with the register in reset, take 24 analog levels from it into the nodesets
   (``column_levels.spice``), release the register and run the op again, which converges
   at once in every mode and corner. The check after each op covers the mode lines and the
   DAC lines at code 16, and a deck whose register is not in its mode prints no margin.

   With cds drawn the first Newton solve failed again at tt, at gain 8 in reset and gain 1 in
   amplify, and gmin stepping lost the register's state, so those loop rows printed no margin
   (``signoff sim ... loop_reset loop_amplify``). The loop decks now run ``enna_column_analog``
   with the register's lines held at code 16 and the mode by kit buffers, as the mode noise and
   strip decks do, so no latch state has to survive the operating point. The margins at gain 4
   are the same to the last digit (75.213 and 88.336 deg at ff_hot), and the nodeset files, the
   mode check and their generator are gone.

Loop decks' nodesets on the old hierarchy
   In the sign-off of commit 853567c every loop row was "not measured": ngspice stopped on a
   ``.nodeset`` syntax error. The column netlist had just moved its analog blocks into
   ``enna_column_analog`` (``Xanalog``), and ``column_nodesets.spice`` and
   ``column_levels.spice`` still named ``xcol.vbn`` and ``xcol.xamp.*``. The paths now go through
   ``xcol.xanalog``, and the loop rows were met at every corner and mode in the rerun at
   commit 7053d36 and in the CI run of 1a649cd.

Leakage deck lost its first level
   In the same sign-off ``cds_leakage`` printed no figure. Its first level was a vector of the
   first ``op``, which the second ``op`` left behind in another plot. The level is now kept in a
   variable across the second ``op``.

Planted fault named as a new unit
   ``cds_double_feedback`` added ``XCf2``, which is now the first unit of the gain 1 group.
   The patch adds ``XCf1`` instead.

CDS stage
---------

Column switch of the gain-8 group leaking at ff_hot
   PSRR at 100 kHz at ff_hot fell from 31.5 to 21.9 dB when the gain modes went in. At gains 1
   and 4 the gain-8 group's column switch ``XMs_colp`` (``pfet_01v8_lvt`` 10/0.35) was off with
   its gate on vdd and the column 0.1 V below it, and with 1.8 V across the short lvt channel it
   conducted 192 nA (``cds_leakage`` with the column at vdd - 0.1 V, 1.97 uA at vdd). Its gate
   comes from the register's supply, so the gate's ripple reached the column through the
   leak's gm. The NMOS half, ``XMs_coln``, had no gate drive over gain 8's column range
   (7 Gohm at 1.2 V, ss_cold, scratch .op of the device) and leaked 0.1 nA when off. The switch
   is now one standard-Vt ``pfet_01v8`` 20/0.25, and ``XMs_coln`` is gone. The standard-Vt
   device leaks a few pA (mostly its drain junction) with its gate 0.1 V above the column at
   ff_hot, and measures 1.0 kohm at 1.3 V and 0.6 kohm at 1.4 V at ss_cold, where gain 8's
   column sits between 1.31 and 1.46 V. A ``pfet_01v8_lvt`` 30/1 still leaked 2 nA and a stack
   of two 20/0.35 devices 44 nA (scratch .op of single devices at ff_hot, column at 1.8 V).
   ``cds_leakage`` now prints the current off the column line with the column at 1.2 V, vdd -
   0.1 V and vdd, and the row ``cds_column_leakage`` holds it under 1 nA in every mode at
   ff_hot. It reads 6.3 pA at gains 1 and 4 and 6.9 pA at gain 8 (commit c1dab00).

Feedback switches leaking off vo
   At gains 4 and 8 the gain-1 group's vo gate is off with vo on one side and a plate tied to
   vss on the other. Its ``nfet_01v8_lvt`` 4/0.15 took 0.35 nA at vo = 0.5 V and 1.32 nA at
   1.3 V at ff_hot, all of it channel current at Vgs = 0. The PMOS half stays off, since its
   gate is 0.6 V or more above vo. A longer lvt device (8/0.3) still leaked 0.29 nA. The NMOS
   is now a standard-Vt 8/0.3 and the PMOS grew from 8 to 12 um, which leaves the gate at
   1.9 kohm at worst over 0.5 to 0.95 V at ss_cold, as before. ``cds_leakage`` reads
   42 pA off vo at gains 4 and 8 and 15 pA at gain 1 (commit c1dab00). The current goes to vss,
   not through sn, and no row holds it.

With these switches ``psrr`` at ff_hot reads 32.0 dB, against 21.9 dB before (``signoff sim
signoff/enna_column.toml psrr --corner ff_hot`` at commits c1dab00 and 1ae8e45). The column
still reads as before on the schematic of the stage: ``read`` at tt gives 0.85 mV of read error
and ``mode_read`` at gain 8 and ss_cold gives 0.66 mV, 0.030% of settling error, 0.022% INL and
a lowest column level of 1.31 V (``signoff sim ... mode_read --corner ss_cold --at gain=8``,
commit c1dab00). No run fell back to a transient operating point.

The stage is drawn by ``layout/cds.tcl`` (109.2 x 77.2 um, 8,430 um²) and signed off alone by
``signoff/cds.toml``. The twelve 10 x 10 um MIM units fill the middle 5 x 3 of a 7 x 5 array,
with a ring of dummy units round them and three dummies inside:

========  ====  ====  ====  ====  ====
Row       1     2     3     4     5
========  ====  ====  ====  ====  ====
3         B     B     A     G     D
2         D     A     F     G     A
1         G     A     D     B     B
========  ====  ====  ====  ====  ====

A is Cs1-4, F is Cf, B the gain-8 group (Cs5-8), G the gain-1 group (Cf2-4) and D a dummy
with both plates on vss. Each group has its centroid on the array's centre, so a linear
gradient scales every group alike and moves no mode's ratio. F is a single unit, so it takes
the centre, and G has one unit in each row. The units are turned so that the kit's metal 4
strip on the bottom plate lies along each unit's lower edge, and the unit below F is a dummy,
so F's vo strip faces no plate on sn. Top plates are joined by one metal 4 track between each
pair of unit columns (sn beside F and beside the right-hand A, st and ft in the others), and
bottom plates by metal 2 tracks under the units, so no col or vo wire runs beside an sn wire.
The switches, ties, reset switch and clock drivers sit in a column to the right, between the
bus risers and the metal 4 trunks of the mode lines and supplies. Metal 5 is not used.

``cds_block`` holds sn at 0.5 V with a bench source, steps col down and vo up by each mode's
input and output span and takes the capacitor ratio from the charges into sn. On the extracted
block it gives these errors against 1, 4 and 8, in percent (``signoff run -j 2
signoff/cds.toml``, commit dbaf0c4, ``SIGNOFF PASS`` with no DRC error in either deck and an
LVS match):

========  ========  ========  ========
Corner    Gain 1    Gain 4    Gain 8
========  ========  ========  ========
tt        0.038     0.025     0.013
ss_cold   0.032     0.021     0.008
ff_hot    0.044     0.024     0.014
========  ========  ========  ========

In the extracted netlist each unit reads about 216 fF, against 207.6 fF from the kit's model
alone (``cds_block`` at tt). Magic's extraction adds some 8.5 to 10 fF of wiring capacitance
between each unit's plates (col to sn reads 40.1 fF for the four A units), from the metal 4 over
the top plate to the metal 3 under it, on top of the kit's model of the same two plates. Every
unit gets the same, so the ratios keep, but each unit reads about 4% larger than the kit's
model gives.

MIM rows too close for Magic's capm.11
   With the units turned, the first array had a row pitch of 12.6 um, taken from the lower
   unit's metal 3 edge. Magic's full rules gave 112 capm.11 errors, because the lower unit's
   capm ends only 0.2 um below its plate's edge, which left 0.94 um to the next unit's metal 3
   against 1.34 um. KLayout's deck, which measures its 1.2 um between the bottom plates, passed.
   The row pitch is now 13.0 um.

Two n-wells too close
   ``XMf_vop`` and ``XMs_col``, each drawn with the kit's own well and ring, left 0.3 um between
   their wells (nwell.2a asks 1.27 um). One n-well now covers both.

Metal 1 beside the kit's strip
   The metal 1 jog that takes a strip's via clear of its neighbour ran 0.12 um from the kit's
   metal 1 strip in the clock inverters (m1.2). The jog now steps 0.45 um out.

Unused gate pad of the first finger
   On the two-finger devices the kit contacts the first finger at both ends, and its unused
   upper pad failed met1.6. The gate bars now start at the first finger on both sides.

Summing-node wiring above its estimate
   The first drawn stage put 18.7 fF on sn to vss and 9.3 fF between st and ft, whose buses
   ran 0.6 um apart along the top of the array. At gain 8 st is part of the summing node, and
   at gain 1 ft is, so each of these adds to the parasitic that sets the noise gain. The tracks
   now keep 1.3 um from the plates beside them, and the top buses and risers are thinner and
   further apart. The extraction of commit dbaf0c4 gives sn 17.0 fF to vss, 2.4 fF to st and
   2.0 fF to ft, st 13.8 fF to vss and 5.5 fF to ft, and ft 17.2 fF to vss, against the 10 fF
   (sn) and 6 fF (st, ft) of the schematic's estimates. The model's capacitor deck gives a
   noise gain of 5.32 at gain 4 and 9.44 at gain 8 at tt (``signoff sim ... model --corner
   tt,ss_cold,ff_hot --at gain=4,8``, commit dbaf0c4), with feedback factors of 0.1830 and
   0.1043 against 0.185 and 0.105 on the schematic (commit 192d259), so the DAC step rises by
   about 1%.

Faults in the drawn stage
   A patch to ``cells/cds.spice`` no longer moves any figure, because the column simulates
   the extracted stage. The three faults now patch the unit map or a gate line of
   ``layout/cds.tcl`` and rebuild the layout. The column's benches simulate the extracted
   netlist even though it no longer matches the schematic, so the faults move the figures.
   In scratch copies of commit dbaf0c4: one A marked as a dummy read 50.1 mV of error at tt
   (``read``, limit 2 mV), the dummy below F marked as a second F gave a model gain of 1.9996
   to 2.0014 at the three corners (``model_gain``, 3.96 to 4.04) and XMs_sn's gate drawn onto
   the g1 trunk gave 4.0099 to 4.0157 at gain 8 (``model_gain_8``, 7.92 to 8.08). Unpatched,
   the same benches read 0.63 mV, 3.9995 to 4.0016 and 7.9945 to 7.9988.

DAC step at gain 8 over its limit with the drawn stage
   The drawn stage's wiring raises the noise gain by about 1%, and the DAC step with it.
   ``signoff sim signoff/enna_column.toml trim --corner tt --samples 8 --at gain=8`` at
   commit dbaf0c4 gives mean steps of 1.155 to 1.209 mV, and sample 5 misses the 1.2 mV of
   ``mode_dac_step``, where the sign-off of commit 853567c read 1.195 mV at worst with the
   schematic's estimates. The step at gain 8 already sat at its limit (design review DR24), and
   its fix, a smaller unit at gain 8 in the DAC, is not in this change. The summing node's
   wiring could not be cut by the 15 fF that 1% of the noise gain asks for without giving up the
   common centroid, because most of it is the top-plate tracks and buses that the centroid
   needs.

On the drawn stage (commit dbaf0c4) the column reads as on the schematic: ``read`` at tt gives
0.63 mV of read error and 125.3 uA, ``mode_read`` at gain 8 and ss_cold 0.57 mV, 0.032% of
settling error, 0.022% INL and a lowest column level of 1.31 V, ``psrr`` at ff_hot 32.3 dB, and
``cds_leakage`` at ff_hot 29.7 pA off sn (gain 4), 7.2 pA off the column and 39 pA off vo. No
run fell back to a transient operating point.

Benches
-------

Noise plot with one point
   ``make plots`` stopped with "noise_reset.txt holds no usable data". The noise deck's
   ``noise`` lines carry a summary count of 1000 so that the post step can list each device's
   term, and with it ngspice keeps a single point of the spectrum in the plot. ``doc/plots.py``
   now runs its copy of the deck without the count, and checks that it found all three lines.

Gain-1 span at -20 C
   The trim runs of ``make trim-modes`` also run the DAC's temperature rows at tt. Without
   mismatch at -20 C the gain-1 down span is 15.83 mV and the gain-8 one 16.20 mV (commit
   3456aee). The step follows absolute temperature in every mode, as DR12 found at gain 4, and
   no mode row is judged at -20 C, so the case is listed in ``signoff/pending``.

Read, linearity and settling short of the full range
   With a fixed 1.25 V at ``ptx`` per volt on the column, the largest column swing was 168 to
   202 mV over the corners, the ``inl`` ramp ended at 168 mV at ff_hot (output 1.17 V) and the
   settling step was 0.67 to 0.75 V. The pixel's gain moves with the corner and with its reset
   level (168 mV at vdd - 0.1 V against 188 mV at vdd - 0.4 V at ff_hot, ``read`` bench), and
   it grows with the swing. Each of the three decks now starts with a trial transient of one
   transfer at each reset level, reads the column swing per volt at ``ptx`` and sets the full-scale
   step for 202 mV before the reads. The applied range is printed and held by its own rows. With
   it the read swing is 202.0 to 202.6 mV, the settling step 0.805 to 0.810 V and the output top
   1.31 V at tt, ss_cold and ff_hot (``signoff sim`` of each bench at the three corners), and
   the trial adds about 8 s to the 53 s of a read at tt (the generated read deck at tt, run with
   and without its trial).

Calibration overshoot from a distant trial
   A first trial of 0.28 V at ``ptx`` at both reset levels gave 204.1 mV and an output top of
   1.320 V at ff_hot (``read`` and ``inl`` benches), because the pixel's gain rises with the swing and the scale from the trial
   was linear. Trials of 0.29 V and 0.26 V, near the answers at both levels, and a 202 mV target
   keep the landing within 0.6 mV.

Trial read at the last time point
   The first calibration transient stopped at exactly 5.9 us, the time of its second read, and
   the measure found nothing there. The trial now runs to 6 us. A one-transfer trial also failed
   with "indexing a scalar", because ngspice will not index a vector of length 1, so the step
   vector carries one spare entry.

Trim DAC at the crossings
   Without mismatch the largest DAC step is 1.235 mV at ff and 1.239 mV at ss, 85 C, 1.7 V, and
   the down span is 15.63 mV at ff, -20 C, 1.9 V and 15.95 mV at fs, -20 C, 1.7 V, with the up
   span at 15.89 mV at ff, -20 C, 1.9 V (``make crossings``, doc/crossings.rst). The unit current
   is a fixed share of the bench's reference while gm1 falls as 1/T, so the step follows absolute
   temperature. The fix is a unit current that tracks gm1, which is not in the DAC yet. Every
   other figure of the crossing run meets its limit.

   On the drawn column (``make crossings`` at commit 24b416b, doc/crossings.rst) the largest step
   is 1.307 mV at ff, 85 C, 1.7 V, 1.287 mV at ss, 85 C, 1.7 V and 1.256 mV at ff, 85 C, 1.9 V with
   res and cap high, and every other figure of the
   crossing run, the down spans among them, meets its limit.

Trim DAC step over temperature
------------------------------

The DAC step is the unit current times the noise gain over 2 gm1. The unit current is a fixed
share of the 30 uA reference, while gm1 of the native pair near weak inversion falls as 1/T, so
the step grows by 1.415 from -20 to 85 C, where the window of 1.032 to 1.2 mV allows 1.163.
The rows ``dac_step_hot`` and ``dac_span_down_cold`` hold the two ends without mismatch
(1.256 mV and 15.87 mV on the extracted DAC in CI). Three attempts were run on scratch copies of
``cells/trim_dac.spice`` with the trim bench (``signoff sim signoff/enna_column.toml trim
--samples 0`` and the same at the native corners), and none was kept.

The attempts are recorded in ``doc/dac_temperature/`` (``attempt_1_recentring.rst``,
``attempt_2_resistor_replica.rst``, ``attempt_3_divider_replica.rst`` and
``attempt_4_vcm_ratio_replica.rst``), which ``dac_step_hot`` names as ``out_of_reach``. In
short, re-centring trades one end for the other, a replica pair driven from a poly resistor
follows the res corner, and the same replica driven from a supply divider meets every
temperature case but fails the mismatch rows at tt through its own offset.

The fourth attempt takes the drive from vcm, the one voltage here that holds over temperature,
process and supply. A buffer puts vcm on top of a chain of equal poly units and a standard-Vt
PMOS replica takes two of its taps, 40 mV apart, so the drive is a ratio of resistances of one
kind. The replica's difference current is formed at vbu against a bank of the DAC's own sinks.
On the schematic the step held within 0.985 to 1.058 of tt over every corner and crossing tried
(0.914 to 1.110 as built), and on the trim bench both DR12 rows and every DAC row at tt were met
(1.100 mV at ff, 85 C, 1.7 V). The review before building found that the block rows
``fullscale``, ``fullscale_gain1`` and ``fullscale_gain8``, which hold the full-scale current to
windows worked out for a fixed gm1, would then fail at five of nine corner and mode cases, and
that the buffer's PMOS pair has no tail headroom at the cold, low-supply corners (design review
A4-1 to A4-5). It was not built, and the row stays pending.

The fourth attempt met these failures on its way, all in scratch copies of the servo deck:

Buffer short of drive
   The first buffer held its node 90 mV under vcm at tt and 145 mV under at ff_hot, because
   its NMOS driver with body effect needed more gate than the PMOS pair's tail left it. A
   native driver, whose gate sits near its source, gave the buffer room at every case.

Replica in triode at ff_hot
   With diode loads of ``nfet_01v8`` 4/20 the replica's drains sat at 0.73 V, 70 mV under its
   source at ff, 85 C, and the step there fell to 0.28 of tt. Wide lvt loads (20/20) in a
   low-voltage cascode put the drains near 0.5 V, and the ratio came back to 0.99.

Mirror ratio through device width
   A 1.64:1 output mirror drawn as 6.55/20 against 4/20 copied 1.75:1, since the kit's
   threshold depends on the width. Every ratio in the bias now comes from equal devices.

Reference geometry against the tail's
   A reference of one 8/4 device in place of the vbn unit's 4/2 moved the ratio to tt from
   0.98 to 1.06 range to 0.91 to 1.13, because a device of another length follows temperature
   differently from the op-amp's tail. The reference is now two vbn units in parallel.

Extraction made the hot end worse. The largest step at ss, 85 C and 1.7 V was 1.239 mV with
the op-amp and DAC schematics (``signoff sim ... trim --samples 0`` before either was drawn)
and 1.256 mV with both extracted (CI). The extracted DAC puts 27 to 28 fF on d1 and d2 against
the 20 fF estimated, and the extracted op-amp adds its own wiring. No run separated the two.

Real-number model
-----------------

A straight pedestal left the model's ramp almost flat
   The first model carried the hold switch's pedestal as a line between the two ends of the
   span. Its linearity ramp read 0.0007% at ss_cold and 0.0012% at ff_hot, against 0.021% and
   0.010% for the transistors (``python3 -m enna.model_records ramp``, commit 7ac2ba6). The
   op-amp's gain moves by about 1 dB over the span, which bends the transfer by only some
   10 uV. The transistors' bow comes from the pedestal, which is not straight in the level.
   Scratch runs of ``model_offset.spice`` at tt with column steps of 50 to 200 mV gave -0.55,
   -0.43, -0.05, +0.35 and +0.72 mV at 0.50, 0.77, 0.97, 1.17 and 1.37 V, up to 0.27 mV below
   the line. The block deck now measures the pedestal at three levels and the model takes the
   parabola through them.

Follower out of range for the pedestal
   The pedestal at the top of the span was first measured with the op-amp as a unity follower.
   At 1.3 V on its inputs the native pair leaves its common-mode range, and the output sat at
   1.44 V. The op-amp's inputs stay at ``vcm`` in the column, so the deck now reaches the top of
   the span in the amplify loop, with column steps after the reset.

The half unit moves the output by almost a whole step
   At code 16, ``amp`` rising moves ``vo`` by 4.03 mV at tt against a step of 4.49 mV, and by
   4.11 of 4.28 mV at ss_cold, but by 2.14 of 4.88 mV at ff_hot (``model_offset.spice`` in
   ``signoff sim ... model``). An operating point of the DAC alone gives the half unit 0.489 of
   a unit's current, so the rest comes with the edge. The summing node has no DC path after
   reset, so charge coupled onto it when the half unit switches stays there. We did not separate
   the path. The trim search does not depend on it, since it reads every code with ``amp`` high,
   and the model carries the measured shift as ``half_step_mv`` instead of half a step.

ngspice prints six digits with echo
   ``echo "$&x"`` gives six significant digits whatever ``numdgt`` says, 10 uV on a column
   level. The model's block decks and its read print their figures with ``print`` after
   ``set numdgt=10``.

Mapped netlist with Yosys' own flip-flops
   With the code register in ``rtl/trim_logic.sv``, ``make logic`` stops in
   ``rtl/spice_netlist.py`` on ``$_DFFE_PP0P_``, and ``build/trim_logic.gl.v`` holds the register
   as always blocks. The logic bench refuses a netlist with Yosys' cells, always blocks or no kit
   flip-flops, so it fails rather than passing on a netlist that is not the kit's. The
   synthesis script now maps the flops with ``dfflibmap`` to the kit's cells.

Code register
-------------

Port order set by the front end
   ``read_slang`` numbered ``reset`` as the first port of ``trim_logic``, although the RTL
   declares it fourth, so the generated subcircuit listed ``reset sclk sdi load`` and the
   column's positional instance would have put sclk on the reset pin. ``rtl/spice_netlist.py``
   now takes the pin order from the Makefile (``--ports``) and stops when that list does not
   name the module's ports exactly.

Reset held from time zero
   The first testbench declared reset high and found every register output unknown on the
   RTL. A level that is already high at time zero is no edge for ``posedge reset``, so the
   flops never reset in Icarus, while the gate-level models reset on the level. The testbench
   now raises reset at 1 ns.

Unknown outputs that were known
   Icarus 13 returns 1 from ``$isunknown`` on any concatenation, so the testbench counted 419
   unknown outputs with every bit at 0 or 1. Each output is now tested on its own.

Flops capturing the wrong bit in ngspice
   The read-back deck with a 1 ns step gave 3 wrong bits of 52 at tt, and the trim bench
   loaded code 3 where code 1 had been shifted in (tt, -20 C), while four of eight mismatch
   samples showed DAC steps of up to 21.5 mV. In the waveform of a failing flop the master
   latch node fell from 1.8 V to 0 V within one 0.32 ns step as the clock rose, with its data
   steady. The kit's cell netlists carry no junction areas, so a latch node has only gate and
   overlap capacitance, and its charge swing stays near ngspice's default chgtol of 1e-14 C,
   below which the step control ignores an error. Tightening chgtol worked only in part. At
   1e-15 ff_hot still gave 7 wrong bits, and at 1e-16 one ``signoff sim`` run at ff_hot gave 3
   while the same deck passed when run again alone in ngspice. At 1e-17 the bench passed, but chgtol
   binds every analog node too, and a trim run took 11.5 minutes a sample. A 0.1 ns step
   passed at tt and ff_hot. The kept fix holds the step short only where the flops switch.
   The sclk sources of ``code16.spice`` (now written by ``enna/stimulus.py``) and of the trim
   deck have 0.1 ns edges and a PWL point every 0.1 ns for 1.2 ns after each edge, which
   ngspice must step through. The read-back deck first capped its step at 0.1 ns, and now
   paces its sclk in the same way.
   The trim bench also checks the thermometer code that the DAC sees at every read, so a
   mis-shift fails the bench instead of bending the staircase.

Trim bench run time
   Shifting each of the 32 codes takes six sclk pulses, and every edge forces short steps
   across the whole column. One trim run at tt and -20 C without mismatch took 7 minutes
   21 seconds with the paced sclk (8 minutes 26 seconds with 1 ns edges and 1.5 ns of pacing).
   With mismatch, ``signoff sim ... trim --corner tt`` took 11 to 12 minutes a run, two at a
   time, where the bench with code pins took about 40 s. That is over the plan's 10 minutes
   for one bench run, so the trim bench carries ``minutes = 25``.

Trim levels read sooner after the DAC moves
   The DAC now moves at the load edge 0.11 us into each 0.5 us window, so a level has 0.29 us
   rather than 0.4 us to settle before the hold switch opens. The settling residual falls on
   each level read. At tt the smallest step fell by 0.026 mV (1.0908 to 1.0644 mV, 8 samples),
   and without mismatch by 0.024 mV at -20 C and 0.059 mV at 85 C and 1.7 V, where the loop is
   slowest, while the up span fell by 0.03 to 0.06 mV. Spans down, the largest step and the
   chosen codes did not move. The rows keep their margins.

Noise at ff_hot with the register in the column
   With the code register in the column (noise bench holding it in reset), ``noise.input_uv``
   at ff_hot read 363.2 uV in the clean-clone CI run of commit a59803f, against 282.9 uV on the
   column with code pins (commit ef276af). The reset term went to 362.3 uV and the amplify and
   hold terms fell to 23.5 and 9.5 uV, while tt (252.8 uV) and ss_cold (221.0 uV) did not move.
   The noise row (500 uV) is still met, and the stretch row (300 uV) is now missed at ff_hot.
   A per-device ``.noise`` summary of the reset state at ff_hot (the CI deck with one point a
   decade) gives 341 uV at v(col, sn) in all and 265 uV of it from the drain current of the
   bench pixel's reset transistor ``XMpix_rst``, a native device with its gate at 0 V that
   leaks at 85 C, then 64 uV from the pixel follower and 62 uV from the column sink. The logic
   outputs sit at the rails in that operating point (u0 to u15 at 1.9 V, u16 to u31 and sdo
   near 0 V). The same summary on the column with code pins (commit 14ea897, ff_hot) gives that
   device 20 nV, at the same operating point (Id 3.4e-39 A, gds 1.5e-23 S, Vds -2.2e-16 V, Vgs
   -1.8 V in both). Holding fd 10 mV below vrd through its own bench source did not change the
   device's share (259 uV), and moved the amplify and hold terms to 140.8 and 9.6 uV, so the
   split between the three states at ff_hot changes from one deck to the next while the
   operating point does not. A device with 3e-39 A of drain current cannot make 259 uV, so we
   take the ff_hot noise figures as a fault of the .noise run rather than of the column. The
   cause, a failed operating point in every noise analysis at ff_hot, is in the next note.

Noise analyses on a transient operating point
   At ff_hot each of the three ``noise`` analyses of ``benches/noise.sp`` failed dynamic gmin,
   true gmin and source stepping for its own operating point, and ngspice fell back to a
   transient from zero ("Transient op started" three times in the log), while the deck's ``op``
   and ``ac`` lines of the same states converged. In that fallback the 1e12 H DC closures carry
   no current, so the floating diffusion sat at 0.68 V and the pixel's reset device, off at the
   true point, conducted and was booked 265 uV of the reset term. That is the 363 uV of the note
   above, and the flat 6.3 nV/rtHz amplify spectrum at ff_hot. Node-sets on all 311 nodes from
   a converged ``op``, more gmin or source steps, ``itl1`` of 2000 and a 1e13 ohm shunt on every
   node all left the fallback in place (scratch runs of the ff_hot deck). With ngspice's gmin
   raised from 1e-12 to 1e-11 S every state converges by dynamic gmin stepping at tt, ss_cold
   and ff_hot, and a run at 3e-12 S gives the same terms within 0.01% (ff_hot: 229.1, 140.1 and
   88.8 uV, 282.9 uV in all; tt 252.8 uV and ss_cold 221.0 uV, as before). The deck now sets
   ``.option gmin=1e-11``, and its post step (``enna/noise_report.py``) fails the run when the log
   holds a fallback, prints the count for the own row ``noise_operating_point`` and lists the
   five largest device contributors of each state in ``post.log``. On the converged point the
   noise stretch row (300 uV) was met at ff_hot with that op-amp. The op-amp of the gain modes,
   with its wider loops, reads 320.7 uV there and misses it again (sign-off of commit 853567c).

Offset before trim read in a state that no read passes through
   The trim bench took the offset before trim in the window after rst falls and before amp
   rises, with the DAC at code 16 and its half unit still low. A read at the reset code sees the
   half unit high and the hold node 2.65 us after rst falls. The bench now reads the reset code
   that way (``level_read``, amp high, hold falling 2.64 us after rst) and reports its magnitude
   as ``offset_before_mv``. The spans are still taken from the reset-state reading. The extra
   0.3 mV is not the half unit, which carries 0.49 of a unit's current at -20, 27 and 85 C (the
   DAC schematic's operating points at tt, d1 and d2 at 1.1 V). It is the amplify loop still
   recovering from the reset switch's charge kick when the hold switch opens 0.4 us after rst
   falls: at tt, -20 C and 1.7 V, vo was 52 mV high at 1.05 us, 3 mV low at 1.3 us and still
   0.2 mV from its settled value at 1.49 us, so the held reset-state level sat 0.3 mV
   (input-referred) below the settled one (probe transient of the trim deck, commit 5de8f03). The
   reset-code read minus the reset-state reading (``amp_shift_mv``) was 0.80 mV at -20 C and
   0.49 mV at 85 C on that column, where half a step is 0.53 and 0.62 mV. A real read reads
   2.65 us after rst falls and sees the settled level.

Out-of-reach entries written as text
   The first ``out_of_reach`` lists of ``dac_step_hot`` and ``dac_span_down_cold`` held a
   sentence for each attempt. signoff wants the path of a file that records each attempt, so in
   the CI run of a59803f both rows stopped with an error and printed no figure. Each attempt now
   has its own record in ``doc/dac_temperature/``, the rows name those files, and the CI run of
   c656ef4 printed both figures (1.2559 mV and 15.87 mV).

CI budget
---------

CI runs on 8 cores. Each bench run takes one core, so a bench's cost is the sum of its runs'
times in core-seconds. The earlier column took 29 min 40 s of wall time for its sign-off in the
clean-clone CI run of a59803f, set by the trim bench. The budget below takes that run's times
(the README of that commit) and the sign-off of commit 853567c on this machine (21 min 32 s of
wall time for ``signoff run signoff/enna_column.toml``, 8,459 core-seconds of bench runs and
207 s of faults; the loop runs from a rerun after their decks were mended, 252 core-seconds).

=====================  ============================  ===========================  ================
Bench                  a59803f (runs x s)            853567c (core-s, runs)       Longest run (s)
=====================  ============================  ===========================  ================
trim                   11 x 481 to 846, about 7,200  1,917 (27)                   174
mode_read              (none)                        2,559 (6)                    445
model                  3 x 90 to 96, about 280       1,070 (9)                    126
read                   3 x 285 to 295, about 870     798 (3)                      269
inl                    2 x 287 to 299, about 590     555 (2)                      279
settle                 3 x 162 to 178, about 510     487 (3)                      173
register_readback      3 x 158 to 182, about 510     423 (3)                      147
mode_change            (none)                        236 (1)                      236
loop_reset, _amplify   6 x 11 to 32, about 130       252 (18)                     19
noise                  3 x 32 to 97, about 180       137 (3)                      52
flow                   1 x 62                        106 (1)                      106
psrr                   3 x 7 to 14, about 30         42 (3)                       16
mode_noise             (none)                        39 (6)                       8
opamp_gain             3 x 5 to 8, about 20          28 (3)                       10
logic, loop_probe,     under 5                       under 5                      1
cds_leakage
faults                 about 570                     207                          \-
=====================  ============================  ===========================  ================

The clean-clone CI run of commit 1a649cd, with the loop decks mended, used 8,104 core-seconds
of bench runs and 200 s of faults, and took 20 min 44 s for the column's sign-off and 22 min
11 s for the whole of ``.ci/run``.

The budget for the column's sign-off is 8 cores x 25 minutes, 12,000 core-seconds, which leaves
5 minutes of the 30 for the build, the tests and the op-amp and DAC configurations. The run above
uses about 8,900 core-seconds. The wall time is set by packing more than by the sum, because the
six mode reads take up to 445 s each and start late. Mode benches read at gains 1 and 8 in one
transient a corner (linearity, read and settling rows together, after the 20 us latency), the
noise and loop decks at those gains run in seconds, and the DAC's reach in the other modes comes
from code 16 and the two end codes rather than the whole walk.

With every block drawn, the DAC's whole walk in every mode (for the step rows of DR24) and the
block and strip configurations added, the clean-clone CI run of commit 2c9bced used about
10,500 core-seconds of bench runs in the column's configuration and 355 s of faults:

==============================  ================  ================
Bench                           Core-s (runs)     Longest run (s)
==============================  ================  ================
trim                            3,992 (27)        175
mode_read                       2,708 (6)         466
model                           975 (9)           125
read                            744 (3)           254
inl                             578 (2)           290
settle                          461 (3)           159
register_readback               420 (3)           143
mode_change                     255 (1)           255
noise                           96 (3)            33
flow                            73 (1)            73
loop decks, psrr, mode_noise    about 230 (36)    21
==============================  ================  ================

The run times are the spans of each run folder's files. The trim runs grew from about 70 s to
about 150 s each with the whole walk, and 16 of them are new. The faults take longer because
the three cds faults rebuild the layouts and the read fault's bench alone takes 254 s. The other
configurations are small: the strip's rows took 122 s on two cores (its settle decks hold the
register's lines with kit buffers, so no flip-flop sets the time step), the DAC's 76 s, and each
of the other blocks under 15 s. With the column on six cores and the others beside it on two,
the column's sign-off took 36 min and ``.ci/run`` 37 min 1 s, over the 30 minutes. The column
now takes all eight cores and the other configurations run beside it at a low priority, where
they fill the cores that the column leaves idle in its last minutes and its faults. In the
clean-clone CI run of commit 80cc827 the column's rows took 1,421 s and its faults 237 s, and
``.ci/run`` took 28 min 36 s in all, with the same figure for every row as the run of 2c9bced.

