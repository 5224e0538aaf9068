enna-column datasheet
=====================

enna-column reads one pixel column of a SKY130 CMOS image sensor with a correlated double
sampling (CDS) amplifier of gain 1, 4 or 8, chosen through its code register. A row is read in
4 us from one supply of 1.7 to 1.9 V over -20 to 85 C. The pixel, the clocks, the common-mode
voltage and a 30 uA bias current come from outside the macro.

The column line drives the bottom plates of the sampling capacitor Cs (four 206 fF MIM units
at gains 1 and 4, eight at gain 8) and is sunk by a 5 uA cascode load. Cs and the feedback
capacitor Cf (one unit at gains 4 and 8, four at gain 1) meet at the summing node ``sn``. While
``rst`` is high the op-amp sits in unity feedback, so the pixel's reset level is stored on Cs
together with the op-amp's offset. When the pixel transfers its charge the op-amp output ``vo``
rises from ``vcm`` by G (Vrst - Vsig), and the sample-and-hold copies it onto its 1 pF capacitor
and the next stage's 2 pF input at ``out``. For example, at gain 4 a pixel that drops the column
by 150 mV gives ``out`` = 0.5 V + 0.6 V = 1.1 V.

The trim DAC steers 31 unit currents and a half unit between the two sides of the op-amp's
first-stage mirror. While ``amp`` is low it sits at code 16, so auto-zeroing stores the op-amp as
it will be at mid code. Once ``amp`` rises, code c shifts the output by (2c - 31) half steps, about
-17 to +17 mV input-referred in steps near 1.1 mV in every mode. The code is loaded through a
serial register, so columns can be chained.

