* mode_levels: the decoder's mode lines held at the levels of the mode of gain (1, 4 or 8)
.csparam deck_gain = {gain}
Vg1 g1 0 {gain == 1 ? vdd : 0}
Vg1_n g1_n 0 {gain == 1 ? 0 : vdd}
Vg8 g8 0 {gain == 8 ? vdd : 0}
Vg8_n g8_n 0 {gain == 8 ? 0 : vdd}

* A gain that is no mode gives this resistor an infinite value, and ngspice stops on it.
Rmode_check mode_check 0 {1k/((gain == 1) + (gain == 4) + (gain == 8))}
