Attempt 2, a replica pair driven from a poly resistor
=====================================================

Trim DAC step over temperature (design review DR12), rows ``dac_step_hot`` and
``dac_span_down_cold``.

A replica of the input pair (18 natives 10/0.9 a side, six strings of three, 4.5 times the
pair's area at its current density, with native cascodes and lvt diode loads) has its gates
26.5 mV apart, the drop of a vbn unit's 5 uA across a ``res_high_po_1p41`` l = 21.5 um. A
share of its difference current feeds the local diode in place of the PMOS mirror. The step
per mV of drive then held within 1.2% over every case, so gm tracking works. But the drive
is an absolute resistance. The res corner moves it by 13 to 14% and its temperature
coefficient by 5% more, so the step was 1.2984 mV at ss, 85 C, 1.7 V and the down span
14.76 mV at ff, -20 C, 1.9 V. It also took 17 uA against 1.2 uA.