::

   pixel (bench)                  cds                                      sample_hold
   SF, row select --+-- col -- Cs (4 units, 8 at gain 8) -- sn --+-- inn       TG, C_hold
                    |                    Cf (1 unit, 4 at gain 1) --+--+    |
              column_load                        rst switch --------+--+    |
             (cascode sink)      vcm -- inp         opamp -- vo -------+----+-- out -- 2 pF
   ibias 30 uA -- op-amp bias diode -- vbn -- column_load, trim_dac
   sclk, sdi, load, reset -- code register -- decoder (amp) -- u[31:0] -- trim_dac -- d1, d2
                                 |                     +-- g1, g8 -- cds groups, trim_dac, opamp
                                 +-- sdo (next column's sdi)

Ports
-----

========  =========  ===============================================================
Port      Direction  Description
========  =========  ===============================================================
vdd, vss  supply     1.7 to 1.9 V
ibias     input      30 uA sunk by the op-amp's bias diode; every bias is mirrored from it
vcm       input      0.50 V common mode, gate load only
col       inout      column line, driven by the pixel and sunk by ``column_load``
rst       input      reset phase, op-amp in unity feedback while high
amp       input      amplify phase, DAC steered to the loaded code while high
hold      input      hold switch closed while high
sclk      input      serial clock of the code register, rising edge
sdi       input      serial data, MSB first
load      input      low: shift on sclk; high: copy the shift register into the code register
reset     input      asynchronous, active high; code register to 16, shift register to 0
sdo       output     last stage of the shift register, for the next column's sdi
out       output     hold node, vcm + 4 (Vrst - Vsig)
========  =========  ===============================================================

Every input is a CMOS level on vdd. The clocks in our testbenches come through kit buffers with
real edges.

Read sequence
-------------

===========  ===================================================================
Time (us)    Event
===========  ===================================================================
0.00         ``rst`` rises, op-amp in unity feedback, pixel reset
1.00         ``rst`` falls, the reset level is held on ``sn``
1.02         ``amp`` rises, DAC steered to its code
1.10 - 1.40  pixel transfer, ``vo`` moves to vcm + G (Vrst - Vsig)
2.00         ``hold`` rises, ``out`` moves by up to 0.8 V from the previous row
3.00         ``out`` within 0.1% of its step
3.60         ``hold`` falls, the level is held for the next stage
3.70         ``amp`` falls, DAC back to code 16
4.00         next row
===========  ===================================================================

Our read figures take ``out`` at 3.65 us, after ``hold`` has fallen, so they include the hold
switch's pedestal.

``rst`` must be held high whenever no row is read, from power-up on. With ``rst`` left low while
the column is idle, the summing node floats and ``vo`` drifts to a rail. The first row read after
that is off by more than the trimmed offset allows, and the next ``rst`` edge lifts the free plate
of the gain-1 Miller capacitor above vdd.

The DAC's staircase has its zero at the reset state: code 16 with the half unit low, as the
column is while ``amp`` is low. The spans of the DAC rows (``dac_down_mv`` and ``dac_up_mv``) are
taken from that state, held 0.4 us after ``rst`` falls in the trim bench. A read at the reset
code sits above it by the half unit (0.49 of a unit's current) and by what the amplify loop
still recovers from the reset switch's charge after 0.4 us, 0.64 to 0.67 mV in all at tt on the
eight samples (``amp_shift_mv``), so the offset before trim is reported as a read at code 16
sees it (``offset_before_mv``, taken 2.64 us after ``rst`` falls).

Gain modes
----------

The gain is a ratio of equal MIM units, so each mode is exact to the units' matching. A group of
units out of use is cut at both plates by static switches and its free plates are tied to
``vss``, so ``sn`` sees only the switches' junctions and ``col`` and ``vo`` carry only the groups in
use.

====  ==========  ==========  ==================  ==================  ============
Gain  Cs (units)  Cf (units)  Input, Vrst - Vsig  Output at ``out``   Noise gain
====  ==========  ==========  ==================  ==================  ============
1     4           4           0 to 400 mV         vcm to vcm + 0.4 V  2.12 to 2.13
4     4           1           0 to 200 mV         vcm to vcm + 0.8 V  5.33 to 5.36
8     8           1           0 to 100 mV         vcm to vcm + 0.8 V  9.45 to 9.50
====  ==========  ==========  ==================  ==================  ============

The noise gain is the amplify state's gain from ``vcm`` to ``vo`` at tt and ff_hot (``noise`` and
``mode_noise`` with every block extracted, CI run of 2c9bced), with the summing node's parasitic,
and at gain 1 the reset level is vdd - 0.1 V. On the extracted strip the gain-4 noise gain is
5.37 to 5.45, because the summing node's wiring to its pin adds about 17 fF.

At gain 1 a transmission gate switches 3.4 pF, with its own nulling resistor, beside the
op-amp's Miller capacitor, which narrows the wide unity-gain-like loop about threefold and keeps
its white noise in bounds. The DAC's unit current follows the mode through the number of its
local bias diodes (21 at gain 1, 13 at gain 4, 11.5 at gain 8, the half one being two sinks in
series), so the input-referred step stays near 1.1 mV in every mode, and every step of the eight
samples at tt lies between 1.082 and 1.172 mV.

A mode change moves the DAC's local bias node, which holds some 15 pF of sink gates. A mode
therefore takes effect for the trim 20 us after the load edge that sets it (within 0.1% in
18.2 us at ff_hot, ``trim_dac_mode`` on the extracted DAC in the CI run of 2c9bced). Modes are changed between frames,
and every mode bench loads its mode at least 20 us before its first judged level. Each mode has
its own trim code, found by the same search, and the user loads the code found for the gain in
use together with the gain.

Loading the trim code
---------------------

The code register holds a 2-bit gain code and the 5-bit trim code. The trim decoder applies the
code only while ``amp`` is high, and the gain decoder drives the mode lines from the held register
whatever ``amp`` does. A new word is shifted in while ``load`` is low and then copied across with
one more rising ``sclk`` while ``load`` is high. The shift register does not move during that edge.

=============  =======  ====================  ==========================================
Register       Bits     After reset           Written by
=============  =======  ====================  ==========================================
shift          7        0                     rising ``sclk`` with ``load`` low, from ``sdi``
held           7        gain 01, code 16      rising ``sclk`` with ``load`` high, from shift
=============  =======  ====================  ==========================================

The gain code goes in first, and each field is sent MSB first:

===========  ==========  ===========  ===========
Shift order  Held bit    Field        After reset
===========  ==========  ===========  ===========
1            6           gain[1]      0
2            5           gain[0]      1
3            4           code[4]      1
4            3           code[3]      0
5            2           code[2]      0
6            1           code[1]      0
7            0           code[0]      0
===========  ==========  ===========  ===========

=========  ========================  ====  ======  ====  ======
gain[1:0]  Mode                      g1    g1_n    g8    g8_n
=========  ========================  ====  ======  ====  ======
00         gain 1                    1     0       0     1
01         gain 4, after reset       0     1       0     1
10         gain 8                    0     1       1     0
11         no mode, reads as gain 4  0     1       0     1
=========  ========================  ====  ======  ====  ======

Loading gain 8 (10) and code 21 (10101) into one column:

====  ======  =====  =============================================
Edge  load    sdi    Result after the rising sclk
====  ======  =====  =============================================
1     0       1      shift = 0000001
2     0       0      shift = 0000010
3     0       1      shift = 0000101
4     0       0      shift = 0001010
5     0       1      shift = 0010101
6     0       0      shift = 0101010
7     0       1      shift = 1010101, sdo = 1
8     1       x      gain = 10 (gain 8), code = 21
====  ======  =====  =============================================

With columns chained ``sdo`` to ``sdi``, seven edges are needed a column, and the first seven bits
shifted end up in the column farthest along the chain. We load while ``amp`` is low (between
3.70 us and the next row's 1.02 us), because a code that changes while ``amp`` is high moves
``out`` in the middle of a read. After power-up ``reset`` must be pulsed, and the column then
reads at code 16 until a code is loaded. The path from ``amp`` to the DAC lines is constrained to
10 ns.

The register is timed by the stock OpenROAD flow for sky130hd (``flow/``, ``make flow``) with
``sclk`` at 50 ns, input and output delays of 10 ns at most and 1 ns at least, and the paths from
``amp`` and from the register to ``u`` and to the mode lines held to 10 ns. With a 5% derate and
one Liberty corner loaded at a time, the routed block has 6.61 ns of setup slack and 0.53 ns of
hold slack at the slow corner (ss, 100 C, 1.60 V), and 8.86 ns and 0.14 ns at the fast one (ff,
-40 C, 1.95 V), on a 55.38 x 55.38 um die (``signoff sim signoff/enna_column.toml flow``,
commit 4c72293). The path from the register to the mode lines takes 2.93 ns at the slow corner. Our testbenches clock it at
40 ns (``code16.spice``) and 20 ns (the trim bench).

Results
-------

The figures below come from ``bash .ci/run`` on a clean clone of commit 2c9bced, at tt, ss_cold
and ff_hot, with 8 fixed-seed mismatch samples at tt for the trim rows, and the run of commit
80cc827 gave the same figure for every row. Every analog block is drawn, and the column's
benches run each block's netlist as Magic extracted it (capacitance only). The strip's own
configuration runs the noise and settling rows again on the netlist extracted from the whole
strip, and the read rows are not run on it. The synthesised register and the bench's kit buffers
stay netlists, which is why signoff labels the column's rows "met on the schematic". Noise is an
estimate from ``.noise``, because ngspice has no periodic noise analysis. Gain 4 is judged by
the specification's rows, and gains 1 and 8 by our own rows with the same limits (``mode_read``,
``mode_noise``, the loop decks and ``trim`` at ``gain`` 1 and 8).

====================================================================  ==============  ==================  ==================  ==================
Row                                                                   Limit           Gain 1              Gain 4              Gain 8
====================================================================  ==============  ==================  ==================  ==================
Read error, input-referred, typical, each block extracted alone       2 mV max        0.97 mV             0.63 mV             0.61 mV
Read error, input-referred, every corner, each block extracted alone  4 mV max        1.45 mV, ff_hot     0.80 mV, ff_hot     0.67 mV, ff_hot
Input-referred noise (estimate)                                       500 uV max      325 uV, ff_hot      311 uV, ff_hot      215 uV, ff_hot
Reset / amplify / hold terms at ff_hot                                (printed)       171 / 236 / 144 uV  257 / 148 / 93 uV   184 / 88 / 68 uV
Noise on the extracted strip                                          500 uV max                          305 uV, ff_hot
Settling, 1.0 us after a full-scale step                              0.1% max        0.009%, ff_hot      0.019%, ff_hot      0.033%, ss_cold
Settling on the extracted strip                                       0.1% max                            0.020%, ff_hot      0.033%, ss_cold
Phase margin, reset loop                                              55 deg min      72.5 deg, ff_hot    75.2 deg, ff_hot    70.0 deg, ff_hot
Phase margin, amplify loop                                            55 deg min      81.5 deg, ff_hot    88.3 deg, ff_hot    94.2 deg, ff_hot
Integral nonlinearity, share of the mode's span                       0.2% max        0.015%, ss_cold     0.020%, ss_cold     0.022%, ss_cold
DAC span down / up, 8 samples at tt                                   16 mV min       16.56 / 17.42 mV    17.23 / 17.60 mV    16.97 / 17.56 mV
Largest / smallest DAC step, 8 samples at tt                          1.032 to 1.2    1.142 / 1.082 mV    1.172 / 1.109 mV    1.167 / 1.099 mV
Gain of the model                                                     within 1%       1.0006 to 1.0021    3.9994 to 4.0015    7.9944 to 7.9989
Lowest column level                                                   0.45 V min      1.01 V, ss_cold     1.00 V, ss_cold     1.31 V, ss_cold
Largest column swing of the read                                      full scale min  407.7 mV            202.0 mV            101.6 mV
====================================================================  ==============  ==================  ==================  ==================

At gain 4 the specification holds the largest step to 1.2 mV; the floor of 1.032 mV is our own
row at gains 1 and 8. The rows that the specification judges at gain 4 alone, and our own rows:

================================================  ==================  ==================  =================  ================
Row                                               Limit               Worst               Where              Run
================================================  ==================  ==================  =================  ================
Op-amp DC gain over 0.5 to 1.3 V                  66 dB min           76.9 dB             ff_hot             ``opamp_gain``
Offset after trim, 8 samples                      1 mV max            0.49 mV             tt                 ``trim``
Offset before trim, a read at code 16             16 mV max           1.13 mV             tt                 ``trim``
Supply current                                    250 uA max          125.3 uA            tt                 ``read``
Noise, stretch (blocks / strip)                   300 uV max          311 / 305 uV        ff_hot             ``noise``
PSRR at 100 kHz, stretch                          40 dB min           32.0 dB (missed)    ff_hot             ``psrr``
Hold pedestal, input-referred (own)               0.5 mV max          0.22 mV             ff_hot             ``read``
Noise on a transient operating point (own)        0                   0                   every corner       ``noise``
First read 20 us after a mode change (own)        1 mV max            0.9 uV              tt                 ``mode_change``
Summing-node leakage, CDS alone (own)             50 pA max           29.7 pA             ff_hot, gain 4     ``cds_leakage``
Column-line leakage, CDS alone (own)              1 nA max            7.2 pA              ff_hot, gain 1     ``cds_leakage``
Largest DAC step, no mismatch, 85 C, 1.7 V (own)  1.2 mV max          1.307 mV (missed)   ff                 ``trim``
DAC span down / up, no mismatch, -20 C (own)      16 mV min           16.31 / 16.52 mV    ff, 1.9 V          ``trim``
================================================  ==================  ==================  =================  ================

The missed DAC row is listed in ``signoff/pending`` with its figure, and its four attempts are
in ``doc/dac_temperature/``. The unit is centred so that both spans at ff, -20 C and 1.9 V hold
16 mV, which the step's growth over temperature pays for at 85 C. The stretch rows gate nothing.
PSRR at ff_hot rose from 21.9 to 32.0 dB when the unused CDS group's column switch stopped
leaking (design review DR23), and the rest of the way to 40 dB lies in the op-amp's own supply
path. The offset before trim at gain 1 is larger than at gain 4, because the op-amp's offset
reaches the input there through a noise gain of 2.1 over a gain of 1. The trim search at gains
1 and 8 on transistors is recorded in ``doc/trim_modes.rst`` (``make trim-modes``).

The model and the logic are judged in the same run:

===============================================  ============  ================  =================  =====================  =====================
Row                                              Limit         Worst             Where              Run                    Source
===============================================  ============  ================  =================  =====================  =====================
Model against transistors, full-scale hold node  3 mV max      0.86 mV           ff_hot             ``model``              model, extracted core
Register read-back at sdo, wrong bits (own)      0             0                 every corner       ``register_readback``  register netlist
Logic bench around the model, failed checks      0             0                 Icarus             ``logic``              RTL, mapped netlist
Unknown outputs after reset                      0             0                 Icarus             ``logic``              RTL, mapped netlist
Routing violations                               0             0                 flow               ``flow``               routed register
Setup / hold slack, slow, 5% derate              0 ns min      6.61 / 0.53 ns    ss, 100 C, 1.60 V  ``flow``               routed register
Setup / hold slack, fast, 5% derate              0 ns min      8.86 / 0.14 ns    ff, -40 C, 1.95 V  ``flow``               routed register
===============================================  ============  ================  =================  =====================  =====================

The model's parameters, its linearity ramp, its 1,000-frame noise record and the trim search
proved on it are in ``doc/model.rst``.

Hand sizing against simulation
------------------------------

This section compares hand sizing with simulation for the op-amp and DAC as they were before
the gain modes (10 uA tail, 40 uA second stage, 45.9 nA unit, commit ef276af). ``make sizing``
has not been rerun on the present op-amp (15 uA tail, 60 uA second stage) and DAC (64.6 nA unit
at gain 4), so the table and the notes below are of that earlier circuit. The sizes of the
present blocks and their reasons are in the design notes ("Op-amp and DAC in the gain modes").

The hand figures are short calculations from the device sizes, the bias currents and the kit's
MIM density (2.0 fF/um2 and 0.19 fF/um), with these values at 27 C:

* ``gm1 = (Itail/2)/(n UT) = 5 uA/(1.5 x 25.9 mV) = 129 uS``, the native pair taken in weak
  inversion with a slope factor n of 1.5.
* ``GBW = gm1/(2 pi Cc) = 129 uS/(2 pi x 1.73 pF) = 11.9 MHz``, with Cc the 29.2 um square MIM.
* ``A0 = (gm1/gds4) (gm6/(gds6 + gds7))``, with each conductance from the operating point, since
  output conductance has no simple hand value in this kit.
* ``PM = 90 - atan(fu/p2) + atan(fu/z) - atan(fu/p3) - atan(fu/pm) + atan(fu/2pm)``, where
  ``p2 = gm6/(2 pi (C1 + CL + C1 CL/Cc))``, ``z = 1/(2 pi Cc (Rz - 1/gm6))`` is the nulling zero
  (21 MHz with Rz = 6.5 kohm), ``p3 = 1/(2 pi Rz C1)``, and ``pm = gm3/(2 pi Cd1)`` is the
  mirror's pole, with its zero at twice that. C1 and Cd1 are the gate capacitance of M6 and of
  the mirror from the operating point, plus the extracted wiring on ``d2`` (38 fF) and ``d1``
  (28 fF). In reset fu = GBW and CL = Cs in series with the 2 pF column line (0.60 pF); in
  amplify fu = GBW/5 and CL = 3.23 pF with the hold switch closed.
* Noise, input-referred. Here m = (4/3) gm3/(n gm1) = 0.30 is the mirror's share of the op-amp's
  input noise, and Ccol = Cline + Cs = 2.9 pF is the column with the pixel follower.

  - reset: ``v2 = (1 + m) n kT/Cc + kT/Cs + n kT/(2 Ccol)``, times ((Cs + Cf)/Cf - 1)/4 = 1
  - amplify: ``v2 = (1 + m) n kT NG/(16 Cc) + n kT/(2 Ccol)``, with NG = (Cs + Cf)/Cf = 5
  - hold: the amplify term plus ``kT/(16 (Ch + Cnext))``, 3.06 pF in all

* DAC step: ``Iu NG/(2 gm1)``, because a unit moved from d1 to d2 unbalances the mirror by 2 Iu.
  The unit is ``5 uA/7 x 3.9/4 / 13 = 53.6 nA``, from the seven-high vbn stack, the PMOS mirror
  ratio and the 13 local diode units. At 27 C the step is 53.6 nA x 5/(2 x 129 uS) = 1.04 mV.
* Hold switch: ``tau = (Ch + Cnext)/gon``, with the switch's on-conductance gon from the operating
  point at each level. The pedestal is half of the two channel charges, ``Cox W L Vov``, with Cox
  from the kit's oxide (8.3 fF/um2) and Vov from the operating point, over 3.06 pF and divided
  by 4.

The simulated figures come from ``make sizing``, which runs the operating-point deck
``sizing/operating_point.sp`` on the schematics (``signoff sim -j 2 --schematic
sizing/enna_column_sizing.toml operating_point``), the column benches on the extracted core, and
the trim bench without mismatch at each corner's own temperature. ``doc/sizing.py`` writes the
table below from those runs (commit ef276af), and every hand figure is computed in that script
from the constants above. Each cell reads hand / simulated.

.. include:: sizing_table.rst

The operating points (gm1, DC gain at 0.9 V, unit current, hold switch) are on the schematics,
because the extracted netlists carry no device names. The loops, noise, pedestal and DAC step are
on the extracted core.

gm1
   The native pair is not deep in weak inversion (Vgs - Vt is -80 mV at tt and -63 mV at
   ss_cold in the operating point), so gm1 is 9% below the weak-inversion figure at tt and 18%
   below it at ss_cold. It also varies less over temperature than 1/T, 109 to 125 uS across the
   corners against 108 to 153 uS by hand.

GBW and phase margin
   With the simulated gm1 the formula gives 10.9 MHz at tt (``gbw_mhz`` of the operating-point
   deck). The reset loop crosses at 9.1 MHz, lower again because the second pole and the
   mirror's pole lower the loop gain near crossover. Its budget is 8.5 MHz or more at ff_hot,
   and the loop gives 8.8 MHz. The hand margins come within 7 deg of the reset loop's,
   but read 6 to 10 deg low in the amplify loop. The hand model takes the feedback factor as flat,
   while the column line behind Cs floats above a few MHz. No run has separated that effect.

DC gain
   The second stage matches exactly (36.3 dB by hand and in the operating point's stage gain at
   tt). The first stage reads 53.6 dB by hand against 48.1 dB, because the hand figure takes
   the stacked cascodes and the 16 DAC units on ``d2`` as ideal, while they carry about 0.22 uS,
   half of the node's conductance.

Noise
   The noise gain is 5.22 rather than 5, which puts 46 fF on ``sn`` from the pair's gates and
   the wiring. The hand terms cover the pair, the mirror, the reset switch, the pixel follower
   and the hold switch, and they come to about half of the simulated reset and hold terms and
   a third of the amplify term. The spectra (plot below, whose bands ``make plots`` prints) show
   where the rest lies. Of the reset
   term at tt, 41 uV falls below 100 kHz (flicker noise), 182 uV between 100 kHz and 100 MHz,
   and 69 uV above. The amplify term has 80 uV above 100 MHz, at ``vo`` with the hold switch
   open, which the hold node never sees (the hold term has 6 uV there). The wideband excess in
   the reset term comes from devices outside the hand sum (second stage, nulling resistor, bias
   filter, column sink and DAC units). No run here has split it by device.

DAC unit and step
   The seven-high vbn stack carries 0.61 uA, not the 0.71 uA of a single long device, so the
   unit is 45.8 nA against 53.6 nA by hand. With the simulated unit, gm1 and noise gain the step
   formula gives 1.01 mV at tt, 10% under the 1.12 mV of the staircase. That remaining gap has
   not been traced.

Hold switch
   The time constant agrees within 20% at every level, the difference being the switch's own
   junctions and the wiring. It is longest at ss_cold and 0.9 V (14.7 ns), where both devices
   are near threshold, and stays inside its 20 ns budget. The hand pedestal assumes that half
   of each channel's charge goes to the hold side and reads 1.7 to 1.8 times the simulated
   pedestal.
   At 1.3 V the PMOS charge dominates, and the opposite clock edges on the two gates cancel
   most of the overlap feedthrough.

DAC step over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~

The step is Iu NG/(2 gm1), and the unit current is a fixed share of the 30 uA reference, so the
step follows gm1 down as the temperature rises. By hand (weak inversion) it would grow 41% from
-20 to 85 C. The pair's moderate inversion makes it grow 18% at tt (from -20 C at 1.8 V to 85 C
at 1.7 V), still more than the 16% that the 1.032 to 1.2 mV window allows (design review DR12). Without mismatch the step is:

