Design review
=============

The plan was read against the specification before design work began. Each finding below was
worked through by hand as a concrete case, and the plan was changed as the fix says. No limit was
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
     - The code register with its serial load comes with the flow, and the amp-to-u path is
       constrained to 10 ns.
     - flow rows, pending until that logic exists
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
     - Every logic output carries an estimated load in the generated netlist.
     - ``build/trim_logic.spice``, note in the datasheet
   * - DR10
     - .noise at sn in reset misses the column, and a hold-state run with the switch open
       misses kT/C.
     - minor
     - The reset term is v(col) - v(sn) with rst closed, scaled by (Cs + Cp)/Cs, and the hold
       term is taken with the switch closed.
     - ``noise`` prints its three terms
