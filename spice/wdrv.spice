* Odiram write driver
.subckt wdrv BL D ACC_WR PHB VDD VSS
* DRIVE_N is not(D xor PHB), so BL follows D in phase A and not D in phase B
xsel D PHB VSS VSS VDD VDD DRIVE_N sky130_fd_sc_hd__xnor2_1
* enable inverter
XMEN ENABLE_N ACC_WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEP ENABLE_N ACC_WR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* tri-state output stage
XMUP UP ENABLE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMOP BL DRIVE_N UP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMON BL DRIVE_N DOWN VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMDN DOWN ACC_WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends wdrv
