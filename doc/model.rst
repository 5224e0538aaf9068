Real-number model
=================

``model/enna_column.sv`` is a real-number SystemVerilog model of one column, for records too long
to run on transistors (the linearity ramp, a 1,000-frame noise record, the trim search over many
mismatch samples) and for the logic bench. It follows the read sequence of the column. While
``rst`` is high the op-amp sits in unity feedback at ``vcm``. When ``rst`` falls the model samples
the column level and the trim DAC's units, and ``vo`` steps to the reset-state offset. From then
on ``vo`` moves towards

    vcm + offset + swing(Vrst - Vcol) + step (n - n0) + half_step (h - h0)

with one time constant, where n and h are the full units and the half unit that the decoder has
steered, and n0 and h0 their count when ``rst`` fell. The synthesised ``rtl/trim_logic.sv`` itself
sits inside the model and decodes the code register, so the model is loaded serially like the
column. When ``hold`` falls, ``out`` takes ``vo`` plus the hold switch's pedestal at that level.

A set of parameters belongs to one gain mode, given as ``+gain`` (1, 4 or 8). The model reads
the mode lines of its own register when ``rst`` falls, and a frame that starts in another mode
reads as not a number, because the model has no figures for it. Loading a mode through the
register mid-frame changes nothing until the next ``rst`` fall, so the logic bench can walk the
gain codes without reads.

The swing comes from charge on the summing node. With infinite gain it is Cs/Cf times the column
signal. The op-amp's finite gain leaves an error on the summing node equal to the integral of 1/A
over the output's move, and the model takes 1/A as linear in ``vo`` between its values at the two
ends of the span. The swing then solves

    swing = (Cs/Cf) x - (1/beta) * integral of 1/A from rest to rest + swing

which the model iterates six times. Each pass gains a factor near 1/(A beta), about 4e-4. A gain
that sags at one end of the span bends the transfer (design review DR16). Noise enters as one
Gaussian draw per frame, input-referred, added to the column signal when ``rst`` falls. It comes
from ``$dist_normal`` with the seed given, and ``+noise=0`` turns it off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - col, vcm
     - input real
     - column level and common mode, V
   * - rst, amp, hold
     - input logic
     - read clocks, as on the column
   * - sclk, sdi, load, reset
     - input logic
     - code register, as ``trim_logic``
   * - sdo
     - output logic
     - last stage of the shift register
   * - vo, out
     - output real
     - op-amp output and hold node, V; ``vo`` is updated at events only

Parameters
----------

Every parameter is a plusarg, and the model stops with ``$fatal`` when one is missing or out of
range. The model bench takes each from a short block deck at its corner and in its mode, never
from the column read that it is compared with (design review DR14). Values in the table below
are from ``signoff sim ... model --corner tt`` at gain 4 in the CI run of a59803f, before the
gain modes; the figures of each mode are in the next section.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
     - Block deck
     - tt
   * - cap_ratio
     - Cs/Cf
     - ``model_capacitors.spice``, .ac at 1 MHz on the cds block with the op-amp biased
     - 3.994
   * - feedback
     - Cf over all the summing node's capacitance
     - same
     - 0.186
   * - gain_lo_db, gain_hi_db, span_lo_v, span_hi_v
     - op-amp open-loop gain at the ends of the span, and the levels
     - ``model_opamp.spice``, DC servo as in ``opamp_gain.sp``, DAC attached
     - 83.6 dB at 0.50 V, 83.5 dB at 1.30 V
   * - tau_ns
     - settling time constant, 1/(2 pi f) at the amplify loop's crossover at the top of the span
     - same, .ac with Cf, the hold switch closed and the next stage as load
     - 92.6 ns
   * - offset_mv
     - ``vo`` - ``vcm`` after ``rst`` falls, in the reset state
     - ``model_offset.spice``, transient of cds, op-amp, DAC and sample-and-hold, column held by a
       source
     - -1.18 mV
   * - step_mv
     - one DAC unit at ``vo``, from codes 0 and 31
     - same
     - 4.49 mV
   * - half_step_mv
     - shift of ``vo`` when ``amp`` rises at code 16
     - same
     - 4.03 mV
   * - pedestal_lo/mid/hi_v, pedestal_lo/mid/hi_mv
     - hold pedestal at three levels of ``vo``
     - same, with two 100 mV column steps after the DAC walk
     - -0.55, -0.05 and +0.72 mV
   * - noise_uv
     - input-referred noise of a frame, rms
     - ``model_noise.spice``, .noise in the three states as the noise bench takes them, blocks
       only, a noiseless 10 kohm for the pixel
     - 233 uV

