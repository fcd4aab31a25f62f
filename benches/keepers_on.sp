* Odiram keepers-on bench: one column written both ways and read back with the keepers enabled

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* clock at 50 MHz rising at 2.1 ns + n x 20 ns; write 1, read, write 0, read
VCLK CLK_SRC 0 PULSE(0 {vdd} 2.1n 100p 100p 9.9n 20n)
VRST_N RST_N_SRC 0 PWL(0 0 1n 0 1.1n {vdd})
VWE WE_SRC 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
VD D_SRC 0 PWL(0 {vdd} 35n {vdd} 35.1n 0)
VKEEP KEEP_SRC 0 {vdd}
XBCLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_4
XBRST_N RST_N_SRC 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
XBWE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
XBD D_SRC 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
* keep_en as the calibration gives it once the warning is high
XBKEEP KEEP_SRC 0 0 VDD VDD KEEP_EN sky130_fd_sc_hd__buf_2

* control logic: access strobes, keeper gate, data and output registers
* Its time-out input is held low: every access ends at the CLK fall, before the timer would.
XCTRL CLK RST_N VDD WE 0 0 0 0 D0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 KEEP_EN 0 AQ0 AQ1 AQ2 AQ3 ACC_RD ACC_WR KEEP_N DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD 0 odiram_ctrl

* row 0, phase and precharge drivers, stand-ins for rowdec, timed from each rising clock edge
* (PRE released 0.65 ns and WL 0.9 ns after it, after KEEP_N as in the macro, phase A 4 ns, the
* access ending at the falling edge, precharge 1 ns later)
VWL WL_SRC 0 PWL(0 0 3.0n 0 3.1n {vdd} 15n {vdd} 15.1n 0 23.0n 0 23.1n {vdd} 35n {vdd} 35.1n 0 43.0n 0 43.1n {vdd} 55n {vdd} 55.1n 0 63.0n 0 63.1n {vdd} 75n {vdd} 75.1n 0)
VWZ WZ_SRC 0 PWL(0 0 3.0n 0 3.1n {vdd} 7.0n {vdd} 7.1n 0 43.0n 0 43.1n {vdd} 47.0n {vdd} 47.1n 0)
VPHB PHB_SRC 0 PWL(0 0 7.1n 0 7.2n {vdd} 12.1n {vdd} 12.2n 0 47.1n 0 47.2n {vdd} 52.1n {vdd} 52.2n 0)
VWR WR_SRC 0 PWL(0 0 7.2n 0 7.3n {vdd} 12.0n {vdd} 12.1n 0 23.0n 0 23.1n {vdd} 32.0n {vdd} 32.1n 0 47.2n 0 47.3n {vdd} 52.0n {vdd} 52.1n 0 63.0n 0 63.1n {vdd} 72.0n {vdd} 72.1n 0)
VPRE PRE_SRC 0 PWL(0 {vdd} 2.75n {vdd} 2.85n 0 13n 0 13.1n {vdd} 22.75n {vdd} 22.85n 0 33n 0 33.1n {vdd} 42.75n {vdd} 42.85n 0 53n 0 53.1n {vdd} 62.75n {vdd} 62.85n 0 73n 0 73.1n {vdd})
XBWL WL_SRC 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_4
XBWZ WZ_SRC 0 0 VDD VDD WZ0 sky130_fd_sc_hd__buf_4
XBWR WR_SRC 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_4
XBPHB PHB_SRC 0 0 VDD VDD PHB sky130_fd_sc_hd__buf_4
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4
* replica row, as rowdec raises it in reads while the keepers are armed
VWLR WLR_SRC 0 PWL(0 0 23.0n 0 23.1n {vdd} 32.0n {vdd} 32.1n 0 63.0n 0 63.1n {vdd} 72.0n {vdd} 72.1n 0)
XBWLR WLR_SRC 0 0 VDD VDD WLR sky130_fd_sc_hd__buf_4
XBWRR WLR_SRC 0 0 VDD VDD WRR sky130_fd_sc_hd__buf_4

* wire estimate, row 0 lines over 96 um, PHB and PRE across 16 columns
CWL0 WL0 0 14.4f
CWR0 WR0 0 14.4f
CWZ0 WZ0 0 14.4f
CPHB PHB 0 60f
CPRE PRE 0 30f
CFIRE_B FIRE_B 0 15f $ wire estimate
* wire estimate, KEEP_N and ACC_WR across 16 columns
CKEEP_N KEEP_N 0 20f
CACC_WR ACC_WR 0 20f

