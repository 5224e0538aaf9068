* mode_check: mode_ok is 1 when the mode lines of Xcol in the last op show the deck's gain and
* the DAC lines show code 16
* Needs deck_gain, which register_mode.spice sets.
let half_supply = v(vdd)/2
let g1_high = 0
let g8_high = 0
if v(xcol.g1) > half_supply
  let g1_high = 1
end
if v(xcol.g8) > half_supply
  let g8_high = 1
end
let mode_ok = 0
if deck_gain = 1
  if g1_high = 1 and g8_high = 0 and v(xcol.g1_n) < half_supply and v(xcol.g8_n) > half_supply
    let mode_ok = 1
  end
end
if deck_gain = 4
  if g1_high = 0 and g8_high = 0 and v(xcol.g1_n) > half_supply and v(xcol.g8_n) > half_supply
    let mode_ok = 1
  end
end
if deck_gain = 8
  if g1_high = 0 and g8_high = 1 and v(xcol.g1_n) > half_supply and v(xcol.g8_n) < half_supply
    let mode_ok = 1
  end
end
if v(xcol.u15) < half_supply or v(xcol.u16) > half_supply
  let mode_ok = 0
  echo "mode_check: the DAC lines are not at code 16"
end
if mode_ok = 0
  echo "mode_check: the mode lines show g1 $&g1_high g8 $&g8_high for gain $&deck_gain"
end
