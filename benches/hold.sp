* Odiram hold bench: two columns holding both values with the clock stopped low and high

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* clock stopped low: precharge on and every row line low, one stand-in driver for each line type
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
XWDRV BL 0 ACC_WR 0 VDD 0 wdrv
XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1
CRD RD 0 5f

* clock stopped high in a read of row 5, keepers enabled
VCLK CLK_SRC 0 PWL(0n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 48n {vdd} 48.2n {vdd} 48.4n {vdd} 48.6n {vdd} 48.8n {vdd} 49n {vdd} 49.2n {vdd} 49.4n {vdd} 49.6n {vdd} 49.8n {vdd} 50n {vdd} 50.2n {vdd} 50.4n {vdd} 50.6n {vdd} 50.8n {vdd} 51n {vdd} 51.2n {vdd} 51.4n {vdd} 51.6n {vdd} 51.8n {vdd} 52n {vdd} 52.2n {vdd} 52.4n {vdd} 52.6n {vdd} 52.8n {vdd} 53n {vdd} 53.2n {vdd} 53.4n {vdd} 53.6n {vdd} 53.8n {vdd} 54n {vdd} 54.2n {vdd} 54.4n {vdd} 54.6n {vdd} 54.8n {vdd} 55n {vdd} 55.2n {vdd} 55.4n {vdd} 55.6n {vdd} 55.8n {vdd} 56n {vdd} 56.2n {vdd} 56.4n {vdd} 56.6n {vdd} 56.8n {vdd} 57n {vdd} 57.2n {vdd} 57.4n {vdd} 57.6n {vdd} 57.8n {vdd} 58n {vdd} 58.2n {vdd} 58.4n {vdd} 58.6n {vdd} 58.8n {vdd} 59n {vdd} 59.2n {vdd} 59.4n {vdd} 59.6n {vdd} 59.8n {vdd} 60n {vdd} 60.2n {vdd} 60.4n {vdd} 60.6n {vdd} 60.8n {vdd} 61n {vdd} 61.2n {vdd} 61.4n {vdd} 61.6n {vdd} 61.8n {vdd} 62n {vdd} 62.2n {vdd} 62.4n {vdd} 62.6n {vdd} 62.8n {vdd} 63n {vdd} 63.2n {vdd} 63.4n {vdd} 63.6n {vdd} 63.8n {vdd} 64n {vdd} 64.2n {vdd} 64.4n {vdd} 64.6n {vdd} 64.8n {vdd} 65n {vdd} 65.2n {vdd} 65.4n {vdd} 65.6n {vdd} 65.8n {vdd} 66n {vdd} 66.2n {vdd} 66.4n {vdd} 66.6n {vdd} 66.8n {vdd} 67n {vdd} 67.2n {vdd} 67.4n {vdd} 67.6n {vdd} 67.8n {vdd} 68n {vdd} 68.2n {vdd} 68.4n {vdd} 68.6n {vdd} 68.8n {vdd} 69n {vdd} 69.2n {vdd} 69.4n {vdd} 69.6n {vdd} 69.8n {vdd} 70n {vdd} 70.2n {vdd} 70.4n {vdd} 70.6n {vdd} 70.8n {vdd} 71n {vdd} 71.2n {vdd} 71.4n {vdd} 71.6n {vdd} 71.8n {vdd} 72n {vdd} 72.2n {vdd} 72.4n {vdd} 72.6n {vdd} 72.8n {vdd} 73n {vdd} 73.2n {vdd} 73.4n {vdd} 73.6n {vdd} 73.8n {vdd} 74n {vdd} 74.2n {vdd} 74.4n {vdd} 74.6n {vdd} 74.8n {vdd} 75n {vdd} 75.2n {vdd} 75.4n {vdd} 75.6n {vdd} 75.8n {vdd} 76n {vdd})
VRST_N RST_N_SRC 0 PWL(0n 0 12n 0 12.1n {vdd})
VCS CS_SRC 0 PWL(0n 0 15n 0 15.1n {vdd})
VWE WE_SRC 0 0
VKEEP KEEP_SRC 0 {vdd}
VA0 A0_SRC 0 PWL(0n 0 15n 0 15.1n {vdd})
VA1 A1_SRC 0 PWL(0n 0)
VA2 A2_SRC 0 PWL(0n 0 15n 0 15.1n {vdd})
VA3 A3_SRC 0 PWL(0n 0)
XBCLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_4
XBRST_N RST_N_SRC 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
XBCS CS_SRC 0 0 VDD VDD CS sky130_fd_sc_hd__buf_2
XBWE WE_SRC 0 0 VDD VDD WE sky130_fd_sc_hd__buf_2
XBA0 A0_SRC 0 0 VDD VDD A0 sky130_fd_sc_hd__buf_2
XBA1 A1_SRC 0 0 VDD VDD A1 sky130_fd_sc_hd__buf_2
XBA2 A2_SRC 0 0 VDD VDD A2 sky130_fd_sc_hd__buf_2
XBA3 A3_SRC 0 0 VDD VDD A3 sky130_fd_sc_hd__buf_2
XBKEEP KEEP_SRC 0 0 VDD VDD KEEP_EN sky130_fd_sc_hd__buf_2