============================  ==============  =================  ===================  ==============================
Process, supply, temperature  Mean step (mV)  Largest step (mV)  Span down / up (mV)  Run
============================  ==============  =================  ===================  ==============================
tt, 1.8 V, -20 C              1.052           1.063              16.02 / 16.59        ``trim --samples 0``, at -20 C
tt, 1.8 V, 27 C               1.123           1.135              17.06 / 17.76        ``make sizing``
tt, 1.7 V, 85 C               1.241           1.255              19.36 / 19.13        ``trim --samples 0``, at 85 C
ss_cold (ss, 1.7 V, -20 C)    1.071           1.083              16.21 / 16.99        ``make sizing``
ff_hot (ff, 1.9 V, 85 C)      1.222           1.235              18.98 / 18.91        ``make sizing``
ss, 1.7 V, 85 C               1.242           1.256              19.43 / 19.06        ``trim --samples 0``, at 85 C
ff, 1.7 V, 85 C               1.243           1.256              19.32 / 19.21        ``trim --samples 0``, at 85 C
ff, 1.9 V, -20 C              1.035           1.046              15.87 / 16.20        ``trim --samples 0``, at -20 C
============================  ==============  =================  ===================  ==============================

The table is of the earlier DAC. With the unit raised to 64.6 nA for the cold spans and every
block drawn, the clean-clone CI runs of commits 2c9bced and 80cc827 give 1.287 and 1.307 mV as
the largest step at ss and ff, 85 C and 1.7 V, and spans of 16.31 and 16.52 mV at ff, -20 C and
1.9 V. The rows marked "at 85 C" and "at -20 C" come from ``signoff sim -j 2 signoff/enna_column.toml
trim --samples 0 --corner tt,ss_cold,ff_hot``, which runs the own rows ``dac_step_hot`` and
``dac_span_down_cold`` at each corner's process. The other crossings (sf and fs at -20 C, and the
passives crossed against the process) are in ``doc/crossings.rst``, from its own run on the
drawn column (``make crossings``, finished 2026-12-26 07:35 UTC), and give largest steps of
1.073 to 1.307 mV. The specification sets the DAC rows at typical, where they
are met. Note that at ff_hot itself the largest step without mismatch is 1.235 mV, so a code
found at tt shifts the output by about 9% more at ff_hot.

