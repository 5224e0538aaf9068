* read_clocks: the 4 us read sequence, repeated every row
* rst 0 to 1.00 us, amp 1.02 to 3.70 us, hold 2.00 to 3.60 us, pixel reset 0.05 to 0.50 us
Vrst_in rst_in 0 pulse({vdd} 0 1u 1n 1n 2.998u 4u)
Vamp_in amp_in 0 pulse(0 {vdd} 1.02u 1n 1n 2.68u 4u)
Vhold_in hold_in 0 pulse(0 {vdd} 2u 1n 1n 1.6u 4u)
Vprst_in prst_in 0 pulse(0 {vdd+0.7} 50n 5n 5n 0.45u 4u)