Note that ``half_step_mv`` is close to a whole step at tt and ss_cold, not half of one. The
half unit carries 0.49 of a unit's current at DC, so the rest comes with the edge (see the design
notes). The model uses the measured shift.

Model bench
-----------

The ``model`` command bench (``enna/model_bench.py``) runs the four block decks, writes the
plusargs to ``model_parameters.txt`` in its run folder, then reads the column on transistors once
at full scale. That read instantiates the column and includes ``code16.spice`` exactly as
``read.sp`` does, calibrates the pixel for 200 mV on the column from one trial transfer, and
measures the column before ``rst`` falls and after ``hold`` falls. The model then reads the same
column levels, once with no signal and once at full scale, with noise off. ``fs_error_mv`` is
the magnitude of the difference between the two held outputs, in mV at the hold node (not
input-referred). ``gain`` is the model's held output change over the column signal.

.. list-table::
   :header-rows: 1

   * - Corner
     - Column swing
     - Hold node, transistors
     - Hold node, model
     - fs_error_mv
     - gain
   * - tt
     - 199.48 mV
     - 1.300497 V
     - 1.299782 V
     - 0.715 mV
     - 3.9979
   * - ss_cold
     - 199.23 mV
     - 1.299267 V
     - 1.298613 V
     - 0.654 mV
     - 3.9967
   * - ff_hot
     - 199.55 mV
     - 1.301197 V
     - 1.300292 V
     - 0.905 mV
     - 3.9983

These come from ``signoff run signoff/enna_column.toml`` in the clean-clone CI run of commit
a59803f, with the extracted op-amp and DAC, the code register loading code 16 in the transistor
read, and the other blocks schematic. The model reads 0.65 to 0.91 mV low at every corner. The
part left is not in the finite gain, which accounts for about 0.3 mV of the full-scale output.
The specification's limit on ``fs_error_mv`` is 3 mV, and the own row ``model_gain`` holds the
gain within 1% of 4. A bench took 90 to 96 s in that run.

Gain modes
----------

The model bench reads ``SIGNOFF_GAIN``, which a row's ``at`` sets, and runs every block deck
with ``.param gain`` at that mode. The decks include ``benches/mode_levels.spice``, which holds
the mode lines g1, g1_n, g8 and g8_n of the CDS stage, the op-amp and the DAC at the mode's
levels and stops ngspice on a gain that is no mode. The capacitor deck then sees the mode's
groups, so ``cap_ratio`` and ``feedback`` are those of the mode. The offset deck steps the column
by 200 mV at gain 1 and by 0.4 V over the gain at gains 4 and 8, so its pedestal points span the
mode's output. The noise deck refers its terms to the input by the mode's gain. The transistor
read loads the mode through the register with ``code16.spice`` and calibrates the pixel for the
mode's full scale (400, 200 and 100 mV on the column). The model gets ``+gain`` with its
parameters, and its testbench loads the same mode through the register. A run without
``SIGNOFF_GAIN`` reads at gain 4, the reset mode.

.. list-table::
   :header-rows: 1

   * - Gain
     - Corner
     - cap_ratio
     - feedback
     - tau_ns
     - Column swing
     - fs_error_mv
     - gain
   * - 1
     - tt
     - 0.99982
     - 0.4710
     - 63.5
     - 397.71 mV
     - 0.055
     - 1.0009
   * - 1
     - ss_cold
     - 0.99984
     - 0.4735
     - 60.1
     - 397.64 mV
     - 0.046
     - 1.0002
   * - 1
     - ff_hot
     - 0.99979
     - 0.4676
     - 66.6
     - 399.09 mV
     - 0.132
     - 1.0016
   * - 4
     - tt
     - 3.9975
     - 0.1847
     - 66.4
     - 199.28 mV
     - 0.600
     - 4.0023
   * - 4
     - ss_cold
     - 3.9977
     - 0.1859
     - 69.1
     - 199.17 mV
     - 0.576
     - 4.0004
   * - 4
     - ff_hot
     - 3.9968
     - 0.1830
     - 65.5
     - 200.28 mV
     - 0.860
     - 4.0027
   * - 8
     - tt
     - 7.9939
     - 0.1054
     - 116.5
     - 100.17 mV
     - 0.680
     - 8.0003
   * - 8
     - ss_cold
     - 7.9948
     - 0.1059
     - 122.2
     - 100.12 mV
     - 0.707
     - 7.9969
   * - 8
     - ff_hot
     - 7.9922
     - 0.1047
     - 113.8
     - 100.86 mV
     - 0.967
     - 7.9998

