* test cell with distinct sizes on every device
.subckt bitcell BL WL WZ WR VDD VSS
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.41 l=1.1
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2
XMN1 Q WZ X VSS sky130_fd_pr__nfet_01v8_lvt w=0.43 l=1.3
XMN2 QB WR X VSS sky130_fd_pr__nfet_01v8_lvt w=0.44 l=1.4
XMN3 X WL BL VSS sky130_fd_pr__nfet_01v8_lvt w=0.45 l=1.5
.ends bitcell