* control logic, access timer, row decoder and the keepers' replica bitline and reference
XCTRL CLK RST_N CS WE A0 A1 A2 A3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RDA RDB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 KEEP_EN TIMEOUT AQ0 AQ1 AQ2 AQ3 ACC_RD ACC_WR KEEP_N DQA DQB DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 DOUTA DOUTB DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD 0 odiram_ctrl
XTIM CLK TIMEOUT VDD 0 timer
XROW AQ0 AQ1 AQ2 AQ3 ACC_RD ACC_WR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WZ0 WZ1 WZ2 WZ3 WZ4 WZ5 WZ6 WZ7 WZ8 WZ9 WZ10 WZ11 WZ12 WZ13 WZ14 WZ15 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15 KEEP_N WLR WRR PHB PRES VDD 0 rowdec
XSTB WLR WRR PRES FIRE_B VDD 0 strobe
XREF VDD VREFK VDD 0 senseref
XLDA DOUTA 0 0 VDD VDD DOUTA_B sky130_fd_sc_hd__inv_1
XLDB DOUTB 0 0 VDD VDD DOUTB_B sky130_fd_sc_hd__inv_1

* column A
XSA0 BLA WL0 WZ0 WR0 VDD 0 bitcell
XSA1 BLA WL1 WZ1 WR1 VDD 0 bitcell
XSA2 BLA WL2 WZ2 WR2 VDD 0 bitcell
XSA3 BLA WL3 WZ3 WR3 VDD 0 bitcell
XSA4 BLA WL4 WZ4 WR4 VDD 0 bitcell
XSA5 BLA WL5 WZ5 WR5 VDD 0 bitcell
XSA6 BLA WL6 WZ6 WR6 VDD 0 bitcell
XSA7 BLA WL7 WZ7 WR7 VDD 0 bitcell
XSA8 BLA WL8 WZ8 WR8 VDD 0 bitcell
XSA9 BLA WL9 WZ9 WR9 VDD 0 bitcell
XSA10 BLA WL10 WZ10 WR10 VDD 0 bitcell
XSA11 BLA WL11 WZ11 WR11 VDD 0 bitcell
XSA12 BLA WL12 WZ12 WR12 VDD 0 bitcell
XSA13 BLA WL13 WZ13 WR13 VDD 0 bitcell
XSA14 BLA WL14 WZ14 WR14 VDD 0 bitcell
XSA15 BLA WL15 WZ15 WR15 VDD 0 bitcell
CBLA BLA 0 12f $ wire estimate
XCOLA BLA PRES KEEP_N FIRE_B VREFK RDA VDD 0 column
XWDRVA BLA DQA ACC_WR PHB VDD 0 wdrv
CRDA RDA 0 5f $ wire estimate

