* Odiram read bench: a stored 0 and a stored 1 read from row 0 of two columns

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* row 0 and precharge drivers, stand-ins for rowdec
VPRE PRE_SRC 0 PWL(0 {vdd} 2.1n {vdd} 2.2n 0 13n 0 13.1n {vdd})
VWL WL_SRC 0 PWL(0 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0)
VWR WR_SRC 0 PWL(0 0 3n 0 3.1n {vdd} 12n {vdd} 12.1n 0)
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4
XBWL WL_SRC 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_4
XBWR WR_SRC 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_4
XBWZ 0 0 0 VDD VDD WZ0 sky130_fd_sc_hd__buf_4

* wire estimate, row 0 lines over 96 um
CWL0 WL0 0 14.4f
CWR0 WR0 0 14.4f
CWZ0 WZ0 0 14.4f
* wire estimate, PRE across 16 columns, with the gates of the other 14
CPRE PRE 0 30f

* column 0: row 0 holds 0 and rows 1 to 15 hold 1
XCELL0_0 BL0 WL0 WZ0 WR0 VDD 0 bitcell
XCELL0_1 BL0 0 0 0 VDD 0 bitcell
XCELL0_2 BL0 0 0 0 VDD 0 bitcell
XCELL0_3 BL0 0 0 0 VDD 0 bitcell
XCELL0_4 BL0 0 0 0 VDD 0 bitcell
XCELL0_5 BL0 0 0 0 VDD 0 bitcell
XCELL0_6 BL0 0 0 0 VDD 0 bitcell
XCELL0_7 BL0 0 0 0 VDD 0 bitcell
XCELL0_8 BL0 0 0 0 VDD 0 bitcell
XCELL0_9 BL0 0 0 0 VDD 0 bitcell
XCELL0_10 BL0 0 0 0 VDD 0 bitcell
XCELL0_11 BL0 0 0 0 VDD 0 bitcell
XCELL0_12 BL0 0 0 0 VDD 0 bitcell
XCELL0_13 BL0 0 0 0 VDD 0 bitcell
XCELL0_14 BL0 0 0 0 VDD 0 bitcell
XCELL0_15 BL0 0 0 0 VDD 0 bitcell
* wire estimate, bitline over 80 um
CBL0 BL0 0 12f
* keepers held off, their latches in reset
XCOL0 BL0 PRE VDD VDD VREFK RD0 VDD 0 column
XWDRV0 BL0 0 0 0 VDD 0 wdrv
XREG0 0 RD0 0 0 VDD VDD RD0_Q sky130_fd_sc_hd__dfxtp_1
* wire estimate, RD to the output register
CRD0 RD0 0 5f

* column 1: row 0 holds 1 and rows 1 to 15 hold 0
XCELL1_0 BL1 WL0 WZ0 WR0 VDD 0 bitcell
XCELL1_1 BL1 0 0 0 VDD 0 bitcell
XCELL1_2 BL1 0 0 0 VDD 0 bitcell
XCELL1_3 BL1 0 0 0 VDD 0 bitcell
XCELL1_4 BL1 0 0 0 VDD 0 bitcell
XCELL1_5 BL1 0 0 0 VDD 0 bitcell
XCELL1_6 BL1 0 0 0 VDD 0 bitcell
XCELL1_7 BL1 0 0 0 VDD 0 bitcell
XCELL1_8 BL1 0 0 0 VDD 0 bitcell
XCELL1_9 BL1 0 0 0 VDD 0 bitcell
XCELL1_10 BL1 0 0 0 VDD 0 bitcell
XCELL1_11 BL1 0 0 0 VDD 0 bitcell
XCELL1_12 BL1 0 0 0 VDD 0 bitcell
XCELL1_13 BL1 0 0 0 VDD 0 bitcell
XCELL1_14 BL1 0 0 0 VDD 0 bitcell
XCELL1_15 BL1 0 0 0 VDD 0 bitcell
* wire estimate, bitline over 80 um
CBL1 BL1 0 12f
* keepers held off
XCOL1 BL1 PRE VDD VDD VREFK RD1 VDD 0 column
XWDRV1 BL1 0 0 0 VDD 0 wdrv
XREG1 0 RD1 0 0 VDD VDD RD1_Q sky130_fd_sc_hd__dfxtp_1
* wire estimate, RD to the output register
CRD1 RD1 0 5f

* keepers' reference, on as it is whenever EN is high
XREF VDD VREFK VDD 0 senseref

* row 0 in the other 14 columns, as gate load on the row lines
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

