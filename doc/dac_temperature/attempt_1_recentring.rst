Attempt 1, re-centring the unit current
=======================================

Trim DAC step over temperature (design review DR12), rows ``dac_step_hot`` and
``dac_span_down_cold``.

XMpo1 and XMpo2 at w = 3.78 (a unit 3% smaller) gave 1.2012 mV at ss, 85 C, 1.7 V and a down
span of 15.18 mV at ff, -20 C, 1.9 V, both still out, on the schematic. Re-centring trades
one end for the other, because the temperature ratio is wider than the window.
