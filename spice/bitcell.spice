* Odiram 5T loadless bitcell
.subckt bitcell BL WL WZ WR VDD VSS
* latch, MP1 long for low leakage against the MN1 sink
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MP2 sources the read current, so it is wider and shorter than MP1
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
* MN1 is wide so that its leakage holds a stored 0 against the GIDL of MP1
XMN1 Q WZ X VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MN2 is kept short. A long MN2 (3 to 5 um) gives a static read ratio, but its
* gate charge lifts a floating bitline by 0.2 to 0.3 V when a stored 1 is read
* and the read of a stored 0 takes over 4 ns at fs.
XMN2 QB WR X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MN3 at twice the minimum width balances read current against bitline junction load
XMN3 X WL BL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends bitcell
