#!/usr/bin/env python3
"""Type out benches/hold.sp, the hold bench with the clock stopped low and stopped high."""

import sys

ROWS = 16
BITS = 16
ROW = 5
EDGE = 0.1
HOLD_US = 100

# The clock stops high in the second read, at STOPPED_NS.
CLOCK = [(20, 1), (30, 0), (40, 1)]
STOPPED_NS = 40

# After the quiet stretch of a stopped clock, ngspice takes nanosecond steps across the
# timer's end of the access and misplaces its edges. Extra clock points at a constant
# level, every GRID_NS from 8 to 36 ns into the stop, hold the step down there.
GRID_NS = 0.2
GRID_SPAN_NS = (8, 36)

CELL_IC = "v(x{name}.q)={q} v(x{name}.qb)={qb}"


def level(bit):
    return "{vdd}" if bit else "0"


def pwl(events, initial=0, grid=()):
    points = [(0, initial)]
    now = initial
    for time, value in events:
        if value != now:
            points += [(time, now), (time + EDGE, value)]
            now = value
    last = points[-1][0]
    points += [(time, now) for time in grid if time > last]
    return "PWL(" + " ".join(f"{t:.4g}n {level(v)}" for t, v in points) + ")"


def clock_grid():
    first, last = GRID_SPAN_NS
    count = round((last - first) / GRID_NS)
    return [STOPPED_NS + first + index * GRID_NS for index in range(count + 1)]


def stored(column, row):
    """What a cell of the stopped-high columns holds: the read row holds 0 in column A and 1 in
    column B, and the other rows alternate, so each column holds both values."""
    if row == ROW:
        return 0 if column == "A" else 1
    return (row % 2) if column == "A" else 1 - (row % 2)


def ic_lines(cells):
    lines = []
    for start in range(0, len(cells), 4):
        group = cells[start:start + 4]
        lines.append(".ic " + " ".join(
            CELL_IC.format(name=name, q=level(bit), qb=level(1 - bit)) for name, bit in group))
    return lines


