* Odiram read-hold bench: one word holding 0 read on every cycle for 4 us
* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* row 0 read every cycle with the row decoder's timing: WL and WR rise together,
* WR falls at the end of the access, precharge starts 1 ns later with WL still high,
* and WL falls 2 ns after that
VWL WL_SRC 0 PULSE(0 {vdd} 20.6n 0.1n 0.1n 12.3n 20n)
VWR WR_SRC 0 PULSE(0 {vdd} 20.6n 0.1n 0.1n 9.3n 20n)
VPRE PRE_SRC 0 PULSE({vdd} 0 19.9n 0.1n 0.1n 11n 20n)
VIDLE IDLE_SRC 0 0
XBWL WL_SRC 0 0 VDD VDD WL sky130_fd_sc_hd__buf_4
XBWR WR_SRC 0 0 VDD VDD WR sky130_fd_sc_hd__buf_4
XBWZ IDLE_SRC 0 0 VDD VDD WZ sky130_fd_sc_hd__buf_4
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4
XBWLI IDLE_SRC 0 0 VDD VDD WLI sky130_fd_sc_hd__buf_4
XBWZI IDLE_SRC 0 0 VDD VDD WZI sky130_fd_sc_hd__buf_4
XBWRI IDLE_SRC 0 0 VDD VDD WRI sky130_fd_sc_hd__buf_4
XBACC IDLE_SRC 0 0 VDD VDD ACC_WR sky130_fd_sc_hd__buf_2

* row 0 holds 0, the idle rows alternate 1 and 0
XCELL0 BL WL WZ WR VDD 0 bitcell
XCELL1 BL WLI WZI WRI VDD 0 bitcell
XCELL2 BL WLI WZI WRI VDD 0 bitcell
XCELL3 BL WLI WZI WRI VDD 0 bitcell
XCELL4 BL WLI WZI WRI VDD 0 bitcell
XCELL5 BL WLI WZI WRI VDD 0 bitcell
XCELL6 BL WLI WZI WRI VDD 0 bitcell
XCELL7 BL WLI WZI WRI VDD 0 bitcell
XCELL8 BL WLI WZI WRI VDD 0 bitcell
XCELL9 BL WLI WZI WRI VDD 0 bitcell
XCELL10 BL WLI WZI WRI VDD 0 bitcell
XCELL11 BL WLI WZI WRI VDD 0 bitcell
XCELL12 BL WLI WZI WRI VDD 0 bitcell
XCELL13 BL WLI WZI WRI VDD 0 bitcell
XCELL14 BL WLI WZI WRI VDD 0 bitcell
XCELL15 BL WLI WZI WRI VDD 0 bitcell
* wire estimate, bitline over 80 um
CBL BL 0 12f
* wire estimate, row lines over 96 um
CWL WL 0 14.4f
CWR WR 0 14.4f
CWZ WZ 0 14.4f

XCOL BL PRE VDD VDD VREFK RD VDD 0 column
XREF VDD VREFK VDD 0 senseref
XWDRV BL 0 ACC_WR 0 VDD 0 wdrv
XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1
* wire estimate, RD to the output register
CRD RD 0 5f

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(VDD) v(RD) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)
.tran 1n 4u

.control
set num_threads=1
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let flips = 0
let flips = flips + (v(xcell0.q)[last] gt half)
let flips = flips + (v(xcell1.q)[last] lt half)
let flips = flips + (v(xcell2.q)[last] gt half)
let flips = flips + (v(xcell3.q)[last] lt half)
let flips = flips + (v(xcell4.q)[last] gt half)
let flips = flips + (v(xcell5.q)[last] lt half)
let flips = flips + (v(xcell6.q)[last] gt half)
let flips = flips + (v(xcell7.q)[last] lt half)
let flips = flips + (v(xcell8.q)[last] gt half)
let flips = flips + (v(xcell9.q)[last] lt half)
let flips = flips + (v(xcell10.q)[last] gt half)
let flips = flips + (v(xcell11.q)[last] lt half)
let flips = flips + (v(xcell12.q)[last] gt half)
let flips = flips + (v(xcell13.q)[last] lt half)
let flips = flips + (v(xcell14.q)[last] gt half)
let flips = flips + (v(xcell15.q)[last] lt half)
meas tran q_read_max_v max v(xcell0.q) from=3.9u to=4u
meas tran rd_low_v min v(rd) from=3.98u to=3.99u
echo "flips = $&flips"
.endc

.end
