Design review
=============

The plan was read against the specification before design work began. Each finding below is a
concrete case worked through on paper, without simulation, and the plan was changed as the fix says. No limit was
eased. The last column names the bench, test or run that covers the case now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With rst open, sn has no DC path, so the operating point of the amplify and hold states
       is set by junction gmin and the op-amp rails. Small-signal decks would read a railed
       output.
     - serious
     - The noise and psrr decks (and the amplify loop deck) close vo to sn with a noiseless
       1e12 H bench inductor, open above 1 Hz, and print the DC levels of sn and vo.
     - ``noise``, ``psrr`` and ``loop_amplify`` print ``*_sn_v`` and ``*_vo_v``
   * - DR2
     - Eight samples of 32 whole-column frames would take most of CI's time.
     - serious
     - One transient a sample resets once at code 16, then walks the code from 0 to 31 with
       amp high, 0.5 us a code.
     - ``trim`` bench, run time in the README
   * - DR3
     - With 15 steps above the reset state the mean-step window is 1.067 to 1.2 mV, narrower
       than the DAC's spread.
     - serious
     - A half-size unit flipped by amp gives -15.5 to +15.5 steps. The step is centred near
       1.08 mV, units match to 1%, and they are biased from the tail's mirror.
     - rows ``dac_step``, ``dac_span_down``, ``dac_span_up`` on 8 samples
   * - DR4
     - Five sign decisions leave up to a whole step of residual.
     - serious
     - A sixth decision averages 16 frames at each of the two bracketing codes and keeps the
       smaller.
     - ``tests/test_trim.py`` and row ``offset_trimmed``
   * - DR5
     - A soft-reset pixel with a low-Vt follower leaves the cascode sink in triode at ss_cold.
     - serious
     - The bench pixel resets hard through a native device with a boosted gate and uses a
       native follower and select device. The read bench prints the lowest column level.
     - ``read.col_min_v`` at every corner
   * - DR6
     - A combinational decoder has no clocked path, so the flow's slack rows could never fail.
     - serious
     - The code register with its serial load is clocked by ``sclk`` at 50 ns in the flow, and
       the paths from ``amp`` and from the register to ``u`` are constrained to 10 ns.
     - the five flow rows (``flow`` bench: setup and hold slack at the slow and fast corners,
       routing violations)
   * - DR7
     - GBW falls near 8.7 MHz at ff_hot because gm1 falls with temperature.
     - minor
     - Budget stated per corner.
     - row ``settling`` at ff_hot
   * - DR8
     - 66 dB alone lets finite gain bend the transfer by about 0.2%.
     - minor
     - 75 dB or more at both ends of the span at ss_cold and ff_hot.
     - ``opamp_gain`` prints ``gain_lo_db`` and ``gain_hi_db``, row ``inl``
   * - DR9
     - The kit's cell netlists carry no junction areas.
     - minor
     - Every logic output carries an estimated load in the generated netlist. With the register
       in, the flops' latch nodes carry so little charge that ngspice's step control let them
       settle the wrong way, so the decks that clock the register force 0.1 ns steps at each
       ``sclk`` edge (design notes).
     - ``build/trim_logic.spice``, note in the datasheet, row ``register_readback`` and the
       ``trim`` bench's check of the code that the DAC sees
   * - DR10
     - .noise at sn in reset misses the column, and a hold-state run with the switch open
       misses kT/C.
     - minor
     - The reset term is v(col) - v(sn) with rst closed, scaled by (Cs + Cp)/Cs, and the hold
       term is taken with the switch closed.
     - ``noise`` prints its three terms

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Noise and settling are judged on the extracted core, but the plan had no step that puts
       the extracted op-amp and DAC into the column, so a schematic that settles in 0.95 us
       could pass while the drawn core takes 1.04 us.
     - serious
     - The op-amp and the DAC are drawn, each with a configuration of kind analog, and the
       column configuration gives both their layout keys. Every bench of the column, noise and
       settle among them, then runs the netlists that Magic extracted from ``build/layout/``, and
       signoff fails a run whose layout is missing.
     - rows ``noise`` and ``settling`` on the extracted core, and the same rows on the extracted
       strip (``signoff/enna_column_strip.toml``); every block's own configuration of kind
       analog; each run's ``cells.spice`` names the blocks as extracted
   * - R2-2
     - A loop broken at the op-amp output with a series source alone drives the load from the
       test source, so the load pole drops out and the margin reads high by 4 to 8 deg.
     - serious
     - The loop benches use combined voltage and current injection (``benches/loop_probe.spice``),
       which keeps the real load on the output. On an ideal loop with a known load pole the
       probe reads 65.59 deg against 65.59 deg by hand, where the series source alone reads
       90.1 deg (``loop_probe_check`` in CI).
     - own row ``loop_probe_check``, rows ``pm_reset`` and ``pm_amplify``
   * - R2-3
     - No figure was defined on the held level, so the hold switch's signal-dependent pedestal
       could escape the read, inl and trim figures.
     - minor
     - Read and inl take the hold node at 3.65 us, after ``hold`` has fallen. The trim bench
       opens the hold switch 0.1 us before each of its reads, so every trim level carries the
       pedestal. The read bench also prints the pedestal itself.
     - own row ``hold_pedestal``, rows ``read`` and ``inl``, ``tests/test_trim_bench.py``,
       ``tests/test_deck_measures.py``

