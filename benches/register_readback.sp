enna-column register_readback: a 16-bit pattern shifted through two chained code registers and read back at sdo
* Two columns in a chain, as along a row of the array. The pattern leaves the first column's
* sdo seven sclk edges after it enters, and the second column's fourteen edges after.

Vdd vdd 0 {vdd}
Vss vss 0 0

* controller through kit buffers, sclk 20 ns, sdi changing on the falling edges
Xbuf_sclk sclk_in vss vss vdd vdd sclk sky130_fd_sc_hd__buf_2
Xbuf_sdi sdi_in vss vss vdd vdd sdi sky130_fd_sc_hd__buf_2
Xbuf_load load_in vss vss vdd vdd load sky130_fd_sc_hd__buf_2
Xbuf_reset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbuf_amp amp_in vss vss vdd vdd amp sky130_fd_sc_hd__buf_4

Vreset reset_in 0 PWL(0 {vdd} 50n {vdd} 51n 0)
* sclk repeats one 20 ns period from 99.5 ns. The kit's cells carry no junction capacitance, so a
* latch node swings less charge than ngspice's chgtol, and a long step at a clock edge lets a flop
* capture the wrong bit. The points every 0.1 ns for 1.2 ns after each edge keep the step short
* while the flops switch, as in code16.spice.
Vsclk sclk_in 0 PWL(0n 0 0.1n {vdd} 0.2n {vdd} 0.3n {vdd} 0.4n {vdd} 0.5n {vdd} 0.6n {vdd} 0.7n {vdd} 0.8n {vdd}
+ 0.9n {vdd} 1n {vdd} 1.1n {vdd} 1.2n {vdd} 10n {vdd} 10.1n 0 10.2n 0 10.3n 0 10.4n 0
+ 10.5n 0 10.6n 0 10.7n 0 10.8n 0 10.9n 0 11n 0 11.1n 0 11.2n 0 20n 0) r=0 td=99.5n
Vload load_in 0 0
Vamp amp_in 0 0

* pattern 1100 0101 1110 0100, MSB first, then zeros
Vsdi sdi_in 0 PWL(0 0
+ 90n 0 91n {vdd} 130n {vdd} 131n 0
+ 190n 0 191n {vdd} 210n {vdd} 211n 0
+ 230n 0 231n {vdd} 310n {vdd} 311n 0
+ 350n 0 351n {vdd} 370n {vdd} 371n 0)

Xfirst sclk sdi load reset amp sdo_first first_u0 first_u1 first_u2 first_u3 first_u4 first_u5 first_u6 first_u7 first_u8 first_u9 first_u10 first_u11 first_u12 first_u13 first_u14 first_u15 first_u16 first_u17 first_u18 first_u19 first_u20 first_u21 first_u22 first_u23 first_u24 first_u25 first_u26 first_u27 first_u28 first_u29 first_u30 first_u31 first_g1 first_g1_n first_g8 first_g8_n vdd vss trim_logic
Xsecond sclk sdo_first load reset amp sdo_second second_u0 second_u1 second_u2 second_u3 second_u4 second_u5 second_u6 second_u7 second_u8 second_u9 second_u10 second_u11 second_u12 second_u13 second_u14 second_u15 second_u16 second_u17 second_u18 second_u19 second_u20 second_u21 second_u22 second_u23 second_u24 second_u25 second_u26 second_u27 second_u28 second_u29 second_u30 second_u31 second_g1 second_g1_n second_g8 second_g8_n vdd vss trim_logic

* the second column's sdo drives a third column's sdi, a kit buffer input here
Xnext sdo_second vss vss vdd vdd sdo_next sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save vdd sdo_first sdo_second first_g1 first_g1_n first_g8 first_g8_n second_g1 second_g1_n second_g8 second_g8_n
tran 1n 0.7u

* With no load edge the gain lines must hold the reset mode, gain 4, through every shift.
let low = 0.2*vdd[0]
let high = 0.8*vdd[0]
let gain_errors = (vecmax(first_g1) gt low) + (vecmax(first_g8) gt low) + (vecmin(first_g1_n) lt high) + (vecmin(first_g8_n) lt high)
let gain_errors = gain_errors + (vecmax(second_g1) gt low) + (vecmax(second_g8) gt low) + (vecmin(second_g1_n) lt high) + (vecmin(second_g8_n) lt high)
echo "gain_errors = $&gain_errors"

linearize vdd sdo_first sdo_second

* Each sdo is sampled 5 ns before rising edge n (at 100 ns + 20 ns n), where it shows the bit
* that sdi carried seven (first) or fourteen (second) edges earlier, or the zeros from reset.
compose pattern values 1 1 0 0 0 1 0 1 1 1 1 0 0 1 0 0
let errors = 0
let edge = 1
while edge le 30
  let sample = 100n + 20n*edge - 5n
  let index = floor(sample/1n + 0.5)
  if abs(time[$&index] - sample) gt 0.05n
    echo "sample at $&sample s missing"
    let errors = errors + 2
  end
  let high = 0.8*vdd[$&index]
  let low = 0.2*vdd[$&index]

  let expected = 0
  if (edge ge 7) and (edge le 22)
    let expected = pattern[$&edge - 7]
  end
  let level = sdo_first[$&index]
  if ((expected eq 1) and (level lt high)) or ((expected eq 0) and (level gt low))
    echo "first sdo at edge $&edge: $&level V, expected $&expected"
    let errors = errors + 1
  end

  let expected = 0
  if (edge ge 14) and (edge le 29)
    let expected = pattern[$&edge - 14]
  end
  let level = sdo_second[$&index]
  if ((expected eq 1) and (level lt high)) or ((expected eq 0) and (level gt low))
    echo "second sdo at edge $&edge: $&level V, expected $&expected"
    let errors = errors + 1
  end

  let edge = edge + 1
end
echo "errors = $&errors"
.endc
.end
