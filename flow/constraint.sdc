# trim_logic: serial code register on sclk, decoders to the trim DAC and the mode switches

current_design trim_logic

set period 50.0
set io_max 10.0
set io_min 1.0

create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.5 [get_clocks sclk]
set_clock_uncertainty -hold 0.1 [get_clocks sclk]
set_clock_transition 0.5 [get_clocks sclk]

# bench and neighbouring columns drive through kit buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {u[*]}]
set_load 0.05 [get_ports {g1 g1_n g8 g8_n}]
set_load 0.01 [get_ports sdo]

# The controller changes sdi, load and reset away from the rising sclk edge.
set_input_delay -clock sclk -max $io_max [get_ports {sdi load reset}]
set_input_delay -clock sclk -min $io_min [get_ports {sdi load reset}]

# sdo feeds the next column's sdi on the same sclk
set_output_delay -clock sclk -max $io_max [get_ports sdo]
set_output_delay -clock sclk -min [expr {-$io_min}] [get_ports sdo]

# u steers the trim DAC and g1 to g8_n the mode switches, which no clock samples.
# amp and a newly loaded word must reach them within 10 ns, so all are max-delay paths.
set_max_delay 10.0 -from [get_ports amp] -to [get_ports {u[*]}]
set_max_delay 10.0 -from [all_registers -clock_pins] -to [get_ports {u[*] g1 g1_n g8 g8_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
