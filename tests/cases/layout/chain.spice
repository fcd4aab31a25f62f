* three-unit chain with a wire estimate, which cannot be drawn
.subckt chain A B VSS
XR1 N1 A VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR3 B N2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
C1 B VSS 5f
.ends chain
.subckt split A B VSS
XR1 A N1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR2 B N2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends split
