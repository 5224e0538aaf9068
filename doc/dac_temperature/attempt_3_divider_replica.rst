Attempt 3, the same replica driven from a divider across the supply
===================================================================

Trim DAC step over temperature (design review DR12), rows ``dac_step_hot`` and
``dac_span_down_cold``.

A chain of 134 equal ``res_high_po_1p41`` units from vdd to vss sets the drive at 2/134 of
vdd (26.9 mV at 1.8 V), so the res corner and the resistor's temperature coefficient cancel
and the step follows vdd alone (5.6% each way). Without mismatch every case passed: the
largest step 1.1823 mV (ff, 85 C, 1.9 V), the least down span 16.25 mV (ss, -20 C, 1.7 V),
and both DR12 rows. With 30 mismatch samples at tt the step sigma was 5.0% against 1.7% for
the DAC as built, and 5 samples went over 1.2 mV, 5 under 16 mV down and 2 under 16 mV up.
The replica's own offset is the cause. A scratch run of 30 seeds gave the native pair 1.49 mV
of offset sigma, not the 0.6 mV that the review assumed, so the 4.5 times replica carries
0.84 mV, about 3.2% of its drive. Reaching 1% would take some 45 times the pair's area, or a
larger drive, which brings back a temperature-dependent compression. The divider also makes
the trim scale with vdd (about 0.9 mV at full trim for 0.1 V of supply change) and takes
about 4,400 um2 of resistor.
