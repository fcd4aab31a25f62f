# odiram_cal at the macro's 50 MHz clock, with the 5% derate of the specification
current_design odiram_cal
create_clock -name clk -period 20 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RST_N is an asynchronous reset, released while the clock is low (the datasheet's reset
# timing), so its release is no timed path.
set_false_path -from [get_ports rst_n]
# warn (from the comparator) and en (from the user) are asynchronous and pass a
# two-flop synchroniser; en also drops keep_en at once, which is no timed path.
set_false_path -from [get_ports {warn en}]

# tap_sel and tap go to the ladder's pass gates and the macro's pins, keep_en to
# odiram_ctrl's falling-edge arm, cal_done and cal_fail to pins: each must arrive a
# fifth of the period before the next edge.
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
