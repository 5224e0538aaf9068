* code16: trim code 16 loaded serially through the code register during the column reset
* The register leaves reset at 0.1 us, takes 1 0 0 0 0 (MSB first) on five sclk edges 40 ns
* apart from 0.2 us and copies it on a sixth edge with load high at 0.4 us, well before amp
* rises at 1.02 us. sdi and load change 20 ns from each rising edge.
Vreset reset_in 0 PWL(0 {vdd} 100n {vdd} 101n 0)
Vsclk sclk_in 0 PWL(0 0
+ 200n 0 201n {vdd} 220n {vdd} 221n 0
+ 240n 0 241n {vdd} 260n {vdd} 261n 0
+ 280n 0 281n {vdd} 300n {vdd} 301n 0
+ 320n 0 321n {vdd} 340n {vdd} 341n 0
+ 360n 0 361n {vdd} 380n {vdd} 381n 0
+ 400n 0 401n {vdd} 420n {vdd} 421n 0)
Vsdi sdi_in 0 PWL(0 0 180n 0 181n {vdd} 220n {vdd} 221n 0)
Vload load_in 0 PWL(0 0 380n 0 381n {vdd} 420n {vdd} 421n 0)

* The kit's cells carry no junction capacitance, so a latch node swings less charge than
* ngspice's default chgtol of 1e-14 C and a step can cross a latch settling either way. The
* tighter tolerance makes the step control follow those nodes.
.option chgtol=1e-17
