* Odiram hold with mismatch: a column holding both values, and the sink against the pull-up

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice

VDD VDD 0 {vdd}

* precharge on and every row line low, one stand-in driver for each line type
VPRE PRE_SRC 0 {vdd}
VROW ROW_SRC 0 0
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4
XBWL ROW_SRC 0 0 VDD VDD WL sky130_fd_sc_hd__buf_4
XBWZ ROW_SRC 0 0 VDD VDD WZ sky130_fd_sc_hd__buf_4
XBWR ROW_SRC 0 0 VDD VDD WR sky130_fd_sc_hd__buf_4
XBACC ROW_SRC 0 0 VDD VDD ACC_WR sky130_fd_sc_hd__buf_2

* even rows hold 0 and odd rows hold 1
XCELL0 BL WL WZ WR VDD 0 bitcell
XCELL1 BL WL WZ WR VDD 0 bitcell
XCELL2 BL WL WZ WR VDD 0 bitcell
XCELL3 BL WL WZ WR VDD 0 bitcell
XCELL4 BL WL WZ WR VDD 0 bitcell
XCELL5 BL WL WZ WR VDD 0 bitcell
XCELL6 BL WL WZ WR VDD 0 bitcell
XCELL7 BL WL WZ WR VDD 0 bitcell
XCELL8 BL WL WZ WR VDD 0 bitcell
XCELL9 BL WL WZ WR VDD 0 bitcell
XCELL10 BL WL WZ WR VDD 0 bitcell
XCELL11 BL WL WZ WR VDD 0 bitcell
XCELL12 BL WL WZ WR VDD 0 bitcell
XCELL13 BL WL WZ WR VDD 0 bitcell
XCELL14 BL WL WZ WR VDD 0 bitcell
XCELL15 BL WL WZ WR VDD 0 bitcell
* wire estimate, bitline over 80 um
CBL BL 0 12f

XCOL BL PRE VDD VDD VREFK RD VDD 0 column
XREF VDD VREFK VDD 0 senseref
XWDRV BL 0 ACC_WR 0 VDD 0 wdrv
XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1
CRD RD 0 5f

* static cells, the low node forced to half the supply and the high node to VDD, X free.
* The cell holds if its access nfet sinks more there than every other device sources.
XONE 0 0 0 0 VDD 0 bitcell
VONE_Q xone.q 0 {vdd}
VONE_QB xone.qb 0 {vdd/2}
XZERO 0 0 0 0 VDD 0 bitcell
VZERO_Q xzero.q 0 {vdd/2}
VZERO_QB xzero.qb 0 {vdd}

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

* the low nodes rest on femtoamp currents
.option gmin=1e-15

.save v(VDD) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)
.save @m.xone.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xzero.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] i(vone_qb) i(vzero_q)
.tran 50n 10u 0 50n

.control
set num_threads=1
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let flips = 0
let low_worst = 0
let high_worst = v(vdd)[last]
let flips = flips + (v(xcell0.q)[last] gt half)
if v(xcell0.q)[last] > low_worst
  let low_worst = v(xcell0.q)[last]
end
let flips = flips + (v(xcell1.q)[last] lt half)
if v(xcell1.q)[last] < high_worst
  let high_worst = v(xcell1.q)[last]
end
let flips = flips + (v(xcell2.q)[last] gt half)
if v(xcell2.q)[last] > low_worst
  let low_worst = v(xcell2.q)[last]
end
let flips = flips + (v(xcell3.q)[last] lt half)
if v(xcell3.q)[last] < high_worst
  let high_worst = v(xcell3.q)[last]
end
let flips = flips + (v(xcell4.q)[last] gt half)
if v(xcell4.q)[last] > low_worst
  let low_worst = v(xcell4.q)[last]
end
let flips = flips + (v(xcell5.q)[last] lt half)
if v(xcell5.q)[last] < high_worst
  let high_worst = v(xcell5.q)[last]
end
let flips = flips + (v(xcell6.q)[last] gt half)
if v(xcell6.q)[last] > low_worst
  let low_worst = v(xcell6.q)[last]
end
let flips = flips + (v(xcell7.q)[last] lt half)
if v(xcell7.q)[last] < high_worst
  let high_worst = v(xcell7.q)[last]
end
let flips = flips + (v(xcell8.q)[last] gt half)
if v(xcell8.q)[last] > low_worst
  let low_worst = v(xcell8.q)[last]
end
let flips = flips + (v(xcell9.q)[last] lt half)
if v(xcell9.q)[last] < high_worst
  let high_worst = v(xcell9.q)[last]
end
let flips = flips + (v(xcell10.q)[last] gt half)
if v(xcell10.q)[last] > low_worst
  let low_worst = v(xcell10.q)[last]
end
let flips = flips + (v(xcell11.q)[last] lt half)
if v(xcell11.q)[last] < high_worst
  let high_worst = v(xcell11.q)[last]
end
let flips = flips + (v(xcell12.q)[last] gt half)
if v(xcell12.q)[last] > low_worst
  let low_worst = v(xcell12.q)[last]
end
let flips = flips + (v(xcell13.q)[last] lt half)
if v(xcell13.q)[last] < high_worst
  let high_worst = v(xcell13.q)[last]
end
let flips = flips + (v(xcell14.q)[last] gt half)
if v(xcell14.q)[last] > low_worst
  let low_worst = v(xcell14.q)[last]
end
let flips = flips + (v(xcell15.q)[last] lt half)
if v(xcell15.q)[last] < high_worst
  let high_worst = v(xcell15.q)[last]
end

* each access nfet's channel current, and what the rest of the cell drives into the
* node, its sink less the current that the forcing source takes up
let sink_one = @m.xone.xmn2.msky130_fd_pr__nfet_01v8_lvt[id][last]
let sink_zero = @m.xzero.xmn1.msky130_fd_pr__nfet_01v8_lvt[id][last]
let pullup_one = sink_one + i(vone_qb)[last]
let pullup_zero = sink_zero + i(vzero_q)[last]
let margin_one = (sink_one - pullup_one) * 1e12
let margin_zero = (sink_zero - pullup_zero) * 1e12
let margin = margin_one
if margin_zero < margin_one
  let margin = margin_zero
end
let sink_one_pa = sink_one * 1e12
let sink_zero_pa = sink_zero * 1e12
let pullup_one_pa = pullup_one * 1e12
let pullup_zero_pa = pullup_zero * 1e12
echo "flips = $&flips"
echo "q_low_worst_v = $&low_worst"
echo "q_high_worst_v = $&high_worst"
echo "sink_one_pa = $&sink_one_pa"
echo "pullup_one_pa = $&pullup_one_pa"
echo "sink_zero_pa = $&sink_zero_pa"
echo "pullup_zero_pa = $&pullup_zero_pa"
echo "sink_margin_pa = $&margin"
.endc

.end