The tt rows are from ``signoff sim ... model --corner tt --at gain=1,4,8`` at commit 192d259,
and the others from ``signoff sim ... model --corner ss_cold,ff_hot`` with the rows' own gains
at commit 4f70787, with the extracted op-amp and DAC and the other blocks schematic. The own
rows ``model_gain_1`` and ``model_gain_8`` hold the gain within 1% of 1 and of 8 at every
corner, beside ``model_gain`` at gain 4. The model's noise figure at gain 1 is 451 to 496 uV
(``noise_uv``, blocks without the pixel), against 158 to 205 uV at gain 8.

The gain rows matter because the model follows its block decks. A slip in the mode wiring of
the CDS stage moves the capacitor deck as much as the column, so the agreement stays within
its limit while the gain row misses (see Planted faults).

Logic bench
-----------

The ``logic`` command bench (``enna/logic_bench.py``) runs ``model/tb_logic.sv`` twice in Icarus,
on ``rtl/trim_logic.sv`` and on ``build/trim_logic.gl.v`` with the kit's cell models
(``-DFUNCTIONAL -DUNIT_DELAY=#1``). The testbench sets ideal blocks around the logic (no offset or
pedestal, a half unit of half a step of 4.5 mV), so every code's shift from ``vcm`` is exactly
(2c - 31)/2 steps, computed in the testbench without the RTL.

It first asserts ``reset`` on a register that was never clocked and counts every unknown among
``sdo``, the 32 ``u`` outputs, ``vo`` and ``out`` (a real that is not a number counts), after
reset with ``amp`` low and high, after one read, and after a second reset mid-run. It then loads
all 32 codes serially and checks, for each, that ``sdo`` shows the previous code MSB first, that
``u`` holds still until ``load``, the thermometer word with ``amp`` high and low, and the held
output. A netlist that is missing, holds Yosys' own cells or has no kit flip-flops stops the bench
with an error.

Both views pass: ``failures = 0`` and ``unknown_outputs = 0`` in the CI run of a59803f, on
the netlist that ``make logic`` maps to the kit's flip-flops.

Records
-------

Each record has a make target, kept out of CI. The target runs the model bench at its corner for
the parameters, and the transistor bench it is compared with, and writes its summary to
``build/model/``.

Linearity ramp
   ``make model-ramp`` reads 41 points from 0 to 200 mV at ss_cold and ff_hot and takes the
   largest deviation from the end-point line as a share of 0.8 V, beside ``inl_pct`` of
   ``signoff sim ... inl --corner X``.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Model inl_pct
        - Transistors inl_pct
      * - ss_cold
        - 0.0238
        - 0.0212
      * - ff_hot
        - 0.0043
        - 0.0103

   Both from ``make model-ramp`` at commit 625ad83, with the code register in the column. The
   same recipe at commit 199da6d, before the register, gave the same figures. The first version of the model, with a straight
   pedestal, read 0.0007% and 0.0012% against the same transistor figures (commit 7ac2ba6, see
   the design notes). The model now follows the transistors at ss_cold and shows less than half
   their bow at ff_hot, where the pedestal's three points leave some of its shape out.

Noise record
   ``make model-noise`` reads 1,000 shorted-input frames at code 16 with noise on, at tt.

   The frames read 230.7 uV rms input-referred (the held output's rms over the model's gain of
   3.998) against the 233.3 uV that the model was given, which is within the 2% that 1,000
   frames allow (``make model-noise``, commit 625ad83).