Cases from the review of the column on transistors
--------------------------------------------------

The landed column was read as at a design review, with crossing runs of every bench outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The bench pixel's transfer was a fixed 1.25 V at ``ptx`` per volt on the column, so the
       largest swing was 168 to 202 mV over the corners. The linearity ramp ended at 1.17 V at
       ff_hot and the settling step was 0.67 to 0.75 V, so the top of the span was never read.
     - serious
     - The read, inl and settle decks begin with a trial transfer that measures the column's
       swing per volt at ``ptx`` and sets the full-scale step for 202 mV at that corner. Every
       figure is still taken against the measured column swing, and each deck prints the range
       it applied.
     - own rows ``read_swing``, ``inl_swing`` and ``settle_step``
   * - DR12
     - The DAC unit current is a fixed share of the reference while gm1 falls as 1/T, so the
       step follows absolute temperature. Without mismatch it is 1.24 mV at ss and ff, 85 C,
       1.7 V, and the spans fall under 16 mV at ff, -20 C, 1.9 V and fs, -20 C, 1.7 V.
     - serious
     - Not fixed. The step moves by about 1.2 between -20 and 85 C where the window allows
       1.163, so re-centring cannot hold both ends. The fourth attempt drives a replica from a
       buffered resistor ratio of vcm, the one voltage here that is stable over temperature and
       process, and met both rows on the schematic, but was not built after its review (A4-1 to
       A4-5). The attempts are in ``doc/dac_temperature/``. The unit is centred for the cold
       spans at ff, -20 C, 1.9 V, and the specification's DAC rows at typical are met.
     - own rows ``dac_span_down_cold`` and ``dac_span_up_cold`` (met, 16.31 and 16.52 mV) and
       ``dac_step_hot`` (1.307 mV, pending and out of reach), clean-clone CI runs of 2c9bced and
       80cc827; the fs case is in ``doc/crossings.rst``

Cases from the review of the plan for the drawn core
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - Once a block has its layout key the column simulates its extracted netlist, so a fault
       planted in the schematic of a drawn block changes no figure and cannot be caught.
     - serious
     - The circuit fault is planted in ``cells/cds.spice``, which stays schematic (one sampling
       unit left out), and the layout fault in ``layout/opamp.tcl``, rebuilt by ``make layout``.
     - ``[[fault]]`` entries ``cds_missing_sample_unit`` (``read_typical``) and
       ``opamp_mirror_gate`` (``lvs`` in ``signoff/opamp.toml``)
   * - DR14
     - A model whose gain and offset are fitted on two reads of the same column agrees with it by
       construction. A column with one sampling unit missing reads at a gain of 3, the model
       predicts the same wrong output, and the agreement row passes.
     - serious
     - The model bench takes every parameter from block decks: the capacitor ratio from the
       cds netlist, the op-amp's open-loop gain at both ends of the span, the amplify loop's
       time constant, the reset-state offset and DAC step, the pedestal and the noise from
       ``.noise``. Only the column levels of the transistor read are handed to the model, as
       its input. The comparison runs with the model's noise off, and an own row holds the
       model's gain.
     - rows ``model_agreement`` and ``model_gain``, and the ``[[fault]]``
       ``cds_double_feedback`` (Cf drawn as two units), caught by ``model_gain``
   * - DR15
     - A gm-tracking DAC bias from a replica pair with a fixed small drive scales every step by
       the replica's own offset, about 5.7% for a replica the size of the pair at 10 mV.
     - serious
     - No replica bias was adopted, so the DAC keeps its mirror bias and the case does not
       arise in the circuit. Attempt 3 (a native replica of 4.5 times the pair's area, 26.9 mV
       of drive) gave a step sigma of 5.0% over 30 samples, because the native pair's offset
       sigma is 1.49 mV rather than 0.6 mV. Attempt 4 took a standard-Vt PMOS replica of 1,600
       um2 a side on 40 mV, whose offset is about 0.7% of the drive, and subtracted its currents
       through the DAC's own sinks. Its step sigma over 30 samples was 2.13% against 1.40% as
       built, and the tt rows held on the trim bench, but it was not built (A4-1).
     - the DR12 rows, ``doc/dac_temperature/attempt_3_divider_replica.rst`` and
       ``attempt_4_vcm_ratio_replica.rst``
   * - DR16
     - A linear model gives a linearity ramp that cannot fail.
     - minor
     - The model carries the op-amp's open-loop gain at each end of the span, with 1/A linear
       in the output between them, and the hold pedestal at three output levels. Its INL is
       printed beside the transistors' by ``make model-ramp``.
     - ``make model-ramp``, recorded in ``doc/model.rst``
   * - DR17
     - The code register in the column is never read back, and a failed operating point leaves
       its latches undefined in the ``.op`` benches.
     - minor
     - The noise, psrr and supply benches hold the register in reset, which sets gain 4 and
       code 16. The loop decks put it in their mode through nodesets from a first operating
       point in reset and check the mode and DAC lines after it. The read, linearity, settling
       and mode benches load their codes serially through it, the trim bench loads them through
       the same mapped netlist in Icarus, and a short bench shifts a pattern through it at every
       corner and reads it back at ``sdo``.
     - own rows ``register_readback`` and ``register_gain_lines``, the ``trim`` bench's check of
       the code and mode the column sees, and the ``logic`` bench's reset test (``logic_reset``)