* the tested cell and 15 others holding alternating data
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

XCOL BL PRE KEEP_N FIRE_B VREFK RD VDD 0 column
XWDRV BL DQ0 ACC_WR PHB VDD 0 wdrv
* wire estimate, RD to the output register
CRD RD 0 5f

* replica bitline and reference
XSTB WLR WRR PRE FIRE_B VDD 0 strobe
XREF VDD VREFK VDD 0 senseref

* the keepers of the other 15 columns, as load on KEEP_N, FIRE_B and VREFK
XKLOAD1 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD2 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD3 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD4 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD5 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD6 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD7 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD8 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD9 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD10 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD11 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD12 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD13 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD14 0 FIRE_B VREFK KEEP_N VDD 0 keeper
XKLOAD15 0 FIRE_B VREFK KEEP_N VDD 0 keeper

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(VDD) v(CLK) v(BL) v(RD) v(DOUT0) v(KEEP_N) v(FIRE_B) v(xcell0.q)
.save v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q)
* KLU gives the default solver's answer in three quarters of the time here
.options klu
* A 100 ps ceiling: a third less CPU than 50 ps, with the stored 1's RD within 0.4 mV and
* KEEP_N's level in the read within 4 mV (ff)
.tran 10p 82n 0 100p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
* a measure that fails keeps its old value, so each starts at -999
let out_one = -999
let out_zero = -999
let keep_n_read = -999
let rd_one = -999
meas tran out_one find v(dout0) at=40n
meas tran out_zero find v(dout0) at=80n
meas tran keep_n_read find v(keep_n) at=23.5n
meas tran rd_one min v(rd) from=23n to=32.1n
if (out_one < -100) | (out_zero < -100)
  let errors = 2
else
  let errors = (out_one lt half) + (out_zero gt half)
end
if keep_n_read < -100
  let enabled = 0
else
  let enabled = keep_n_read lt half
end
* idle cells of the column, checked at the end
let idle_flips = 0
let q1 = -999
meas tran q1 find v(xcell1.q) at=81n
let idle_flips = idle_flips + ((q1 < -100) | not (q1 gt half))
let q2 = -999
meas tran q2 find v(xcell2.q) at=81n
let idle_flips = idle_flips + ((q2 < -100) | not (q2 lt half))
let q3 = -999
meas tran q3 find v(xcell3.q) at=81n
let idle_flips = idle_flips + ((q3 < -100) | not (q3 gt half))
let q4 = -999
meas tran q4 find v(xcell4.q) at=81n
let idle_flips = idle_flips + ((q4 < -100) | not (q4 lt half))
let q5 = -999
meas tran q5 find v(xcell5.q) at=81n
let idle_flips = idle_flips + ((q5 < -100) | not (q5 gt half))
let q6 = -999
meas tran q6 find v(xcell6.q) at=81n
let idle_flips = idle_flips + ((q6 < -100) | not (q6 lt half))
let q7 = -999
meas tran q7 find v(xcell7.q) at=81n
let idle_flips = idle_flips + ((q7 < -100) | not (q7 gt half))
let q8 = -999
meas tran q8 find v(xcell8.q) at=81n
let idle_flips = idle_flips + ((q8 < -100) | not (q8 lt half))
let q9 = -999
meas tran q9 find v(xcell9.q) at=81n
let idle_flips = idle_flips + ((q9 < -100) | not (q9 gt half))
let q10 = -999
meas tran q10 find v(xcell10.q) at=81n
let idle_flips = idle_flips + ((q10 < -100) | not (q10 lt half))
let q11 = -999
meas tran q11 find v(xcell11.q) at=81n
let idle_flips = idle_flips + ((q11 < -100) | not (q11 gt half))
let q12 = -999
meas tran q12 find v(xcell12.q) at=81n
let idle_flips = idle_flips + ((q12 < -100) | not (q12 lt half))
let q13 = -999
meas tran q13 find v(xcell13.q) at=81n
let idle_flips = idle_flips + ((q13 < -100) | not (q13 gt half))
let q14 = -999
meas tran q14 find v(xcell14.q) at=81n
let idle_flips = idle_flips + ((q14 < -100) | not (q14 lt half))
let q15 = -999
meas tran q15 find v(xcell15.q) at=81n
let idle_flips = idle_flips + ((q15 < -100) | not (q15 gt half))
echo "errors = $&errors"
echo "keepers_enabled = $&enabled"
echo "rd_one_min_v = $&rd_one"
echo "idle_flips = $&idle_flips"
.endc

.end