* column B
XSB0 BLB WL0 WZ0 WR0 VDD 0 bitcell
XSB1 BLB WL1 WZ1 WR1 VDD 0 bitcell
XSB2 BLB WL2 WZ2 WR2 VDD 0 bitcell
XSB3 BLB WL3 WZ3 WR3 VDD 0 bitcell
XSB4 BLB WL4 WZ4 WR4 VDD 0 bitcell
XSB5 BLB WL5 WZ5 WR5 VDD 0 bitcell
XSB6 BLB WL6 WZ6 WR6 VDD 0 bitcell
XSB7 BLB WL7 WZ7 WR7 VDD 0 bitcell
XSB8 BLB WL8 WZ8 WR8 VDD 0 bitcell
XSB9 BLB WL9 WZ9 WR9 VDD 0 bitcell
XSB10 BLB WL10 WZ10 WR10 VDD 0 bitcell
XSB11 BLB WL11 WZ11 WR11 VDD 0 bitcell
XSB12 BLB WL12 WZ12 WR12 VDD 0 bitcell
XSB13 BLB WL13 WZ13 WR13 VDD 0 bitcell
XSB14 BLB WL14 WZ14 WR14 VDD 0 bitcell
XSB15 BLB WL15 WZ15 WR15 VDD 0 bitcell
CBLB BLB 0 12f $ wire estimate
XCOLB BLB PRES KEEP_N FIRE_B VREFK RDB VDD 0 column
XWDRVB BLB DQB ACC_WR PHB VDD 0 wdrv
CRDB RDB 0 5f $ wire estimate