Cases from the review of the plan for the gain modes
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - Feedback groups out of use with a plate on vo, the gain-8 column load and a Miller
       capacitor cut to 1.3 pF take the reset-loop margin at ff_hot to 46 to 56 deg at gain 4.
     - serious
     - A group out of use is cut at both plates by static switches and its free plates are
       tied to vss. The op-amp keeps Cc at 1.7 pF and gets its gain-8 bandwidth from a 15 uA
       tail and a 60 uA second stage, with the DAC unit scaled with the tail.
     - row ``pm_reset`` (gain 4) and own rows ``pm_reset_modes`` and ``pm_amplify_modes``
       (gains 1 and 8), every corner
   * - DR19
     - Gain 1's wide loop samples white op-amp noise that grows as the square root of the noise
       gain over the signal gain, about 580 uV input-referred with the gain-4 op-amp.
     - serious
     - A transmission gate on g1 and g1_n switches 3.4 pF beside the Miller capacitor at gain
       1, on the output side, so at gains 4 and 8 the output sees only its junctions. Each noise
       term is taken from ``.noise`` of the closed loop in its mode and referred by that mode's
       gain.
     - own row ``mode_noise`` (gains 1 and 8, every corner), which prints the three terms
   * - DR20
     - Scaling the unit current by the number of local diode units moves vbu, whose 13 to 15 pF
       of sink gates settle in microseconds, so a read soon after a mode change carries part of
       the old mode's DAC shift.
     - serious
     - A mode takes effect for the trim 20 us after its load edge (vbu within 0.1% in 17.5 us
       at ff_hot). The mode benches load the mode that long before their first judged level,
       and the datasheet states the latency.
     - row ``mode_latency`` in ``signoff/trim_dac.toml``, own row ``mode_change`` (first read
       after a change from gain 1 to gain 4 at code 0, tt), ``mode_read`` and ``trim``
   * - DR21
     - Listing one extracted strip in place of its five children breaks the loop probe, the block
       decks and the circuit faults.
     - serious
     - The column configuration lists the five leaf blocks, each with its layout key, so the
       loop, block and model decks and the faults run as before. The strip
       (``layout/enna_column.tcl``, cell ``enna_column_analog``) brings the op-amp output, vo and
       sn out as separate pins that the column netlist joins, and has a configuration of its own
       with noise and settling on its extracted netlist. The circuit faults of cds are patches
       of ``layout/cds.tcl``.
     - ``signoff/enna_column_strip.toml`` (rows ``noise``, ``settling``, ``settling_gain8``,
       ``settle_step`` on the extracted strip, and its lvs), the three cds faults with
       ``build = "make layout"``
   * - DR22
     - The modes take CI to about 50 minutes, set by the trim bench's serial loads through the
       register's transistors.
     - serious
     - The trim bench runs the register's mapped netlist in Icarus through ngspice's d_cosim,
       which cut a staircase run from 453 s to 90 s with the levels within 11 uV of the
       transistor register's. The per-mode search is proved on the model in CI and on
       transistors by ``make trim-modes``, and the budget is kept in core-seconds per bench.
       Every mode now walks every code for the step rows of DR24, which brought the column's
       benches to about 10,500 core-seconds. With the column on all eight cores and the block
       and strip configurations beside it at a low priority, CI takes 28 min 36 s.
     - the CI budget in the design notes, ``doc/trim_modes.rst`` and the run times in the
       README, clean-clone CI run of 80cc827