Area
----

Every analog block is drawn, and its area is the bounding box of the GDS that ``make layout``
writes, as its own configuration reports it (``signoff run signoff/NAME.toml``). The strip is
``layout/enna_column.tcl``, which places the five blocks in one column 122.5 um wide, the
op-amp's width, with the wiring between them (``signoff/enna_column_strip.toml``).

=========================  =========================  ==========  =======================
Block                      Width x height (um)        Area (um2)  Source
=========================  =========================  ==========  =======================
column_load                22.2 x 16.8                373         drawn
cds                        109.2 x 77.2               8,430       drawn
opamp                      122.5 x 60.6               7,424       drawn
sample_hold                44.7 x 45.0                2,010       drawn
trim_dac                   71.8 x 186.5               13,394      drawn
analog strip, all five     122.5 x 388.3              47,565      drawn
code register and decoder  55.38 x 55.38              3,067       OpenROAD flow die
=========================  =========================  ==========  =======================

The blocks themselves take 31,631 um2. The rest of the strip is the channels between rows, where
the nets between blocks run, and the space beside the narrower blocks. From the pixel end the
strip holds the column load, cds, the op-amp (mirrored left to right, so that its inverting input
sits near cds's summing node) and a row with the sample-and-hold beside the DAC. The DAC takes
about two fifths of the blocks' area, most of it in its rows of 60 um long sink devices.

.. figure:: enna_column_layout.png

   The analog strip, from ``layout/enna_column.tcl``. The pixel end is at the bottom.

Plots
-----

Every plot is generated by ``doc/plots.py`` (``make plots``), which runs the benches through
``signoff sim`` with every block extracted and reruns the read, loop and noise decks with extra
saves. No waveform is kept. The plots below were made by ``make plots`` with the circuits of
commit f1597bf.

.. figure:: read_waveform.png

   Read of the 200 mV row at tt, from the ``read`` bench's deck after its swing calibration.

.. figure:: reset_loop_gain.png

   Reset-loop gain at tt, from the ``loop_reset`` bench's loop probe (combined voltage and
   current injection at the op-amp output).

.. figure:: noise_spectrum.png

   Input-referred noise density of the reset, amplify and hold states at tt, from the three
   ``.noise`` runs of the ``noise`` bench, each scaled as the bench scales its total.

.. figure:: dac_staircase.png

   Trim DAC levels over the 32 codes at tt without mismatch, from the ``trim`` bench
   (``--samples 0 --at temp=27``), with the step between each pair of codes below.

.. figure:: inl.png

   Error from the end-point line over the nine reads of the ``inl`` bench at ss_cold and ff_hot.

Limitations
-----------

The noise figure is an estimate from ``.noise`` in each phase's static state over 1 kHz to
1 GHz, because ngspice has no periodic noise analysis and its devices are silent in transient.
The extraction is capacitance only, with no wire resistance. The kit's standard-cell netlists
carry no junction areas, so every output of the synthesised logic carries an estimated load
instead (design review DR9).

Not run for this datasheet: the hand sizing runs on the present circuits. ``make sizing`` ran at
commit ef276af, before the gain modes moved the op-amp's tail, second stage and Miller capacitor
and the DAC's unit, so its table is of that op-amp and DAC.
The hand figures of the noise, the DAC step and the amplify-loop margin differ from simulation by
more than rounding, and the reasons given above are the ones the runs support.
