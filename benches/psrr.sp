enna-column psrr: supply to hold node at 100 kHz in the amplify state, input-referred
.include column_bench.spice
.include ../cells/enna_column.spice

Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out vo vo sn enna_column_core

* Bench element, not part of the column: it closes the loop from vo to sn at DC only, because sn has
* no DC path once rst opens. It is noiseless and open above 1 Hz.
Ldc vo sn 1e12
Lfd vrd fd 1e12

* amplify state with the hold switch closed; the pixel has its own supply vpix
Vrst_in rst_in 0 0
Vamp_in amp_in 0 {vdd}
Vhold_in hold_in 0 {vdd}
Vprst_in prst_in 0 0
Vtx ptx_in 0 0
Vrd vrd_in 0 {vdd-0.1}
.include register_reset.spice

.control
set num_threads=1
op
echo "sn_v = $&v(sn)"
echo "vo_v = $&v(vo)"

* signal gain from the column line
alter @vtx[acmag] = 1
ac lin 1 100k 100k
let gain_signal = mag(v(out))/mag(v(col))
set signal_gain = "$&gain_signal"
alter @vtx[acmag] = 0

* supply to output
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let psrr_db = 20*log10($signal_gain/mag(v(out)))
echo "signal_gain = $signal_gain"
echo "psrr_db = $&psrr_db"
.endc
.end