* row 5 in the other 14 columns, and the row wires
XLOAD2 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD3 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD4 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD5 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD6 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD7 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD8 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD9 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD10 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD11 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD12 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD13 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD14 0 WL5 WZ5 WR5 VDD 0 bitcell
XLOAD15 0 WL5 WZ5 WR5 VDD 0 bitcell
CWL0 WL0 0 14.4f $ wire estimate
CWL1 WL1 0 14.4f $ wire estimate
CWL2 WL2 0 14.4f $ wire estimate
CWL3 WL3 0 14.4f $ wire estimate
CWL4 WL4 0 14.4f $ wire estimate
CWL5 WL5 0 14.4f $ wire estimate
CWL6 WL6 0 14.4f $ wire estimate
CWL7 WL7 0 14.4f $ wire estimate
CWL8 WL8 0 14.4f $ wire estimate
CWL9 WL9 0 14.4f $ wire estimate
CWL10 WL10 0 14.4f $ wire estimate
CWL11 WL11 0 14.4f $ wire estimate
CWL12 WL12 0 14.4f $ wire estimate
CWL13 WL13 0 14.4f $ wire estimate
CWL14 WL14 0 14.4f $ wire estimate
CWL15 WL15 0 14.4f $ wire estimate
CWZ0 WZ0 0 14.4f $ wire estimate
CWZ1 WZ1 0 14.4f $ wire estimate
CWZ2 WZ2 0 14.4f $ wire estimate
CWZ3 WZ3 0 14.4f $ wire estimate
CWZ4 WZ4 0 14.4f $ wire estimate
CWZ5 WZ5 0 14.4f $ wire estimate
CWZ6 WZ6 0 14.4f $ wire estimate
CWZ7 WZ7 0 14.4f $ wire estimate
CWZ8 WZ8 0 14.4f $ wire estimate
CWZ9 WZ9 0 14.4f $ wire estimate
CWZ10 WZ10 0 14.4f $ wire estimate
CWZ11 WZ11 0 14.4f $ wire estimate
CWZ12 WZ12 0 14.4f $ wire estimate
CWZ13 WZ13 0 14.4f $ wire estimate
CWZ14 WZ14 0 14.4f $ wire estimate
CWZ15 WZ15 0 14.4f $ wire estimate
CWR0 WR0 0 14.4f $ wire estimate
CWR1 WR1 0 14.4f $ wire estimate
CWR2 WR2 0 14.4f $ wire estimate
CWR3 WR3 0 14.4f $ wire estimate
CWR4 WR4 0 14.4f $ wire estimate
CWR5 WR5 0 14.4f $ wire estimate
CWR6 WR6 0 14.4f $ wire estimate
CWR7 WR7 0 14.4f $ wire estimate
CWR8 WR8 0 14.4f $ wire estimate
CWR9 WR9 0 14.4f $ wire estimate
CWR10 WR10 0 14.4f $ wire estimate
CWR11 WR11 0 14.4f $ wire estimate
CWR12 WR12 0 14.4f $ wire estimate
CWR13 WR13 0 14.4f $ wire estimate
CWR14 WR14 0 14.4f $ wire estimate
CWR15 WR15 0 14.4f $ wire estimate
CPRES PRES 0 30f $ wire estimate, with the gates of the other 14 precharge devices
CPHB PHB 0 50f $ wire estimate, with the other 14 write drivers
CACCWR ACC_WR 0 30f $ wire estimate, with the other 14 write drivers
* the other 14 keepers: KEEP_N carries each one's 4 um tail and 2 um upper keeper with about
* 3 fF of the drawn cell's wire, FIRE_B each one's 5.7 um of clock, reset and equaliser
* gates with about 14 fF (the keeper's extracted netlist), 1.8 fF of gate per um
CKEEPN KEEP_N 0 200f $ estimate, with the wire across the columns
CFIRE_B FIRE_B 0 340f $ estimate, with the wire across the columns

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xsa0.q)=0 v(xsa0.qb)={vdd} v(xsa1.q)={vdd} v(xsa1.qb)=0 v(xsa2.q)=0 v(xsa2.qb)={vdd} v(xsa3.q)={vdd} v(xsa3.qb)=0
.ic v(xsa4.q)=0 v(xsa4.qb)={vdd} v(xsa5.q)=0 v(xsa5.qb)={vdd} v(xsa6.q)=0 v(xsa6.qb)={vdd} v(xsa7.q)={vdd} v(xsa7.qb)=0
.ic v(xsa8.q)=0 v(xsa8.qb)={vdd} v(xsa9.q)={vdd} v(xsa9.qb)=0 v(xsa10.q)=0 v(xsa10.qb)={vdd} v(xsa11.q)={vdd} v(xsa11.qb)=0
.ic v(xsa12.q)=0 v(xsa12.qb)={vdd} v(xsa13.q)={vdd} v(xsa13.qb)=0 v(xsa14.q)=0 v(xsa14.qb)={vdd} v(xsa15.q)={vdd} v(xsa15.qb)=0
.ic v(xsb0.q)={vdd} v(xsb0.qb)=0 v(xsb1.q)=0 v(xsb1.qb)={vdd} v(xsb2.q)={vdd} v(xsb2.qb)=0 v(xsb3.q)=0 v(xsb3.qb)={vdd}
.ic v(xsb4.q)={vdd} v(xsb4.qb)=0 v(xsb5.q)={vdd} v(xsb5.qb)=0 v(xsb6.q)={vdd} v(xsb6.qb)=0 v(xsb7.q)=0 v(xsb7.qb)={vdd}
.ic v(xsb8.q)={vdd} v(xsb8.qb)=0 v(xsb9.q)=0 v(xsb9.qb)={vdd} v(xsb10.q)={vdd} v(xsb10.qb)=0 v(xsb11.q)=0 v(xsb11.qb)={vdd}
.ic v(xsb12.q)={vdd} v(xsb12.qb)=0 v(xsb13.q)=0 v(xsb13.qb)={vdd} v(xsb14.q)={vdd} v(xsb14.qb)=0 v(xsb15.q)=0 v(xsb15.qb)={vdd}

