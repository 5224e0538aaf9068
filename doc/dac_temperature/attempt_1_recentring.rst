Attempt 1, re-centring the unit current
=======================================

Trim DAC step over temperature (design review DR12), rows ``dac_step_hot`` and
``dac_span_down_cold``.

XMpo1 and XMpo2 at w = 3.78 (a unit 3% smaller) gave 1.2012 mV at ss, 85 C, 1.7 V and a down
span of 15.18 mV at ff, -20 C, 1.9 V, both still out, on the schematic. Re-centring trades
one end for the other, because the temperature ratio is wider than the window.

With the op-amp of the gain modes (15 uA tail) the trade was made the other way. XMpo1 and XMpo2
at w = 3.9 (a 64.6 nA unit at gain 4) hold both spans at ff, -20 C, 1.9 V (16.16 and 16.27 mV),
so ``dac_span_down_cold`` is met, and the largest step at 85 C and 1.7 V is 1.261 mV at ss and
1.273 mV at ff, so ``dac_step_hot`` stays out (extracted DAC, sign-off of commit 853567c). At
w = 3.8 the spans were 15.68 and 15.75 mV and the step 1.220 mV (``signoff sim ... trim
--corner ff_hot --samples 0`` before the change).