* a separate copy of the column on a slow ramp, for the read inverter trip
VRAMP RAMP_SRC 0 PWL(0 0 2n 0 16n {0.6*vdd})
RRAMP RAMP_SRC BL_TRIP 1k
XTRIP BL_TRIP 0 VDD VDD VREFK RD_TRIP VDD 0 column
XTRIPREG 0 RD_TRIP 0 0 VDD VDD RD_TRIP_Q sky130_fd_sc_hd__dfxtp_1

.ic v(xcell0_0.q)=0 v(xcell0_0.qb)={vdd} v(xcell0_1.q)={vdd} v(xcell0_1.qb)=0 v(xcell0_2.q)={vdd} v(xcell0_2.qb)=0 v(xcell0_3.q)={vdd} v(xcell0_3.qb)=0
.ic v(xcell0_4.q)={vdd} v(xcell0_4.qb)=0 v(xcell0_5.q)={vdd} v(xcell0_5.qb)=0 v(xcell0_6.q)={vdd} v(xcell0_6.qb)=0 v(xcell0_7.q)={vdd} v(xcell0_7.qb)=0
.ic v(xcell0_8.q)={vdd} v(xcell0_8.qb)=0 v(xcell0_9.q)={vdd} v(xcell0_9.qb)=0 v(xcell0_10.q)={vdd} v(xcell0_10.qb)=0 v(xcell0_11.q)={vdd} v(xcell0_11.qb)=0
.ic v(xcell0_12.q)={vdd} v(xcell0_12.qb)=0 v(xcell0_13.q)={vdd} v(xcell0_13.qb)=0 v(xcell0_14.q)={vdd} v(xcell0_14.qb)=0 v(xcell0_15.q)={vdd} v(xcell0_15.qb)=0
.ic v(xcell1_0.q)={vdd} v(xcell1_0.qb)=0 v(xcell1_1.q)=0 v(xcell1_1.qb)={vdd} v(xcell1_2.q)=0 v(xcell1_2.qb)={vdd} v(xcell1_3.q)=0 v(xcell1_3.qb)={vdd}
.ic v(xcell1_4.q)=0 v(xcell1_4.qb)={vdd} v(xcell1_5.q)=0 v(xcell1_5.qb)={vdd} v(xcell1_6.q)=0 v(xcell1_6.qb)={vdd} v(xcell1_7.q)=0 v(xcell1_7.qb)={vdd}
.ic v(xcell1_8.q)=0 v(xcell1_8.qb)={vdd} v(xcell1_9.q)=0 v(xcell1_9.qb)={vdd} v(xcell1_10.q)=0 v(xcell1_10.qb)={vdd} v(xcell1_11.q)=0 v(xcell1_11.qb)={vdd}
.ic v(xcell1_12.q)=0 v(xcell1_12.qb)={vdd} v(xcell1_13.q)=0 v(xcell1_13.qb)={vdd} v(xcell1_14.q)=0 v(xcell1_14.qb)={vdd} v(xcell1_15.q)=0 v(xcell1_15.qb)={vdd}

.save v(xcell0_0.q) v(WL0) v(WR0) v(BL0) v(RD0) v(BL1) v(RD1) v(VDD) v(BL_TRIP) v(RD_TRIP)
.tran 5p 16n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
* a measure that fails keeps its old value, so each starts at -999
let t_wl = -999
let t_rd = -999
let bl_end = -999
let v_trip = -999
let bl_one = -999
let rd_one = -999
let q_zero = -999
meas tran t_wl when v(wl0)=half rise=1
meas tran t_rd when v(rd0)=half fall=1
meas tran bl_end find v(bl0) at=11.9n
meas tran v_trip find v(bl_trip) when v(rd_trip)=half fall=1
meas tran bl_one max v(bl1) from=3n to=12n
meas tran rd_one min v(rd1) from=3n to=12n
meas tran q_zero max v(xcell0_0.q) from=3n to=16n
if (t_wl > -100) & (t_rd > t_wl)
  let access = (t_rd - t_wl) * 1e9
else
  let access = 999
end
if (bl_end > -100) & (v_trip > -100)
  let margin = bl_end - v_trip
else
  let margin = -999
end
echo "t_access_ns = $&access"
echo "bl_final_v = $&bl_end"
echo "rd_trip_v = $&v_trip"
echo "bl_margin_v = $&margin"
echo "bl_one_max_v = $&bl_one"
echo "rd_one_min_v = $&rd_one"
echo "q_zero_max_v = $&q_zero"
.endc

.end
