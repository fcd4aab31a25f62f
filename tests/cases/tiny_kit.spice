* excerpt in the form of the kit's cell netlist
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR
+ Q
.ends
