* sky130_fd_sc_hd__and2_1, in the form of an extracted cell
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 a_59_75 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.05 ps=0.7 w=0.42 l=0.15
X1 X a_59_75 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15
Cw0 A VGND 1.2e-16
.ends
