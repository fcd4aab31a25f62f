* Odiram model blocks: the cell's read and idle currents, the bitline's capacitance, the
* read inverter and the keeper, each bitline forced by its own source for the model's tables

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* row 0's lines and the precharge, from kit buffers with real edges as in the read bench
VWL WL_SRC 0 PWL(0 0 0.5n 0 0.6n {vdd})
VPRE PRE_SRC 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0)
XBWL WL_SRC 0 0 VDD VDD WL sky130_fd_sc_hd__buf_4
XBWR WL_SRC 0 0 VDD VDD WR sky130_fd_sc_hd__buf_4
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4
* wire estimate, row 0 lines over 96 um
CWL WL 0 14.4f
CWR WR 0 14.4f
* wire estimate, PRE across 16 columns
CPRE PRE 0 30f

* Every forced bitline rises from 0 to VDD in 10 ns and falls back in 10 ns. At each level the
* mean of the two currents is the static current and their difference the capacitance's.
* one selected cell holding 0, and one holding 1 (its bitline only to 0.4 V, as a stored 1
* is never pulled higher in a read and a bitline at VDD would write it)
VBS0 BLS0 0 PWL(0 0 2n 0 12n {vdd} 22n 0)
XS0 BLS0 WL 0 WR VDD 0 bitcell
VBS1 BLS1 0 PWL(0 0 2n 0 12n 0.4 22n 0)
XS1 BLS1 WL 0 WR VDD 0 bitcell
* one idle cell holding 1 and one holding 0
VBI1 BLI1 0 PWL(0 0 2n 0 12n {vdd} 22n 0)
XI1 BLI1 0 0 0 VDD 0 bitcell
VBI0 BLI0 0 PWL(0 0 2n 0 12n {vdd} 22n 0)
XI0 BLI0 0 0 0 VDD 0 bitcell

* a whole column as in the read bench: row 0 selected holding 0, rows 1 to 15 idle holding 1,
* the precharge released, the keepers held off, RD loaded by the output register
VBC BLC 0 PWL(0 0 2n 0 12n {vdd} 22n 0)
XC0 BLC WL 0 WR VDD 0 bitcell
XC1 BLC 0 0 0 VDD 0 bitcell
XC2 BLC 0 0 0 VDD 0 bitcell
XC3 BLC 0 0 0 VDD 0 bitcell
XC4 BLC 0 0 0 VDD 0 bitcell
XC5 BLC 0 0 0 VDD 0 bitcell
XC6 BLC 0 0 0 VDD 0 bitcell
XC7 BLC 0 0 0 VDD 0 bitcell
XC8 BLC 0 0 0 VDD 0 bitcell
XC9 BLC 0 0 0 VDD 0 bitcell
XC10 BLC 0 0 0 VDD 0 bitcell
XC11 BLC 0 0 0 VDD 0 bitcell
XC12 BLC 0 0 0 VDD 0 bitcell
XC13 BLC 0 0 0 VDD 0 bitcell
XC14 BLC 0 0 0 VDD 0 bitcell
XC15 BLC 0 0 0 VDD 0 bitcell
* wire estimate, bitline over 80 um
CBLC BLC 0 12f
XCOLC BLC PRE VDD VDD VREFK RDC VDD 0 column
XWDRVC BLC 0 0 0 VDD 0 wdrv
XREGC 0 RDC 0 0 VDD VDD RDC_Q sky130_fd_sc_hd__dfxtp_1
* wire estimate, RD to the output register
CRDC RDC 0 5f

* the read inverter alone on bitline slopes of 0.25, 1 and 4 V/ns, for its delay after the trip
VBT1 BLT1 0 PWL(0 0 2n 0 {2e-9 + vdd/0.25*1e-9} {vdd})
XCOLT1 BLT1 PRE VDD VDD VREFK RDT1 VDD 0 column
XREGT1 0 RDT1 0 0 VDD VDD RDT1_Q sky130_fd_sc_hd__dfxtp_1
CRDT1 RDT1 0 5f
VBT2 BLT2 0 PWL(0 0 2n 0 {2e-9 + vdd/1*1e-9} {vdd})
XCOLT2 BLT2 PRE VDD VDD VREFK RDT2 VDD 0 column
XREGT2 0 RDT2 0 0 VDD VDD RDT2_Q sky130_fd_sc_hd__dfxtp_1
CRDT2 RDT2 0 5f
VBT3 BLT3 0 PWL(0 0 2n 0 {2e-9 + vdd/4*1e-9} {vdd})
XCOLT3 BLT3 PRE VDD VDD VREFK RDT3 VDD 0 column
XREGT3 0 RDT3 0 0 VDD VDD RDT3_Q sky130_fd_sc_hd__dfxtp_1
CRDT3 RDT3 0 5f

