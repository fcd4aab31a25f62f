# odiram_ctrl at the macro's 50 MHz clock, with the 5% derate of the specification.
# The access strobes acc_rd and acc_wr are the clock gated by the cycle's kind, so the
# data and output registers that they clock are timed as clk's gated branches.
current_design odiram_ctrl
create_clock -name clk -period 20 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# user inputs, registered at the rising edge: they change from 0.5 ns (the datasheet's
# input hold) to 4 ns (a fifth of the period) after an edge
set_input_delay -clock clk -max 4 [get_ports {cs we a[*] d[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {cs we a[*] d[*]}]
# RST_N is an asynchronous reset, released while the clock is low (the datasheet's reset
# timing), so its release is no timed path; it also opens the strobes' latches.
set_false_path -from [get_ports rst_n]
# RD from the read inverters: valid 1.2 ns (CLK to WL) plus 2.4 ns (read access) at ss
# after the rising edge, 5 ns with margin; it is taken at the strobe's fall, half a
# period later, and holds until the precharge, which starts 0.65 ns or more after that
# fall (row decoder bench, ff).
set_input_delay -clock clk -max 5 [get_ports {rd[*]}]
set_input_delay -clock clk -clock_fall -min 0.6 [get_ports {rd[*]}]
# keep_en comes from odiram_cal's register on the same clock, at most a fifth of the
# period after the edge.
set_input_delay -clock clk -max 4 [get_ports keep_en]
set_input_delay -clock clk -min 0 [get_ports keep_en]
# The timer's output rises only when the clock stays high past the longest high half;
# it ends an access asynchronously, so no timed path starts there.
set_false_path -from [get_ports timeout]

# a_q, acc_rd, acc_wr and keep_n go to the row decoder and keepers, d_q to the write
# drivers, dout to the user's register at the next rising edge: each must arrive a fifth
# of the period before the next edge.
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
