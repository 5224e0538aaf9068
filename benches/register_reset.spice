* register_reset: code register held in reset, which puts the trim DAC at code 16
Vreset reset_in 0 {vdd}
Vsclk sclk_in 0 0
Vsdi sdi_in 0 0
Vload load_in 0 0
