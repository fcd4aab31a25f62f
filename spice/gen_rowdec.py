#!/usr/bin/env python3
"""Type out spice/rowdec.spice, the 4-to-16 row decoder with its line drivers."""

import re
import sys
from pathlib import Path

ROWS = 16
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PHVT = "sky130_fd_pr__pfet_01v8_hvt"

# a row's WZ driver, nfet and pfet widths in um; the WZ replica is a share of it
WZ_DRIVER = (3.0, 6.0)

# phase A delay line, in um
RESISTOR_LENGTH = 90
CAP_SIDE = 5

BITCELL = Path(__file__).with_name("bitcell.spice")


def access_size():
    """MN1's width and length, so that the WZ replica carries the same gates as a row's WZ."""
    found = re.search(r"(?m)^XMN1 .* w=([0-9.]+) l=([0-9.]+) ", BITCELL.read_text())
    if not found:
        raise SystemExit(f"{BITCELL}: no XMN1 with a width and length")
    return float(found[1]), float(found[2])


lines = []
count = {"n": 0, "p": 0}


def fet(kind, drain, gate, source, width, length=0.15, model=None):
    count[kind] += 1
    name = f"XM{kind.upper()}{count[kind]}"
    model = model or (NFET if kind == "n" else PFET)
    body = "VSS" if kind == "n" else "VDD"
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    lines.append(f"{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
                 f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def inv(out, inp, wn, wp, length=0.15, pull_up=None):
    fet("n", out, inp, "VSS", wn, length)
    fet("p", out, inp, "VDD", wp, length, pull_up)


def nand(out, inputs, wn, wp, tag):
    # first input sits next to the output
    node = out
    for index, inp in enumerate(inputs):
        below = "VSS" if index == len(inputs) - 1 else f"{tag}_s{index}"
        fet("n", node, inp, below, wn)
        node = below
    for inp in inputs:
        fet("p", out, inp, "VDD", wp)


def nor(out, inputs, wn, wp, tag):
    node = out
    for index, inp in enumerate(inputs):
        above = "VDD" if index == len(inputs) - 1 else f"{tag}_s{index}"
        fet("p", node, inp, above, wp)
        node = above
    for inp in inputs:
        fet("n", out, inp, "VSS", wn)


def wire(node, farads="10f"):
    lines.append(f"C{node} {node} VSS {farads} $ wire estimate")


def comment(text):
    lines.append("")
    lines.append(f"* {text}")


def main(path):
    ports = ([f"A{i}" for i in range(4)] + ["ACC_RD", "ACC_WR"]
             + [f"WL{r}" for r in range(ROWS)] + [f"WZ{r}" for r in range(ROWS)]
             + [f"WR{r}" for r in range(ROWS)] + ["KEEP_N", "WLR", "WRR", "PHB", "PRE", "VDD", "VSS"])

    comment("address complements")
    for bit in range(4):
        inv(f"AB{bit}", f"A{bit}", 1.0, 2.0)

    comment("predecode, low pair and high pair")
    lines.append("* Each line drives twelve NAND3 inputs and the wire. Every address bit that changes swings")
    lines.append("* the series pfets, so they stay at 3 um, where twice the width gained 31 ps at ss.")
    for pair, prefix in ((0, "PL"), (2, "PH")):
        for code in range(4):
            literals = [f"A{pair + bit}" if not (code >> bit) & 1 else f"AB{pair + bit}" for bit in range(2)]
            nor(f"{prefix}{code}", literals, 1.2, 3.0, f"{prefix}{code}")
            wire(f"{prefix}{code}")

    comment("strobe buffers")
    lines.append("* The strobes arrive a gate after CLK, well before the address flops switch, so each")
    lines.append("* enable is delayed to reach the row gates just after the old row is deselected. ACC_WR")
    lines.append("* carries the data clocks and arrives later, so its chains are shorter.")
    inv("READ_1", "ACC_RD", 0.65, 1.3)
    inv("READ_2", "READ_1", 0.42, 0.84)
    inv("READ_3", "READ_2", 1.0, 2.0)
    inv("READ_4", "READ_3", 0.42, 0.84)
    inv("READ_5", "READ_4", 0.42, 0.84)
    inv("READ_6", "READ_5", 0.65, 1.3)
    inv("READ_7", "READ_6", 1.0, 2.0)
    inv("WRITE_1", "ACC_WR", 1.0, 2.0)
    inv("WRITE_2", "WRITE_1", 0.65, 1.3)
    inv("WRITE_3", "WRITE_2", 1.0, 2.0)
    nand("ACTIVE", ["READ_3", "WRITE_1"], 2.0, 2.0, "ACTIVE")
    lines.append("* The precharge lets go in a read only from the last tap of the read chain, so that KEEP_N,")
    lines.append("* a gate after ACC_RD, leads it and more of the keepers' tails' rise meets a held BL.")
    nand("RELEASE", ["READ_7", "WRITE_1"], 1.0, 1.0, "RELEASE")

    comment("tail delays")
    lines.append("* Only the end of an access is delayed, so PRE rises about 1 ns and WL falls about 3 ns")
    lines.append("* after the strobe. Long channels set the delay, and two stages of 1.4 um switch less gate")
    lines.append("* than four of 0.9 um for about the same delay.")
    inv("TAIL_0", "ACTIVE", 0.42, 0.42)
    inv("TAIL_1", "TAIL_0", 0.42, 0.42, 1.2)
    chain = "TAIL_1"
    for stage in range(2, 4):
        inv(f"TAIL_{stage}", chain, 0.42, 0.42, 1.4)
        chain = f"TAIL_{stage}"

    comment("precharge driver")
    lines.append("* PRE carries sixteen precharge gates, so the series pfets are wide.")
    nor("PRE", ["RELEASE", "TAIL_1"], 1.5, 4.0, "PRE")

    comment("word line enable")
    lines.append("* Each enable line carries sixteen NAND3 inputs and the wire.")
    nor("WL_EN_B", ["ACTIVE", chain], 1.0, 3.0, "WLENB")
    inv("WL_EN", "WL_EN_B", 2.0, 4.0)
    wire("WL_EN")

    comment("write phase delay")
    lines.append("* The RC line charges through res_high_po into a MIM capacitor and is reset by an nfet,")
    lines.append("* so phase A spreads with RC rather than gate delay and starts from VSS every write.")
    lines.append("* About 83 kOhm into 53 fF sets phase A near 3.8 ns at tt.")
    fet("p", "RC_TOP", "WRITE_3", "VDD", 4.0)
    lines.append(f"XR1 RC_TOP RC_NODE VSS sky130_fd_pr__res_high_po w=0.35 l={RESISTOR_LENGTH}")
    lines.append(f"XC1 RC_NODE VSS sky130_fd_pr__cap_mim_m3_1 w={CAP_SIDE} l={CAP_SIDE}")
    fet("n", "RC_NODE", "WRITE_3", "VSS", 1.0)
    lines.append("* slow ramp at the input, long channels limit the crowbar current")
    inv("RC_SENSE", "RC_NODE", 0.42, 0.84, 0.5)
    inv("PHASE_B", "RC_SENSE", 0.42, 0.84)

    comment("WZ and WR enables")
    nor("WZ_EN", ["WRITE_3", "PHASE_B"], 1.0, 4.0, "WZEN")
    wire("WZ_EN")
    nand("WR_EN", ["READ_7", "PHB_SENSE"], 2.0, 3.0, "WREN")
    wire("WR_EN")

    comment("WZ replica and PHB")
    lines.append("* A quarter of one WZ driver and of its load (four MN1 gates, MN1's size from the bitcell,")
    lines.append("* and a quarter of the row wire) falls as a row's WZ does and tells when WZ is down.")
    lines.append("* A whole row's copy switched sixteen MN1 gates on every write for the same edge; the")
    lines.append("* quarter saves about 10 uW at tt and moves phase B by under 0.04 ns (rowdec bench).")
    lines.append("* Its sense inverter trips low, so PHB rises only once the row's WZ is near VSS.")
    # the row's WZ driver, its sixteen MN1 gates and its 14.4 fF of wire, each cut by share
    share = 4
    nand("REPLICA_B", ["WZ_EN", "VDD", "VDD"], 1.0, 0.65, "REPB")
    inv("WZ_REPLICA", "REPLICA_B", WZ_DRIVER[0] / share, WZ_DRIVER[1] / share, pull_up=PHVT)
    width, length = access_size()
    for cell in range(ROWS // share):
        fet("n", "VSS", "WZ_REPLICA", "VSS", width, length, NLVT)
    wire("WZ_REPLICA", f"{14.4 / share:g}f")
    inv("WZ_DOWN", "WZ_REPLICA", 1.0, 0.42, 0.3)
    nand("PHB_B", ["WZ_DOWN", "PHASE_B", "WRITE_2"], 1.0, 0.65, "PHBB")
    inv("PHB", "PHB_B", 1.5, 3.0)
    inv("PHB_SENSE", "PHB", 0.42, 0.84)

    comment("row drivers")
    lines.append("* Each line carries sixteen cell gates and about 10 fF of wire. The NAND3 stays small")
    lines.append("* to spare the predecode lines. WZ carries the sixteen wide MN1 gates, whose Miller charge")
    lines.append("* slowed its fall until PHB overtook it in the march, so its driver and its NAND3's pfets")
    lines.append("* are larger. The NAND3's nfets only start phase A and stay small to spare WZ_EN.")
    lines.append("* The line drivers rest with their outputs low, and a short standard pfet leaks about")
    lines.append("* 50 nA/um at ff and 85 C, so their pull-ups are hvt (under 0.1 nA/um).")
    for row in range(ROWS):
        low, high = f"PL{row & 3}", f"PH{row >> 2}"
        for line, enable in (("WL", "WL_EN"), ("WZ", "WZ_EN"), ("WR", "WR_EN")):
            gate_n, gate_p, driver_n, driver_p = (1.0, 1.3, *WZ_DRIVER) if line == "WZ" else (1.0, 0.65, 1.2, 2.4)
            nand(f"{line}_B{row}", [enable, low, high], gate_n, gate_p, f"{line}{row}")
            inv(f"{line}{row}", f"{line}_B{row}", driver_n, driver_p, pull_up=PHVT)

    comment("keepers' replica row")
    lines.append("* It rises with the row lines of every read while the keepers are armed, through the same")
    lines.append("* gates and drivers, and carries only the four cells of the replica bitline.")
    inv("KEEP", "KEEP_N", 0.42, 0.84)
    for line, enable in (("WLR", "WL_EN"), ("WRR", "WR_EN")):
        nand(f"{line}_B", [enable, "KEEP", "VDD"], 1.0, 0.65, line)
        inv(line, f"{line}_B", 1.2, 2.4, pull_up=PHVT)

    text = ["* generated by spice/gen_rowdec.py",
            ".subckt rowdec " + " ".join(ports)]
    text += lines
    text += [".ends rowdec", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice/rowdec.spice")