.save v(VDD) v(CLK) v(ACC_RD) v(TIMEOUT) v(KEEP_N) v(PRES) v(WL5) v(WR5) v(BLA) v(BLB) v(DOUTA) v(DOUTB) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q) v(xcell14.q) v(xcell15.q) v(xsa0.q) v(xsa1.q) v(xsa2.q) v(xsa3.q) v(xsa4.q) v(xsa5.q) v(xsa6.q) v(xsa7.q) v(xsa8.q) v(xsa9.q) v(xsa10.q) v(xsa11.q) v(xsa12.q) v(xsa13.q) v(xsa14.q) v(xsa15.q) v(xsb0.q) v(xsb1.q) v(xsb2.q) v(xsb3.q) v(xsb4.q) v(xsb5.q) v(xsb6.q) v(xsb7.q) v(xsb8.q) v(xsb9.q) v(xsb10.q) v(xsb11.q) v(xsb12.q) v(xsb13.q) v(xsb14.q) v(xsb15.q)
* Steps of up to 1 us are enough for the slow leakage drift, and keep the logic cheap.
* KLU gives the default solver's answer in two thirds of the time here
.options klu
.tran 100n 100u 0 1u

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
let flips = flips + (v(xsa0.q)[last] gt half)
if v(xsa0.q)[last] > low_worst
  let low_worst = v(xsa0.q)[last]
end
let flips = flips + (v(xsa1.q)[last] lt half)
if v(xsa1.q)[last] < high_worst
  let high_worst = v(xsa1.q)[last]
end
let flips = flips + (v(xsa2.q)[last] gt half)
if v(xsa2.q)[last] > low_worst
  let low_worst = v(xsa2.q)[last]
end
let flips = flips + (v(xsa3.q)[last] lt half)
if v(xsa3.q)[last] < high_worst
  let high_worst = v(xsa3.q)[last]
end
let flips = flips + (v(xsa4.q)[last] gt half)
if v(xsa4.q)[last] > low_worst
  let low_worst = v(xsa4.q)[last]
end
let flips = flips + (v(xsa5.q)[last] gt half)
if v(xsa5.q)[last] > low_worst
  let low_worst = v(xsa5.q)[last]
end
let flips = flips + (v(xsa6.q)[last] gt half)
if v(xsa6.q)[last] > low_worst
  let low_worst = v(xsa6.q)[last]
end
let flips = flips + (v(xsa7.q)[last] lt half)
if v(xsa7.q)[last] < high_worst
  let high_worst = v(xsa7.q)[last]
end
let flips = flips + (v(xsa8.q)[last] gt half)
if v(xsa8.q)[last] > low_worst
  let low_worst = v(xsa8.q)[last]
end
let flips = flips + (v(xsa9.q)[last] lt half)
if v(xsa9.q)[last] < high_worst
  let high_worst = v(xsa9.q)[last]
end
let flips = flips + (v(xsa10.q)[last] gt half)
if v(xsa10.q)[last] > low_worst
  let low_worst = v(xsa10.q)[last]
end
let flips = flips + (v(xsa11.q)[last] lt half)
if v(xsa11.q)[last] < high_worst
  let high_worst = v(xsa11.q)[last]
end
let flips = flips + (v(xsa12.q)[last] gt half)
if v(xsa12.q)[last] > low_worst
  let low_worst = v(xsa12.q)[last]
end
let flips = flips + (v(xsa13.q)[last] lt half)
if v(xsa13.q)[last] < high_worst
  let high_worst = v(xsa13.q)[last]
end
let flips = flips + (v(xsa14.q)[last] gt half)
if v(xsa14.q)[last] > low_worst
  let low_worst = v(xsa14.q)[last]
end
let flips = flips + (v(xsa15.q)[last] lt half)
if v(xsa15.q)[last] < high_worst
  let high_worst = v(xsa15.q)[last]
end
let flips = flips + (v(xsb0.q)[last] lt half)
if v(xsb0.q)[last] < high_worst
  let high_worst = v(xsb0.q)[last]
end
let flips = flips + (v(xsb1.q)[last] gt half)
if v(xsb1.q)[last] > low_worst
  let low_worst = v(xsb1.q)[last]
end
let flips = flips + (v(xsb2.q)[last] lt half)
if v(xsb2.q)[last] < high_worst
  let high_worst = v(xsb2.q)[last]
end
let flips = flips + (v(xsb3.q)[last] gt half)
if v(xsb3.q)[last] > low_worst
  let low_worst = v(xsb3.q)[last]
