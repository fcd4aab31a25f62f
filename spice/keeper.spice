* Odiram bitline keeper with its own sense stage
.subckt keeper BL KEEP_N VDD VSS
* ratioed sense stage with an always-on weak load, so only the nfet gate loads
* BL and the trip sits near the lvt threshold. It draws current only while BL
* is high during a read.
XMSN SENSE BL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
* series pull-up, enabled from above and triggered from below
XMKU MID KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMKL BL SENSE MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends keeper
