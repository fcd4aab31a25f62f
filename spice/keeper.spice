* Odiram bitline keeper with its own sense stage
.subckt keeper BL PRE KEEP_N VDD VSS

* precharge of the sense node
XMIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP SENSE PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SENSE floats high during an access and only BL discharges it. Without a load
* to fight, the lvt gate is the only load on BL and the keeper's gate the only
* load on SENSE. Wider sense devices lift BL of a stored 1 through the keeper.
XMSN SENSE BL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* series pull-up, enabled from above and triggered from below
* MKU is wide so that MID stays near VDD when MKL turns on. A wider MKL loads
* SENSE and fires later.
XMKU MID KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKL BL SENSE MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends keeper