def main(path):
    out = ["* Odiram hold bench: two columns holding both values with the clock stopped low and high",
           "",
           "* the column is a parent of the drawn keeper, so it comes from its own file",
           ".include ../spice/column.spice",
           "VDD VDD 0 {vdd}",
           ""]

    # clock stopped low: stand-in drivers for what the logic leaves
    low_cells = [(f"cell{row}", row % 2) for row in range(ROWS)]
    out += [
        "* clock stopped low: precharge on and every row line low, one stand-in driver for each line type",
        "VPRE PRE_SRC 0 {vdd}",
        "VROW ROW_SRC 0 0",
        "XBPRE PRE_SRC 0 0 VDD VDD PRE sky130_fd_sc_hd__buf_4",
        "XBWL ROW_SRC 0 0 VDD VDD WL sky130_fd_sc_hd__buf_4",
        "XBWZ ROW_SRC 0 0 VDD VDD WZ sky130_fd_sc_hd__buf_4",
        "XBWR ROW_SRC 0 0 VDD VDD WR sky130_fd_sc_hd__buf_4",
        "XBACC ROW_SRC 0 0 VDD VDD ACC_WR sky130_fd_sc_hd__buf_2",
        "",
        "* even rows hold 0 and odd rows hold 1",
    ]
    out += [f"X{name.upper()} BL WL WZ WR VDD 0 bitcell" for name, _ in low_cells]
    out += [
        "* wire estimate, bitline over 80 um",
        "CBL BL 0 12f",
        "XCOL BL PRE VDD VDD VREFK RD VDD 0 column",
        "XWDRV BL 0 ACC_WR 0 VDD 0 wdrv",
        "XREG 0 RD 0 0 VDD VDD RD_Q sky130_fd_sc_hd__dfxtp_1",
        "CRD RD 0 5f",
        "",
    ]

    # clock stopped high during a read, through the control logic, timer and row decoder
    address = [(ROW >> bit) & 1 for bit in range(4)]
    out += [
        f"* clock stopped high in a read of row {ROW}, keepers enabled",
        f"VCLK CLK_SRC 0 {pwl(CLOCK, grid=clock_grid())}",
        f"VRST_N RST_N_SRC 0 {pwl([(12, 1)])}",
        f"VCS CS_SRC 0 {pwl([(15, 1)])}",
        "VWE WE_SRC 0 0",
        "VKEEP KEEP_SRC 0 {vdd}",
    ]
    out += [f"VA{bit} A{bit}_SRC 0 {pwl([(15, address[bit])])}" for bit in range(4)]
    out.append("XBCLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_4")
    for name in ["RST_N", "CS", "WE"] + [f"A{bit}" for bit in range(4)]:
        out.append(f"XB{name} {name}_SRC 0 0 VDD VDD {name} sky130_fd_sc_hd__buf_2")
    out.append("XBKEEP KEEP_SRC 0 0 VDD VDD KEEP_EN sky130_fd_sc_hd__buf_2")
    out.append("")

    data = " ".join("0" for bit in range(BITS))
    read = "RDA RDB " + " ".join("0" for bit in range(BITS - 2))
    a_q = " ".join(f"AQ{bit}" for bit in range(4))
    d_q = "DQA DQB " + " ".join(f"DQ{bit}" for bit in range(2, BITS))
    dout = "DOUTA DOUTB " + " ".join(f"DOUT{bit}" for bit in range(2, BITS))
    lines = " ".join(f"{kind}{row}" for kind in ("WL", "WZ", "WR") for row in range(ROWS))
    out += [
        "* control logic, access timer, row decoder and the keepers' replica bitline and reference",
        f"XCTRL CLK RST_N CS WE A0 A1 A2 A3 {data} {read} KEEP_EN TIMEOUT {a_q} ACC_RD ACC_WR KEEP_N "
        f"{d_q} {dout} VDD 0 odiram_ctrl",
        "XTIM CLK TIMEOUT VDD 0 timer",
        f"XROW {a_q} ACC_RD ACC_WR {lines} KEEP_N WLR WRR PHB PRES VDD 0 rowdec",
        "XSTB WLR WRR PRES FIRE_B VDD 0 strobe",
        "XREF VDD VREFK VDD 0 senseref",
        "XLDA DOUTA 0 0 VDD VDD DOUTA_B sky130_fd_sc_hd__inv_1",
        "XLDB DOUTB 0 0 VDD VDD DOUTB_B sky130_fd_sc_hd__inv_1",
        "",
    ]

    high_cells = []
    for column in ("A", "B"):
        out.append(f"* column {column}")
        for row in range(ROWS):
            name = f"s{column.lower()}{row}"
            high_cells.append((name, stored(column, row)))
            out.append(f"X{name.upper()} BL{column} WL{row} WZ{row} WR{row} VDD 0 bitcell")
        out += [
            f"CBL{column} BL{column} 0 12f $ wire estimate",
            f"XCOL{column} BL{column} PRES KEEP_N FIRE_B VREFK RD{column} VDD 0 column",
            f"XWDRV{column} BL{column} DQ{column} ACC_WR PHB VDD 0 wdrv",
            f"CRD{column} RD{column} 0 5f $ wire estimate",
            "",
        ]
    out.append(f"* row {ROW} in the other 14 columns, and the row wires")
    out += [f"XLOAD{bit} 0 WL{ROW} WZ{ROW} WR{ROW} VDD 0 bitcell" for bit in range(2, BITS)]
    out += [f"C{kind}{row} {kind}{row} 0 14.4f $ wire estimate" for kind in ("WL", "WZ", "WR") for row in range(ROWS)]
    out += [
        "CPRES PRES 0 30f $ wire estimate, with the gates of the other 14 precharge devices",
        "CPHB PHB 0 50f $ wire estimate, with the other 14 write drivers",
        "CACCWR ACC_WR 0 30f $ wire estimate, with the other 14 write drivers",
        "* the other 14 keepers: KEEP_N carries each one's 4 um tail and 2 um upper keeper with about",
        "* 3 fF of the drawn cell's wire, FIRE_B each one's 5.7 um of clock, reset and equaliser",
        "* gates with about 14 fF (the keeper's extracted netlist), 1.8 fF of gate per um",
        "CKEEPN KEEP_N 0 200f $ estimate, with the wire across the columns",
        "CFIRE_B FIRE_B 0 340f $ estimate, with the wire across the columns",
        "",
    ]

    out += ic_lines(low_cells + high_cells)
    out.append("")

    saves = " ".join(f"v(x{name}.q)" for name, _ in low_cells + high_cells)
    out += [
        f".save v(VDD) v(CLK) v(ACC_RD) v(TIMEOUT) v(KEEP_N) v(PRES) v(WL{ROW}) v(WR{ROW}) v(BLA) v(BLB) "
        f"v(DOUTA) v(DOUTB) {saves}",
        "* Steps of up to 1 us are enough for the slow leakage drift, and keep the logic cheap.",
        "* KLU gives the default solver's answer in two thirds of the time here",
        ".options klu",
        f".tran 100n {HOLD_US}u 0 1u",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let last = length(time) - 1",
        "let half = v(vdd)[last] / 2",
        "let flips = 0",
        "let low_worst = 0",
        "let high_worst = v(vdd)[last]",
    ]
    for name, bit in low_cells + high_cells:
        node = f"v(x{name}.q)[last]"
        if bit:
            out += [f"let flips = flips + ({node} lt half)",
                    f"if {node} < high_worst", f"  let high_worst = {node}", "end"]
        else:
            out += [f"let flips = flips + ({node} gt half)",
                    f"if {node} > low_worst", f"  let low_worst = {node}", "end"]

    out += [
        "",
        "* the stopped access must have ended: precharge on, row lines down, keepers released",
        "* and the word read into DOUT",
        "let t_clk = -999",
        "let t_end = -999",
        "let t_keep_off = -999",
        "let t_pre_on = -999",
        "let bl_high = -999",
        f"meas tran t_clk when v(CLK)=$&half rise=1 td={STOPPED_NS - 1}n",
        f"meas tran t_end when v(ACC_RD)=$&half fall=1 td={STOPPED_NS}n",
        f"meas tran bl_high max v(BLA) from={STOPPED_NS}n to={STOPPED_NS + 10}n",
        f"meas tran t_keep_off when v(KEEP_N)=$&half rise=1 td={STOPPED_NS}n",
        f"meas tran t_pre_on when v(PRES)=$&half rise=1 td={STOPPED_NS}n",
        "let stopped_fails = 0",
        "if (t_clk gt 0) & (t_end gt t_clk)",
        "  let t_timeout_ns = (t_end - t_clk) * 1e9",
        "else",
        "  let t_timeout_ns = -999",
        "  let stopped_fails = stopped_fails + 1",
        "end",
        "* the keepers must let go before the precharge starts",
        "if (t_keep_off gt t_end) & (t_pre_on gt t_keep_off)",
        "  let t_keep_to_pre_ns = (t_pre_on - t_keep_off) * 1e9",
        "else",
        "  let t_keep_to_pre_ns = -999",
        "  let stopped_fails = stopped_fails + 1",
        "end",
        "let stopped_fails = stopped_fails + (v(pres)[last] lt half) + (v(keep_n)[last] lt half)",
        f"let stopped_fails = stopped_fails + (v(wl{ROW})[last] gt half) + (v(wr{ROW})[last] gt half)",
        "let stopped_fails = stopped_fails + (v(bla)[last] gt 0.2) + (v(blb)[last] gt 0.2)",
        "let stopped_fails = stopped_fails + (v(douta)[last] gt half) + (v(doutb)[last] lt half)",
        "let bl_read_v = bl_high",
        "echo \"flips = $&flips\"",
        "echo \"q_low_worst_v = $&low_worst\"",
        "echo \"q_high_worst_v = $&high_worst\"",
        "echo \"stopped_fails = $&stopped_fails\"",
        "echo \"t_timeout_ns = $&t_timeout_ns\"",
        "echo \"bl_read_v = $&bl_read_v\"",
        "echo \"t_keep_to_pre_ns = $&t_keep_to_pre_ns\"",
        ".endc",
        "",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/hold.sp")