end
let flips = flips + (v(xsb4.q)[last] lt half)
if v(xsb4.q)[last] < high_worst
  let high_worst = v(xsb4.q)[last]
end
let flips = flips + (v(xsb5.q)[last] lt half)
if v(xsb5.q)[last] < high_worst
  let high_worst = v(xsb5.q)[last]
end
let flips = flips + (v(xsb6.q)[last] lt half)
if v(xsb6.q)[last] < high_worst
  let high_worst = v(xsb6.q)[last]
end
let flips = flips + (v(xsb7.q)[last] gt half)
if v(xsb7.q)[last] > low_worst
  let low_worst = v(xsb7.q)[last]
end
let flips = flips + (v(xsb8.q)[last] lt half)
if v(xsb8.q)[last] < high_worst
  let high_worst = v(xsb8.q)[last]
end
let flips = flips + (v(xsb9.q)[last] gt half)
if v(xsb9.q)[last] > low_worst
  let low_worst = v(xsb9.q)[last]
end
let flips = flips + (v(xsb10.q)[last] lt half)
if v(xsb10.q)[last] < high_worst
  let high_worst = v(xsb10.q)[last]
end
let flips = flips + (v(xsb11.q)[last] gt half)
if v(xsb11.q)[last] > low_worst
  let low_worst = v(xsb11.q)[last]
end
let flips = flips + (v(xsb12.q)[last] lt half)
if v(xsb12.q)[last] < high_worst
  let high_worst = v(xsb12.q)[last]
end
let flips = flips + (v(xsb13.q)[last] gt half)
if v(xsb13.q)[last] > low_worst
  let low_worst = v(xsb13.q)[last]
end
let flips = flips + (v(xsb14.q)[last] lt half)
if v(xsb14.q)[last] < high_worst
  let high_worst = v(xsb14.q)[last]
end
let flips = flips + (v(xsb15.q)[last] gt half)
if v(xsb15.q)[last] > low_worst
  let low_worst = v(xsb15.q)[last]
end

* the stopped access must have ended: precharge on, row lines down, keepers released
* and the word read into DOUT
let t_clk = -999
let t_end = -999
let t_keep_off = -999
let t_pre_on = -999
let bl_high = -999
meas tran t_clk when v(CLK)=$&half rise=1 td=39n
meas tran t_end when v(ACC_RD)=$&half fall=1 td=40n
meas tran bl_high max v(BLA) from=40n to=50n
meas tran t_keep_off when v(KEEP_N)=$&half rise=1 td=40n
meas tran t_pre_on when v(PRES)=$&half rise=1 td=40n
let stopped_fails = 0
if (t_clk gt 0) & (t_end gt t_clk)
  let t_timeout_ns = (t_end - t_clk) * 1e9
else
  let t_timeout_ns = -999
  let stopped_fails = stopped_fails + 1
end
* the keepers must let go before the precharge starts
if (t_keep_off gt t_end) & (t_pre_on gt t_keep_off)
  let t_keep_to_pre_ns = (t_pre_on - t_keep_off) * 1e9
else
  let t_keep_to_pre_ns = -999
  let stopped_fails = stopped_fails + 1
end
let stopped_fails = stopped_fails + (v(pres)[last] lt half) + (v(keep_n)[last] lt half)
let stopped_fails = stopped_fails + (v(wl5)[last] gt half) + (v(wr5)[last] gt half)
let stopped_fails = stopped_fails + (v(bla)[last] gt 0.2) + (v(blb)[last] gt 0.2)
let stopped_fails = stopped_fails + (v(douta)[last] gt half) + (v(doutb)[last] lt half)
let bl_read_v = bl_high
echo "flips = $&flips"
echo "q_low_worst_v = $&low_worst"
echo "q_high_worst_v = $&high_worst"
echo "stopped_fails = $&stopped_fails"
echo "t_timeout_ns = $&t_timeout_ns"
echo "bl_read_v = $&bl_read_v"
echo "t_keep_to_pre_ns = $&t_keep_to_pre_ns"
.endc

.end
