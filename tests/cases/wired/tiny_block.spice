* a logic block in the form that scripts/yosys_to_spice.py writes
.subckt tiny clk a b q VDD VSS
X0 a b VSS VSS VDD VDD n5 sky130_fd_sc_hd__and2_1
X1 clk n5 VSS VSS VDD VDD q sky130_fd_sc_hd__dfxtp_1
X2 clk a VSS VSS VDD VDD n7 sky130_fd_sc_hd__dfxtp_1
X3 n7 q VSS VSS VDD VDD n8 sky130_fd_sc_hd__and2_1
.ends tiny