* the keepers' sense: the replica row raises the replica bitline, which fires every latch;
* KEEP_N falls ahead of the precharge's release as the control gate orders them
VKN KN_SRC 0 PWL(0 {vdd} 0.05n {vdd} 0.15n 0)
XBKN KN_SRC 0 0 VDD VDD KEEP_N sky130_fd_sc_hd__buf_4
XBWLR WL_SRC 0 0 VDD VDD WLR sky130_fd_sc_hd__buf_4
XBWRR WL_SRC 0 0 VDD VDD WRR sky130_fd_sc_hd__buf_4
XSTB WLR WRR PRE FIRE_B VDD 0 strobe
CFIRE_B FIRE_B 0 15f $ wire estimate
CKEEP_N KEEP_N 0 20f $ wire estimate
XREF VDD VREFK VDD 0 senseref
* a keeper whose latch fires with its bitline at half the supply, then the forced ramp up and
* down; beside it a column with its keeper held off on the same ramp
VBK1 BLK1 0 PWL(0 {0.5*vdd} 4n {0.5*vdd} 4.5n 0 5n 0 15n {vdd} 25n 0)
XK1 BLK1 PRE KEEP_N FIRE_B VREFK RDK1 VDD 0 column
VBK0 BLK0 0 PWL(0 {0.5*vdd} 4n {0.5*vdd} 4.5n 0 5n 0 15n {vdd} 25n 0)
XK0 BLK0 PRE VDD VDD VREFK RDK0 VDD 0 column
* FIRE_B and KEEP_N also drive the keepers of the other 14 columns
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
* row 0 in the other 13 columns, as gate load on WL and WR
XLOAD3 0 WL 0 WR VDD 0 bitcell
XLOAD4 0 WL 0 WR VDD 0 bitcell
XLOAD5 0 WL 0 WR VDD 0 bitcell
XLOAD6 0 WL 0 WR VDD 0 bitcell
XLOAD7 0 WL 0 WR VDD 0 bitcell
XLOAD8 0 WL 0 WR VDD 0 bitcell
XLOAD9 0 WL 0 WR VDD 0 bitcell
XLOAD10 0 WL 0 WR VDD 0 bitcell
XLOAD11 0 WL 0 WR VDD 0 bitcell
XLOAD12 0 WL 0 WR VDD 0 bitcell
XLOAD13 0 WL 0 WR VDD 0 bitcell
XLOAD14 0 WL 0 WR VDD 0 bitcell
XLOAD15 0 WL 0 WR VDD 0 bitcell

.ic v(xs0.q)=0 v(xs0.qb)={vdd} v(xs1.q)={vdd} v(xs1.qb)=0 v(xi1.q)={vdd} v(xi1.qb)=0 v(xi0.q)=0 v(xi0.qb)={vdd}
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

.save v(VDD) v(WL) v(BLS1) v(BLK1) v(FIRE_B) v(VREFK) v(xk1.xkeep.kg) v(BLC) v(RDC) v(BLT1) v(RDT1) v(BLT2) v(RDT2) v(BLT3) v(RDT3)
.save i(VBS0) i(VBS1) i(VBI1) i(VBI0) i(VBC) i(VBK1) i(VBK0)
.option gmin=1e-15
.tran 5p 25n 0 20p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let t_wl = -999
let t_fire = -999
let t_kg = -999
let vref = -999
meas tran t_wl when v(wl)=half rise=1
meas tran t_fire when v(fire_b)=half fall=1
meas tran t_kg when v(xk1.xkeep.kg)=half fall=1
meas tran vref find v(vrefk) at=3n
echo "t_wl_ns = $&t_wl"
echo "t_fire_s = $&t_fire"
echo "t_kg_s = $&t_kg"
echo "vref_v = $&vref"
* the tables for the model, read by scripts/model.py
set wr_singlescale
set wr_vecnames
wrdata blocks.txt v(blc) v(rdc) i(vbs0) v(bls1) i(vbs1) i(vbi1) i(vbi0) i(vbc) v(blk1) i(vbk1) i(vbk0) v(blt1) v(rdt1) v(blt2) v(rdt2) v(blt3) v(rdt3)
.endc

.end
