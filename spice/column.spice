* Odiram column: precharge, read inverter and keeper
.subckt column BL PRE KEEP_N FIRE_B VREF RD VDD VSS
* precharge to VSS
XMPRE BL PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* read inverter, skewed low because the bitline stops a threshold under VDD
XMRN RD BL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP RD BL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeep BL FIRE_B VREF KEEP_N VDD VSS keeper
.ends column
