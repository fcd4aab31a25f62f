* Odiram 5T loadless bitcell
.subckt bitcell BL WL WZ WR VDD VSS
* latch, MP1 long for low leakage against the MN1 sink
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MP2 holds QB near VDD while MN2 and MN3 pull it towards a bitline at VSS, so it
* is wide. At 0.4 um its off current at 85 C stays under MN2's sink, where 0.18 um
* leaks a thousand times more. Two fingers share the QB drain, because the drain's
* field-edge sidewall otherwise leaks more than the channel into a stored 1's QB.
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* MN1 is wide to hold a stored 0 and long to cut its drain-induced leakage into X
* from a stored 1, which starved MN2's sink at 0.15 um
XMN1 Q WZ X VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MN2 is long to keep the read current under MP2's reach. Its off current is a stored 1's
* only sink at fs, so its area is set by that current's spread over mismatch: 0.5/0.84
* keeps the ratio of 0.42/0.7 with 43% more area.
XMN2 QB WR X VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.84 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MN3 is wide so that X stays low, both in a read and in hold, with the BL strip
* shared between its two fingers
XMN3 X WL BL VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 nf=2 ad=0.731 as=0.365 pd=6.2 ps=3.1
.ends bitcell
