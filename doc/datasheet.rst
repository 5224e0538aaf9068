enna-column datasheet
=====================

enna-column reads one pixel column of a SKY130 CMOS image sensor. The pixel's source follower
drives the column line into a cascode current sink. The column line drives the bottom plates of
the sampling capacitor Cs (four 206 fF MIM units) directly. Cs and the feedback capacitor Cf
(one unit) meet at the summing node ``sn``, the op-amp's inverting input. While ``rst`` is high
the reset switch closes the op-amp in unity feedback, so the reset level of the column is
sampled on Cs with the op-amp offset stored beside it. When the pixel transfers its charge the
output rises by 4 (Vrst - Vsig) from ``vcm``. The sample-and-hold then copies that level onto
its 1 pF capacitor and the next stage's 2 pF input.

The trim DAC steers 31 equal currents and a half-size one between the two sides of the
op-amp's first-stage mirror. While ``amp`` is low it sits at code 16, so auto-zeroing stores
the op-amp as it will be at mid code. After ``amp`` rises, code c moves the output by
(2c - 31) half steps, about -17 to +17 mV input-referred in steps near 1.1 mV.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - ibias
     - input
     - 30 uA sunk by the op-amp's bias diode, from which every bias is mirrored
   * - vcm
     - input
     - 0.50 V common mode, gate load only
   * - col
     - inout
     - column line, driven by the pixel, sunk by ``column_load``
   * - rst, amp, hold
     - input
     - clocks, CMOS levels
   * - code0 to code4
     - input
     - trim code, binary, applied while ``amp`` is high
   * - out
     - output
     - hold node, vcm + 4 (Vrst - Vsig)

Read sequence
-------------

.. list-table::
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0.00
     - ``rst`` rises, op-amp in unity feedback, pixel reset (0.05 to 0.50 us in the testbench)
   * - 1.00
     - ``rst`` falls, reset level held on ``sn``
   * - 1.02
     - ``amp`` rises, DAC steered to its code
   * - 1.10 to 1.40
     - pixel transfer
   * - 2.00
     - ``hold`` rises
   * - 3.60
     - ``hold`` falls, level held for the next stage
   * - 3.70
     - ``amp`` falls, DAC back to code 16
   * - 4.00
     - next row

Read figures are taken at 3.65 us, after ``hold`` has fallen, so they include the hold
switch's pedestal.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Current at tt (scratch operating points)
   * - column_load
     - ``nfet_01v8`` 4/2 sink under a 4/1 cascode, and a 2.5 uA wide-swing cascode bias
       through a ``pfet_01v8_lvt`` mirror
     - 4.7 uA column, 2.5 uA bias
   * - cds
     - Cs = 4 units, Cf = 1 unit of ``cap_mim_m3_1`` (10 x 10 um), 0.84/0.15 reset switch with
       a 0.42/0.15 dummy, local clock inverters
     - none static
   * - opamp
     - native pair 4 x 10/0.9 a side with stacked native cascodes, ``pfet_01v8_lvt`` mirror
       6/3 x 2 a side, second stage 8 x 12/1.5, sink 8 vbn units behind a 0.5 MHz bias
       filter, Cc 1.7 pF with 6.5 kohm nulling resistor
     - 30 uA reference, 10 uA tail, 5 uA cascode bias, 40 uA second stage
   * - trim_dac
     - 31 units and a half unit, each three ``nfet_01v8`` 1/20 in series with a 0.42/0.15
       switch pair, biased from a seven-device vbn stack through a ``pfet_01v8_lvt`` mirror
     - 2.6 uA
   * - sample_hold
     - ``nfet_01v8_lvt`` 3/0.15 and ``pfet_01v8_lvt`` 3/0.35 transmission gate, five MIM units
       (1 pF)
     - none static
   * - trim_logic
     - 52 ``sky130_fd_sc_hd`` cells synthesised from ``rtl/trim_logic.sv``
     - leakage only

Hand sizing against simulation
------------------------------

Hand figures use the simulated gm and gds of the devices at tt. The source column names the
run behind each simulated figure. Runs marked scratch were made while sizing the op-amp and are
not kept as benches.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand
     - Simulated
     - Source
   * - Op-amp DC gain at 0.9 V out
     - 85.6 dB (first stage 290, second 65)
     - 85.0 dB
     - scratch DC servo of the op-amp alone
   * - Op-amp DC gain, least over 0.5 to 1.3 V
     - 
     - 83.5 dB
     - ``opamp_gain`` at tt in CI
   * - Input pair gm1
     - 130 uS (plan)
     - 110 to 117 uS
     - scratch operating points with and without the DAC
   * - Unity-gain frequency gm1 / (2 pi Cc)
     - 10.8 MHz
     - 9.6 MHz, reset loop
     - ``loop_reset`` at tt in CI
   * - Amplify-loop crossover, feedback factor 1/5.18
     - 1.9 MHz
     - 1.9 MHz
     - ``loop_amplify`` at tt in CI
   * - Slew rate Itail / Cc
     - 5.8 V/us
     - 6.1 to 6.5 V/us
     - scratch step of the op-amp with Cs, Cf and the 3 pF hold load
   * - DAC step 2 Iu / gm1 x NG / 4
     - 1.10 mV
     - 1.07 to 1.15 mV over 8 samples
     - ``trim`` in CI
   * - Supply current
     - 95 uA (plan)
     - 98.4 uA
     - ``read`` at tt in CI

Plots
-----

Both plots are generated by ``doc/plots.py`` (``make plots``) from the ``read`` and ``loop_reset``
benches at tt, with the extracted op-amp and trim DAC.

.. image:: read_waveform.png

.. image:: opamp_bode.png

Limitations
-----------

The op-amp and the trim DAC are drawn, and the column simulates their extracted netlists
(capacitance only, no wire resistance). The column load, CDS stage and sample-and-hold stay
schematic with estimated wire loads. The op-amp occupies 4,761 um2 and the DAC 13,839 um2
(``signoff/opamp.toml`` and ``signoff/trim_dac.toml`` in CI). The column's area is not stated,
because its other blocks are not drawn. The kit's standard-cell netlists carry no junction
areas, so every output of the synthesised logic carries an estimated 5 fF plus 1 fF a fan-out
pin (10 fF more on the DAC lines) instead. The noise figure is an estimate from ``.noise`` in
each phase's static state over 1 kHz to 1 GHz, because ngspice has no periodic noise analysis.
Its reset term (199 uV at tt in CI's ``noise`` run) exceeds the 150 uV that the plan budgeted for it, while the sum
stays within the specification's 500 uV. PSRR at 100 kHz is 31.5 to 32.6 dB on the extracted core (``psrr`` in CI), short of the 40 dB
stretch goal.

The DAC step follows absolute temperature, because the unit current is a fixed share of the
reference while gm1 falls as 1/T. Without mismatch the largest step is 1.256 mV at 85 C and
1.7 V, and the down span 15.87 mV at ff, -20 C and 1.9 V (own rows ``dac_step_hot`` and
``dac_span_down_cold`` in CI, both pending), so a trim code found at one temperature moves the
output by a different amount at another. ``doc/crossings.rst`` has the step at every crossing.
