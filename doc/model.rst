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
   ``make model-trim`` first runs ``signoff sim -j 2 --samples 30 ... model_offset --corner tt``,
   the offset deck alone over 30 fixed-seed mismatch samples, and takes the mean and standard
   deviation of ``offset_mv``, ``step_mv`` and ``half_step_mv``. It draws 1,000 model samples
   from them (seed 1), records 32 noisy frames at every code of each, and runs the search of
   ``enna/trim.py`` on them. The residual of a sample is its noiseless level at the chosen
   code, input-referred.

   .. list-table::
      :header-rows: 1

      * - Quantity
        - Value
      * - ``offset_mv`` over 30 transistor samples, at ``vo``
        - mean -1.15 mV, standard deviation 2.46 mV
      * - ``step_mv``
        - mean 4.489 mV, standard deviation 0.062 mV
      * - ``half_step_mv``
        - mean 4.039 mV, standard deviation 0.076 mV
      * - Worst offset at code 16 before trim, input-referred
        - 2.90 mV
      * - Worst residual after trim, input-referred
        - 0.649 mV
      * - Samples within 1 mV
        - 100.0% of 1,000

   From ``make model-trim`` at commit 625ad83, with 233.3 uV rms of frame noise (the recipe
   alone at commit 21d1a0d, before the register, gave the same figures). The worst residual is half a step (0.56 mV) plus
   the noise of a 16-frame average. The first run, at commit 7c0c3f8 with the straight
   pedestal, gave 0.650 mV and 100.0%.

Planted faults
--------------

Two ``[[fault]]`` entries in ``signoff/enna_column.toml`` go with the model and the logic.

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

Both are caught in the CI run of a59803f: ``register_lsb_first`` gives ``logic.failures`` = 96,
and ``cds_double_feedback`` gives ``model.gain`` from 1.9996 to 2.0014 over the three corners.
The second shows why the gain has its own row: a model whose parameters come from the circuit
follows a wrong circuit, so the agreement row alone cannot catch it (design review DR14).

What was not run
----------------

The model bench was not run over mismatch samples, and its noise figure is a .noise estimate
of the blocks without the pixel. The records ran outside CI, on a machine shared with other
work.
