* Odiram write bench: one cell written 0 to 1, then 1 to 0, through the write driver

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice

VDD VDD 0 {vdd}

* row 0, phase and precharge drivers, stand-ins for rowdec
* phase A runs from WL rise to WZ fall and phase B from WR rise to WR fall, 2.5 ns each
VWL WL_SRC 0 PWL(0 0 3.0n 0 3.1n {vdd} 11.2n {vdd} 11.3n 0 23.0n 0 23.1n {vdd} 31.2n {vdd} 31.3n 0)
VWZ WZ_SRC 0 PWL(0 0 3.0n 0 3.1n {vdd} 5.5n {vdd} 5.6n 0 23.0n 0 23.1n {vdd} 25.5n {vdd} 25.6n 0)
VPHB PHB_SRC 0 PWL(0 0 5.6n 0 5.7n {vdd} 8.3n {vdd} 8.4n 0 25.6n 0 25.7n {vdd} 28.3n {vdd} 28.4n 0)
VWR WR_SRC 0 PWL(0 0 5.7n 0 5.8n {vdd} 8.2n {vdd} 8.3n 0 25.7n 0 25.8n {vdd} 28.2n {vdd} 28.3n 0)
VPRE PRE_SRC 0 PWL(0 {vdd} 2.1n {vdd} 2.2n 0 9.2n 0 9.3n {vdd} 22.1n {vdd} 22.2n 0 29.2n 0 29.3n {vdd})
XBWL WL_SRC 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_4
XBWZ WZ_SRC 0 0 VDD VDD WZ0 sky130_fd_sc_hd__buf_4
XBWR WR_SRC 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_4
XBPHB PHB_SRC 0 0 VDD VDD PHB sky130_fd_sc_hd__buf_4
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4

* write enable and data, stand-ins for the control logic
VACC ACC_SRC 0 PWL(0 0 2.1n 0 2.2n {vdd} 8.2n {vdd} 8.3n 0 22.1n 0 22.2n {vdd} 28.2n {vdd} 28.3n 0)
VD D_SRC 0 PWL(0 0 2.1n 0 2.2n {vdd} 22.1n {vdd} 22.2n 0)
XBACC ACC_SRC 0 0 VDD VDD ACC_WR sky130_fd_sc_hd__buf_2
XBD D_SRC 0 0 VDD VDD D sky130_fd_sc_hd__buf_2

* wire estimate, row 0 lines over 96 um, and PHB and PRE across 16 columns
CWL0 WL0 0 14.4f
CWR0 WR0 0 14.4f
CWZ0 WZ0 0 14.4f
CPHB PHB 0 60f
CPRE PRE 0 30f

* the written cell and 15 others holding alternating data
XCELL0 BL WL0 WZ0 WR0 VDD 0 bitcell
XCELL1 BL 0 0 0 VDD 0 bitcell
XCELL2 BL 0 0 0 VDD 0 bitcell
XCELL3 BL 0 0 0 VDD 0 bitcell
XCELL4 BL 0 0 0 VDD 0 bitcell
XCELL5 BL 0 0 0 VDD 0 bitcell
XCELL6 BL 0 0 0 VDD 0 bitcell
XCELL7 BL 0 0 0 VDD 0 bitcell
XCELL8 BL 0 0 0 VDD 0 bitcell
XCELL9 BL 0 0 0 VDD 0 bitcell
XCELL10 BL 0 0 0 VDD 0 bitcell
XCELL11 BL 0 0 0 VDD 0 bitcell
XCELL12 BL 0 0 0 VDD 0 bitcell
XCELL13 BL 0 0 0 VDD 0 bitcell
XCELL14 BL 0 0 0 VDD 0 bitcell
XCELL15 BL 0 0 0 VDD 0 bitcell
* wire estimate, bitline over 80 um
CBL BL 0 12f

* row 0 in the other 15 columns, as gate load on the row lines
XLOAD1 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD2 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD3 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD4 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD5 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD6 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD7 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD8 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD9 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD10 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD11 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD12 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD13 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD14 0 WL0 WZ0 WR0 VDD 0 bitcell
XLOAD15 0 WL0 WZ0 WR0 VDD 0 bitcell

XCOL BL PRE VDD VDD VREFK RD VDD 0 column
XREF VDD VREFK VDD 0 senseref
XWDRV BL D ACC_WR PHB VDD 0 wdrv
XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1
CRD RD 0 5f

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(VDD) v(BL) v(WZ0) v(xcell0.q) v(xcell0.qb)
* Gear with a 50 ps ceiling matched the old 5 ps trapezoidal run within 1 mV on Q
* and 2 ps on the bitline edges (ten samples at fs), in a quarter of the time. A 100 ps
* ceiling under KLU gave Q within 0.2 mV and the edges within 2 ps of it (two samples at
* fs), in 30% less time.
.option method=gear
.options klu
.tran 100p 40n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let high_leave = 0.9 * v(vdd)[0]
let low_leave = 0.1 * v(vdd)[0]
* a measure that fails keeps its old value, so each starts at -999
let q_one = -999
let q_zero = -999
let wz_one = -999
let wz_zero = -999
meas tran q_one find v(xcell0.q) at=20n
meas tran q_zero find v(xcell0.q) at=40n
meas tran t_leave_one when v(bl)=high_leave fall=1 from=5n
meas tran t_leave_zero when v(bl)=low_leave rise=1 from=25n
meas tran wz_one find v(wz0) when v(bl)=high_leave fall=1 from=5n
meas tran wz_zero find v(wz0) when v(bl)=low_leave rise=1 from=25n
if (q_one < -100) | (q_zero < -100)
  let fails = 2
else
  let fails = (q_one lt half) + (q_zero gt half)
end
if (wz_one < -100) | (wz_zero < -100)
  let wz_worst = 999
else
  let wz_worst = wz_one
  if wz_zero > wz_one
    let wz_worst = wz_zero
  end
end
echo "write_fails = $&fails"
echo "wz_at_phb_v = $&wz_worst"
echo "q_after_one_v = $&q_one"
echo "q_after_zero_v = $&q_zero"
.endc

.end