Cases from the review of the landed gain modes
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - At gains 1 and 4 the gain-8 group's PMOS column switch (lvt, L = 0.35) is off with the
       column line at 1.80 V on one side and vss on the other. Its threshold falls to 0.14 V,
       it carries 180 nA with 3.8 uS of gm from its gate, and PSRR at ff_hot falls to 21.9 dB.
     - serious
     - The column switch is one standard-Vt ``pfet_01v8`` 20/0.25 (1.0 kohm at 1.3 V at
       ss_cold, over gain 8's column range of 1.31 to 1.46 V there), and the NMOS beside it,
       which never conducted over that range, is gone. The feedback group's switch on vo is
       standard-Vt too. The current off the column line at ff_hot fell from 192 nA to 7.2 pA,
       and PSRR at ff_hot rose to 32.3 dB.
     - own row ``cds_column_leakage`` (ff_hot, gains 1, 4 and 8), ``psrr_stretch``
   * - DR24
     - The largest step at gain 8 is 1.224 mV on 4 of the 8 samples, and a second draw of
       samples gives a mean step of 1.202 mV, while CI held only the mean at gains 1 and 8.
     - serious
     - The unit is centred in each mode by the number of local diode sinks (21 at gain 1, 13 at
       gain 4, and 11.5 at gain 8 through a half-size diode), and the trim bench walks every
       code at gains 1 and 8 as it does at gain 4.
     - own rows ``mode_dac_step_max`` and ``mode_dac_step_min`` (8 samples, tt), ``mode_dac_step``,
       ``doc/trim_modes.rst``

Cases from the review of the plan for the shared column ADC
-----------------------------------------------------------

The ADC is not built yet. The one case that the drawn column already bears on:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ADC-6
     - The ADC's gain is the hold node's capacitance over its DAC's unit, and MIM squares of two
       sizes lose their ratio by 2 to 3% across the cap corners, because the kit's area and
       perimeter terms move apart.
     - serious
     - The hold capacitor is drawn as nineteen 5 x 5 um MIM cells (1.012 pF at tt) in an array
       with a ring of dummy cells, the cell that the next stage's input and the ADC's DAC are
       to use. The rest of the fix belongs to the ADC, which is not built yet.
     - ``signoff/sample_hold.toml`` (pedestal row, LVS of the nineteen cells); the ADC's gain
       row is not built yet

Cases from the review of the fourth DAC temperature attempt
-----------------------------------------------------------

The replica bias of ``doc/dac_temperature/attempt_4_vcm_ratio_replica.rst`` was read against
the specification before it was built, with scratch runs on the schematic. Every DAC row and
both DR12 rows held there. The attempt was not built, because of A4-1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A4-1
     - The block rows ``fullscale``, ``fullscale_gain1`` and ``fullscale_gain8`` hold the DAC's
       current to windows derived for a fixed gm1 of 155 uS. A unit current that tracks gm1
       leaves them at 5 of 9 corner and mode cases (1815 nA at ff_hot at gain 4, against
       1905 nA at least).
     - serious
     - Not built. The rows would first have to be restated on the step against the corner's
       own gm1, under the same review.
     - ``signoff/trim_dac.toml`` as it stands; ``dac_step_hot`` pending
   * - A4-2
     - The buffer's standard-Vt PMOS pair with its gate at vcm puts its tail node 1.68 V up, so
       at sf, -20 C, 1.7 V the tail runs in triode (21 mV across it) and passes 0.72 uA of its
       2.45 uA.
     - minor
     - A native NMOS pair in the buffer, as in the op-amp.
     - not built
   * - A4-3
     - That pair's well at vdd couples vdd onto the shared vcm. With 100 columns on the bench's
       1 kohm, vcm carries -40.9 dB of vdd at sf, -20 C.
     - minor
     - The same native pair, whose gates see no well.
     - not built
   * - A4-4
     - The replica's devices (w = 40) carry the junction areas of a w = 4 device.
     - minor
     - Areas from the width.
     - not built
   * - A4-5
     - The new vcm port is missing from every bench and block that instantiates the DAC, and
       the bias is not drawn, so no extracted figure would move. Drawn, it adds about
       12,400 um² to the DAC, and the buffer is a loop whose stability needs a row.
     - minor
     - Part of building it.
     - not built

Cases from the review of the drawn column's operation
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - Left idle with rst low, sn floats and vo rails. The next row misses the trimmed offset,
       and its rst edge lifts the gain-1 Miller plate above vdd.
     - serious
     - rst held high while idle
     - datasheet read sequence, no bench
