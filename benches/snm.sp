* Odiram bitcell butterfly with the read port active

VDD VDD 0 {vdd}
VWL WL 0 {vdd}
VWR WR 0 {vdd}
VWZ WZ 0 0
* bitline held at VSS, the level at the start of a read, which pulls QB hardest
VBL BL 0 0

XCELL BL WL WZ WR VDD 0 bitcell

* each storage node is forced in turn through a switched resistor
VSWEEP SWEEP 0 0
EQ FORCE_Q 0 SWEEP 0 1
RQ FORCE_Q xcell.q 1e15
EQB FORCE_QB 0 SWEEP 0 1
RQB FORCE_QB xcell.qb 1e15

* gmin lowered because the low node is held only by picoamp leakage
.option gmin=1e-15

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"
alter rq 1
dc vsweep 0 $top 0.0025
wrdata butterfly_qb_of_q.txt v(xcell.qb)
alter rq 1e15
alter rqb 1
dc vsweep 0 $top 0.0025
wrdata butterfly_q_of_qb.txt v(xcell.q)
.endc

.end
