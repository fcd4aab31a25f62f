* Odiram stored-1 read with the keepers enabled, for mismatch samples

* the column is a parent of the drawn keeper, so it comes from its own file
.include ../spice/column.spice
VDD VDD 0 {vdd}

* row 0, precharge and keeper enable, stand-ins for rowdec and the control gate
* KEEP_N falls 0.25 ns before the precharge's release, in the order of the control gate and
* the row decoder, so that the latch's tail opens while BL is still held, and 0.9 ns before WL.
VPRE PRE_SRC 0 PWL(0 {vdd} 2.35n {vdd} 2.45n 0)
VKEEP KEEP_SRC 0 PWL(0 {vdd} 2.1n {vdd} 2.2n 0)
VWL WL_SRC 0 PWL(0 0 3n 0 3.1n {vdd})
VWR WR_SRC 0 PWL(0 0 3n 0 3.1n {vdd})
XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4
XBKEEP KEEP_SRC 0 0 VDD VDD KEEP_N sky130_fd_sc_hd__buf_4
XBWL WL_SRC 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_4
XBWR WR_SRC 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_4
* replica row, with the row lines as rowdec raises it while the keepers are armed
XBWLR WL_SRC 0 0 VDD VDD WLR sky130_fd_sc_hd__buf_4
XBWRR WR_SRC 0 0 VDD VDD WRR sky130_fd_sc_hd__buf_4
XBWZ 0 0 0 VDD VDD WZ0 sky130_fd_sc_hd__buf_4

* wire estimate, row 0 lines over 96 um, PRE, KEEP_N and FIRE_B across 16 columns
CWL0 WL0 0 14.4f
CWR0 WR0 0 14.4f
CWZ0 WZ0 0 14.4f
CPRE PRE 0 30f
CKEEP_N KEEP_N 0 20f
CFIRE_B FIRE_B 0 15f

* row 0 holds 1, and rows 1 to 15 hold 0 so that their idle access devices leak into BL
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
XWDRV BL 0 0 0 VDD 0 wdrv
XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1
* wire estimate, RD to the output register
CRD RD 0 5f

* replica bitline and reference
XSTB WLR WRR PRE FIRE_B VDD 0 strobe
XREF VDD VREFK VDD 0 senseref

* the keepers of 14 other columns, as load on KEEP_N, FIRE_B and VREFK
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

* The sixteenth keeper finds its sense's offset by successive approximation: armed with
* the column's, on the same reference, it fires every 1.5 ns from its own strobe, 0.6 ns in
* reset and 0.9 ns firing, so that the drawn latch, which takes about 0.3 ns and longer
* near its flip, has decided. Its bitline starts at 0.35 V and, 0.75 ns into each fire,
* steps down where the keeper's gate is low and up where it is high, by 80 mV after the
* first fire and by half as much after each of the next five, so it ends within 2.5 mV of
* the flip if that lies between 0.20 and 0.50 V. The bitline is a 1 pF capacitor charged
* by an ideal current for 0.1 ns a fire, buffered onto the keeper so that its own pull-up
* does not move it. The offset is the final bitline less the reference at the last fire,
* and the threshold is the reference when the column's own latch fires plus that offset,
* since the reference moves as the sixteen latches open and decide.
VFT FT_SRC 0 PULSE({vdd} 0 2.6n 20p 20p 0.88n 1.5n)
XBFT FT_SRC 0 0 VDD VDD FIRE_T sky130_fd_sc_hd__buf_2
VSTEP STEP 0 PWL(0 0 3.350n 0 3.351n 0.08 3.450n 0.08 3.451n 0 4.850n 0 4.851n 0.04 4.950n 0.04 4.951n 0 6.350n 0 6.351n 0.02 6.450n 0.02 6.451n 0 7.850n 0 7.851n 0.01 7.950n 0.01 7.951n 0 9.350n 0 9.351n 0.005 9.450n 0.005 9.451n 0 10.850n 0 10.851n 0.0025 10.950n 0.0025 10.951n 0)
CSAR BLT 0 1p
BSAR 0 BLT I=v(STEP)*1e-2*(v(xthr.kg) < {vdd/2} ? -1 : 1)
ESAR BLTD 0 BLT 0 1
XTHR BLTD FIRE_T VREFK KEEP_N VDD 0 keeper

.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}

.ic v(BLT)=0.35

.save v(VDD) v(BL) v(RD) v(FIRE_B) v(xcol.xkeep.kg) v(BLT) v(FIRE_T) v(xthr.kg) v(VREFK)
* the read lasts the whole high half of the clock, 10 ns from the edge at 2.1 ns
* KLU and a 50 ps step ceiling: a third less CPU than the default solver with 25 ps, the
* bitline's peak within 0.6 mV and the sense offset within 0.01 mV (four samples at ff)
.options klu
.tran 5p 12.1n 0 50p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
* a measure that fails keeps its old value, so each starts at -999
let rd_min = -999
let bl_max = -999
let kg_min = -999
meas tran rd_min min v(rd) from=3n to=12.1n
meas tran bl_max max v(bl) from=3n to=12.1n
meas tran kg_min min v(xcol.xkeep.kg) from=3n to=12.1n
if rd_min < -100
  let flips = 1
else
  let flips = rd_min lt half
end
echo "flips = $&flips"
echo "rd_one_min_v = $&rd_min"
echo "bl_one_max_v = $&bl_max"
echo "keeper_gate_min_v = $&kg_min"
* threshold: the final bitline of the search less the reference at the last fire gives the
* offset; a search that ends within 5 mV of either end of its range has not found the flip,
* and fails the margin
let vref_fire = -999
let vref_last = -999
let blt_end = -999
meas tran vref_fire find v(vrefk) when v(fire_b)=half fall=1
meas tran vref_last find v(vrefk) at=10.1n
meas tran blt_end find v(blt) at=11.5n
let threshold = -999
let margin = -1
let offset = blt_end - vref_last
if blt_end > 0.2025
  if blt_end < 0.4975
    let threshold = vref_fire + offset
    let margin = min(threshold - bl_max, 0.40 - threshold)
  end
end
echo "sense_offset_v = $&offset"
echo "vref_at_fire_v = $&vref_fire"
let margin_mv = margin * 1000
echo "sense_threshold_v = $&threshold"
echo "sense_margin_mv = $&margin_mv"
.endc

.end
