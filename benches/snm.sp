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
RQ FORCE_Q xcell.q 1
VRAMP RAMP 0 PWL(0 0 1000 {vdd})
RQB RAMP xcell.qb 1e18

* gmin lowered because the low node is held only by femtoamp leakage
.option gmin=1e-15

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"
dc vsweep 0 $top 0.0025
wrdata butterfly_qb_of_q.txt v(xcell.qb)

* Q is held only by leakage and its curve is nearly vertical at the trip, where
* a DC sweep fails and falls back to a transient op. QB is ramped over 1000 s
* instead, against a Q time constant of tens of ms at ss and 0 C, so Q lags by
* well under a millivolt of QB.
alter rq 1e18
alter rqb 1
tran 0.5 1000 0 2.5
let qb_in = v(xcell.qb)
let q_out = v(xcell.q)
setscale qb_in
wrdata butterfly_q_of_qb.txt q_out
.endc

.end
