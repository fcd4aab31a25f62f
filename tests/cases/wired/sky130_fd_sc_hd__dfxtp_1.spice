* sky130_fd_sc_hd__dfxtp_1, in the form of an extracted cell
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR
+ Q
X0 a_27_47 CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.06 ps=0.69 w=0.42 l=0.15
Cw0 CLK VPB 7e-17
.ends
