* Odiram write driver
.subckt wdrv BL D ACC_WR PHB VDD VSS
* BL follows D in phase A. In phase B a written 1 pulls BL to VSS, while a written 0
* leaves it floating, so that the cell raises it only as far as in a read.
* The gates are minimum size, because each drives one gate of the output stage and
* every write swings PHB into all sixteen columns.
* complements
XMDIN D_N D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDIP D_N D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBIN PHB_N PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBIP PHB_N PHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PULL_UP_N, low for a 1 in phase A
XMUN1 PULL_UP_N D UN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUN2 UN PHB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUP1 PULL_UP_N D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUP2 PULL_UP_N PHB_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PULL_DOWN, high for a 0 in phase A and a 1 in phase B
XMDN1 PULL_DOWN D DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN2 DA PHB_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN3 PULL_DOWN D_N DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN4 DB PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP1 PULL_DOWN D PA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP2 PULL_DOWN PHB_N PA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP3 PA D_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP4 PA PHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* enable inverter
XMEN ENABLE_N ACC_WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP ENABLE_N ACC_WR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* tri-state output stage
XMUP UP ENABLE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMOP BL PULL_UP_N UP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMON BL PULL_DOWN DOWN VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMDN DOWN ACC_WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends wdrv