Trim on the model
   ``make model-trim`` runs, for each gain, ``signoff sim -j 2 --samples 30 ... model_offset
   --corner tt --at gain=G``, the offset deck alone over 30 fixed-seed mismatch samples, and
   takes the mean and standard deviation of ``offset_mv``, ``step_mv`` and ``half_step_mv``. It
   runs the model bench at tt in the same mode for the other parameters and keeps both in
   ``tests/cases/model_trim_gainG.txt``. It then draws 1,000 model samples from the spread
   (seed 1), records 32 noisy frames at every code of each with the register in that mode, and
   runs the search of ``enna/trim.py`` on them. The residual of a sample is its noiseless level
   at the chosen code, referred to the input by the mode's gain.

   .. list-table::
      :header-rows: 1

      * - Quantity
        - Gain 1
        - Gain 4
        - Gain 8
      * - ``offset_mv`` over 30 transistor samples, at ``vo``, mean and standard deviation
        - -0.77, 2.31 mV
        - 0.02, 2.31 mV
        - -1.59, 2.32 mV
      * - ``step_mv``, mean and standard deviation
        - 1.118, 0.014 mV
        - 4.393, 0.053 mV
        - 9.106, 0.110 mV
      * - ``half_step_mv``, mean and standard deviation
        - 1.666, 0.023 mV
        - 2.594, 0.033 mV
        - 6.539, 0.080 mV
      * - Frame noise, input-referred
        - 474.0 uV
        - 274.5 uV
        - 180.9 uV
      * - Worst offset at code 16 before trim, input-referred
        - 8.92 mV
        - 2.65 mV
        - 1.64 mV
      * - Worst residual after trim, input-referred
        - 0.696 mV
        - 0.623 mV
        - 0.624 mV
      * - Samples within 1 mV
        - 100.0% of 1,000
        - 100.0% of 1,000
        - 100.0% of 1,000

   From ``make model-trim`` at commit 4f70787 (the record's own code, on the circuits of
   commit 1bfb63f). Gain 1 leaves the most, because its frames are the noisiest and a 16-frame
   average keeps 119 uV of it. The earlier record at gain 4 alone (commit 625ad83, before the
   modes and the new op-amp) gave 0.649 mV.

   In CI, ``tests/test_model_trim.py`` (``make test``) runs the same search on 40 samples of
   each mode, drawn from the recorded cases, and fails if any residual is above 1 mV. It takes
   about 12 s of CPU a mode. At commit 4f70787 the worst residuals were 0.642, 0.569 and 0.584 mV
   at gains 1, 4 and 8.

Planted faults
--------------

Three ``[[fault]]`` entries in ``signoff/enna_column.toml`` go with the model and the logic.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Figure with the patch
   * - ``register_lsb_first``
     - the shift register moves towards bit 0 and ``sdo`` is bit 0, so a code sent MSB first
       lands reversed
     - ``logic_bench``
     - ``logic.failures`` = 96 (48 on the RTL, 48 on the netlist), ``logic.unknown_outputs`` = 0
   * - ``cds_double_feedback``
     - Cf drawn as two units in ``cells/cds.spice``
     - ``model_gain``
     - ``model.gain`` = 2.0008 at tt, while ``model.fs_error_mv`` stays at 0.156 mV
   * - ``cds_gain8_switch_on_gain1_line``
     - the summing-node switch of the gain 8 group driven by g1 in place of g8, so at gain 8
       the four extra sampling units never reach sn
     - ``model_gain_8``
     - ``model.gain`` = 3.9985 to 4.0011 at gain 8 over the three corners, while
       ``model.fs_error_mv`` stays at 0.26 to 0.49 mV

The first two are caught in the CI run of a59803f: ``register_lsb_first`` gives ``logic.failures`` = 96,
and ``cds_double_feedback`` gives ``model.gain`` from 1.9996 to 2.0014 over the three corners.
The second shows why the gain has its own row: a model whose parameters come from the circuit
follows a wrong circuit, so the agreement row alone cannot catch it (design review DR14).
The mode fault shows the same at gain 8. Its figures are from ``signoff sim ... model --corner
tt,ss_cold,ff_hot --at gain=8`` on a copy of commit 4f70787 with the patch applied, and
gain 4 does not see it. With the current patch, ``cds_double_feedback`` gives 2.0017 at
tt and ``cds_missing_sample_unit`` a read error of 49.86 mV at tt (``signoff sim`` of
``model`` and ``read`` on patched copies of commit 192d259).

What was not run
----------------

The model bench was not run over mismatch samples, and its noise figure is a .noise estimate
of the blocks without the pixel. The gain modes have no agreement row of their own, and no
linearity ramp or noise record was run at gains 1 and 8. The records ran outside CI, on a machine shared with other
work.
