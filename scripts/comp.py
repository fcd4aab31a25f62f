"""Compensation bench: calibrate at 27 C, hold the code, then read hot with keepers on and held off."""

import os
import re
import sys
from pathlib import Path

from scripts.ngspice_run import simulate, value

ROOT = Path(__file__).resolve().parent.parent
CAL_DECK = ROOT / "benches" / "cal.sp"
READ_DECK = ROOT / "benches" / "read.sp"
# The search state is taken in a low clock phase once the search has ended, and the hot
# read follows three clock cycles in which the warning passes the synchroniser. At 27 C
# the search ends within 1.2 us at every corner (cal bench: 20 or 30 cycles from the
# release of reset at 600 ns), so the run stops at 1.4 us; the cal bench's 2 us watch for
# a warning after the search is a row of its own and is not repeated here.
CAL_STOP_US = 1.4
CAL_STOP = f"{CAL_STOP_US:g}u"
# the cal bench's samples at the end of its run lie 10 ns before its stop
CAL_LAST = f"{CAL_STOP_US - 0.01:g}e-6"
STATE_TIME_S = 1.385e-6
STATE_TIME = f"{STATE_TIME_S * 1e6:g}u"
SYNC_NS = 15
SYNC_EDGES = (2.1, 7.1, 12.1)
# the hot read may take 25 ps steps, and so does the read with the keepers held off
MAX_STEP = "25p"


def delay_gain_pct(without_keepers, with_keepers):
    """Read delay saved by the keepers, as a share of the delay with them held off."""
    if without_keepers <= 0 or with_keepers <= 0:
        raise ValueError("a read delay must be positive")
    return 100.0 * (without_keepers - with_keepers) / without_keepers


def clock_low(level, vdd):
    """A clock in its low phase: under half the supply, and at most a tenth of it under VSS,
    since its buffer's undershoot leaves it a few tens of microvolts below."""
    return -0.1 * vdd <= level < vdd / 2


def body(deck):
    """A plain deck without its title line and .end, to follow our own header."""
    lines = Path(deck).read_text().split("\n")[1:]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        fields = line.split()
        # our decks run elsewhere, so their includes are taken from the deck's own folder
        if len(fields) == 2 and fields[0].lower() == ".include" and not Path(fields[1]).is_absolute():
            line = f".include {(Path(deck).parent / fields[1]).resolve()}"
        kept.append(line)
    return "\n".join(kept)


def subckt(netlist_text, name):
    """Ports and device lines of one subcircuit in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", netlist_text)
    if not match:
        raise ValueError(f"the netlist has no subcircuit {name}")
    lines = [line for line in match.group(2).split("\n") if line.strip() and not line.startswith("*")]
    return match.group(1).split(), lines


def state_nodes(netlist_text, instance="xcal", block="odiram_cal"):
    """Inner nodes of every flop and latch in a synthesised block, as the deck names them."""
    _, lines = subckt(netlist_text, block)
    nodes = []
    for line in lines:
        fields = line.split()
        cell = fields[-1]
        if not re.match(r"sky130_fd_sc_\w+__(df|dl|sdf)", cell):
            continue
        ports, devices = subckt(netlist_text, cell)
        inner = sorted({node for device in devices for node in device.split()[1:5]} - set(ports))
        nodes += [f"{instance}.{fields[0]}.{node}".lower() for node in inner]
    if not nodes:
        raise ValueError(f"{block} has no flop to hold its state")
    return nodes


def search_only(text):
    """The calibration deck cut short at CAL_STOP: its .tran and its samples at the end of the watch move there."""
    text, runs = re.subn(r"(?m)^(\.tran\s+\S+\s+)3\.2u(\s)", rf"\g<1>{CAL_STOP}\2", text)
    text, samples = re.subn(r"(?<![\w.])3\.19e-6\b", CAL_LAST, text)
    if runs != 1 or samples == 0:
        raise ValueError("the calibration deck no longer runs to 3.2 us with its samples at 3.19 us")
    return text


def cal_deck(header, netlist, nodes):
    """The calibration bench up to CAL_STOP, printing every flop node of the search once the clock is low there."""
    text = search_only(body(CAL_DECK))
    saves = "\n".join(f".save v({node})" for node in nodes)
    measures = "\n".join(f"meas tran state{index} find v({node}) at={STATE_TIME}\necho \"state{index} = $&state{index}\""
                          for index, node in enumerate(nodes))
    measures += f"\nlet state_clk = -999\nmeas tran state_clk find v(clk) at={STATE_TIME}\necho \"state_clk_v = $&state_clk\""
    text = text.replace(".control", saves + "\n.control", 1).replace(".endc", measures + "\n.endc", 1)
    return f"* calibration at 27 C\n.include {header}\n.include {netlist}\n.temp 27\n{text}\n.end\n"


def shift(line, delay_ns):
    """A source or measure line with every time in nanoseconds moved later."""
    return re.sub(r"(?<![\w.])(\d+\.?\d*)n\b", lambda m: f"{float(m.group(1)) + delay_ns:g}n", line)


def clock():
    """Clock points: three short cycles, then the read cycle.

    The read cycle's edge comes 0.7 ns before the bench's precharge release, so that KEEP_N
    falls about 0.2 ns ahead of PRE, as the control gate and the row decoder order them in
    the macro, and the latches' tails open while BL is still held.
    """
    points = ["0 0"]
    for edge in SYNC_EDGES:
        points += [f"{edge:g}n 0", f"{edge + 0.1:g}n {{vdd}}", f"{edge + 2.5:g}n {{vdd}}", f"{edge + 2.6:g}n 0"]
    read_edge = SYNC_NS + 1.4
    points += [f"{read_edge:g}n 0", f"{read_edge + 0.1:g}n {{vdd}}", f"{read_edge + 10:g}n {{vdd}}", f"{read_edge + 10.1:g}n 0"]
    return " ".join(points)


def step_limit(text):
    """Both reads get the same step limit, so their delays compare."""
    text, count = re.subn(r"(?im)^(\.tran\s+\S+\s+\S+)\s*$", rf"\1 0 {MAX_STEP}", text)
    if count != 1:
        raise ValueError("the read bench no longer has one plain .tran line")
    return text


def ports(netlist_text, block, nets):
    """An instance's nets in port order, from a map of port name to net."""
    names, _ = subckt(netlist_text, block)
    missing = [name for name in names if name.lower() not in nets]
    if missing:
        raise ValueError(f"{block} has ports the bench does not drive: {' '.join(missing)}")
    return " ".join(nets[name.lower()] for name in names)


# the read bench's two columns, their keepers' KEEP_N and FIRE_B tied to VDD
HELD_COLUMN = r"(?im)^(XCOL\d+ \S+ \S+) VDD VDD (VREFK \S+ VDD 0 column)$"


def arm_columns(text):
    """The read bench with its two columns' keepers on KEEP_N and FIRE_B."""
    if len(re.findall(HELD_COLUMN, text)) != 2:
        raise ValueError("the read bench no longer has two columns with KEEP_N and FIRE_B tied to VDD")
    return re.sub(HELD_COLUMN, r"\1 KEEP_N FIRE_B \2", text)


def replica_strobe():
    """Deck lines of the replica bitline that fires the keepers' latches, its row raised with
    row 0 through stand-ins for rowdec's replica drivers, and of the keepers of the other 14
    columns on KEEP_N and FIRE_B, with the wire estimates of both lines."""
    return [
        "* replica bitline, its row lines from stand-ins for rowdec's replica drivers",
        "XBWLR WL_SRC 0 0 VDD VDD WLR sky130_fd_sc_hd__buf_4",
        "XBWRR WR_SRC 0 0 VDD VDD WRR sky130_fd_sc_hd__buf_4",
        "XSTB WLR WRR PRE FIRE_B VDD 0 strobe",
        "CFIRE_B FIRE_B 0 15f $ wire estimate",
        "",
        "* KEEP_N and FIRE_B also drive the keepers of the other 14 columns",
        *(f"XKLOAD{bit} 0 FIRE_B VREFK KEEP_N VDD 0 keeper" for bit in range(2, 16)),
        "CKEEP_N KEEP_N 0 20f $ wire estimate",
    ]


def read_deck(header, netlist, keepers, netlist_text="", state=None):
    """The read bench, or with keepers a later copy of it behind the calibration logic and the control gate."""
    text = step_limit(body(READ_DECK))
    if not keepers:
        return f"* read, keepers held off\n.include {header}\n.include {netlist}\n{text}\n.end\n"

    text = arm_columns(text)
    text = "\n".join(shift(line, SYNC_NS) if re.match(r"(?i)\s*(v\w+ .*pwl|meas |\.tran )", line) else line
                     for line in text.split("\n"))

    cal_nets = {"clk": "CLK", "rst_n": "RST_N", "en": "EN", "warn": "WARN", "keep_en": "KEEP_EN", "cal_done": "CAL_DONE",
                "cal_fail": "CAL_FAIL", "vdd": "VDD", "vss": "0"}
    cal_nets.update({f"tap_sel_{tap}": f"TAP_SEL{tap}" for tap in range(6)})
    cal_nets.update({f"tap_{bit}": f"TAP{bit}" for bit in range(3)})
    # The access timer is not placed: every access here ends at the CLK fall, long before
    # the shortest time-out, so its output stays low.
    ctrl_nets = {"clk": "CLK", "rst_n": "RST_N", "cs": "CS", "we": "0", "keep_en": "KEEP_EN", "acc_rd": "ACC_RD",
                 "acc_wr": "ACC_WR", "keep_n": "KEEP_N", "vdd": "VDD", "vss": "0",
                 "timeout": "0"}
    ctrl_nets.update({f"a_{bit}": "0" for bit in range(4)})
    ctrl_nets.update({f"a_q_{bit}": f"AQ{bit}" for bit in range(4)})
    for bit in range(16):
        ctrl_nets.update({f"d_{bit}": "0", f"d_q_{bit}": f"DQ{bit}", f"dout_{bit}": f"DOUT{bit}",
                          f"rd_{bit}": f"RD{bit}" if bit < 2 else "0"})
    logic = [
        "* clock, reset and enable",
        "* The warning is high from the start, so only the three edges that carry it through the",
        "* synchroniser come before the read cycle. They are 5 ns apart to keep the run short.",
        f"VCLK CLK_SRC 0 PWL({clock()})",
        "XBCLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_4",
        "VEN EN_SRC 0 {vdd}",
        "XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2",
        "VRST_N RST_N_SRC 0 {vdd}",
        "XBRST_N RST_N_SRC 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2",
        f"VCS CS_SRC 0 PWL(0 0 {SYNC_NS}n 0 {SYNC_NS + 0.1}n {{vdd}})",
        "XBCS CS_SRC 0 0 VDD VDD CS sky130_fd_sc_hd__buf_2",
        "",
        "* sensor, and the search logic holding the code it found at 27 C",
        "XREP VLEAK VDD 0 replica",
        "XLAD TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 EN VREF VDD 0 ladder",
        "XCMP VLEAK VREF EN WARN VDD 0 comparator",
        f"XCAL {ports(netlist_text, 'odiram_cal', cal_nets)} odiram_cal",
        f"XCTRL {ports(netlist_text, 'odiram_ctrl', ctrl_nets)} odiram_ctrl",
        "",
        *replica_strobe(),
        "CACC_RD ACC_RD 0 10f $ wire estimate",
        "",
        *(f".ic v({node})={level:.4g}" for node, level in (state or {}).items()),
        "* KLU gives the default solver's answer in 70% of the time here",
        ".options klu",
        ".option gmin=1e-15",
        ".save v(warn) v(vleak) v(vref) v(keep_n) v(keep_en) v(cal_done) v(fire_b) v(vrefk) v(xcol0.xkeep.kg)",
    ]
    text = text.replace(".control", "\n".join(logic) + "\n.control", 1)
    read_start = SYNC_NS + 3
    text = text.replace(".endc", f"""let warn_v = -999
let keep_n_v = -999
meas tran warn_v find v(warn) at={read_start}n
meas tran keep_n_v find v(keep_n) at={read_start}n
echo "warn_level_v = $&warn_v"
echo "keep_n_level_v = $&keep_n_v"
{FIRE_MEASURES}.endc""", 1)
    return f"* read with the keepers on\n.include {header}\n.include {netlist}\n{text}\n.end\n"


# The sense's budget at the fire: both bitlines and the reference when FIRE_B falls through
# half, and column 0's keeper gate (a stored 0) through half after it. The stand-ins fire the
# replica bitline whatever the warning, but the keeper's gate can fall only in an armed read,
# so its measure runs only once KEEP_N has fallen; a die whose warning stayed low then
# prints its warning and access rather than stopping on that measure.
FIRE_MEASURES = """let t_fire = -999
let t_gate = -999
let bl0_fire = -999
let bl1_fire = -999
let vrefk_fire = -999
let keep_n_low = 999
meas tran keep_n_low min v(keep_n)
meas tran t_fire when v(fire_b)=half fall=1
if keep_n_low < half
  meas tran t_gate when v(xcol0.xkeep.kg)=half fall=1
end
meas tran bl0_fire find v(bl0) when v(fire_b)=half fall=1
meas tran bl1_fire find v(bl1) when v(fire_b)=half fall=1
meas tran vrefk_fire find v(vrefk) when v(fire_b)=half fall=1
echo "t_wl_s = $&t_wl"
echo "t_fire_s = $&t_fire"
echo "t_gate_s = $&t_gate"
echo "bl0_fire_v = $&bl0_fire"
echo "bl1_fire_v = $&bl1_fire"
echo "vrefk_fire_v = $&vrefk_fire"
"""


def lead_ps(earlier, later, what):
    """Picoseconds from one edge to the next, which must come later."""
    if not later > earlier:
        raise ValueError(f"{what}: the edges are out of order ({earlier:g} s, then {later:g} s)")
    return 1e12 * (later - earlier)


def fire_budget(wl, fire, gate):
    """Picoseconds from WL's rise to the fire and from the fire to the keeper's gate, each through half."""
    return lead_ps(wl, fire, "WL and FIRE_B"), lead_ps(fire, gate, "FIRE_B and the keeper's gate")


def search_state(header, netlist, netlist_text, folder, vdd):
    """Run the search at 27 C; its log, and each flop node's level once the clock is low."""
    nodes = state_nodes(netlist_text)
    cal = simulate(cal_deck(header, netlist, nodes), folder / "cal27.sp")
    if value(cal, "cal_fail") != 0:
        raise ValueError("the search at 27 C failed")
    if not value(cal, "t_done") < STATE_TIME_S:
        raise ValueError("the search at 27 C had not ended where its state is taken")
    if not clock_low(value(cal, "state_clk_v"), vdd):
        raise ValueError("the clock is not low where the search state is taken")
    return cal, {node: value(cal, f"state{index}") for index, node in enumerate(nodes)}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text()

    cal, state = search_state(header, netlist, netlist_text, folder, vdd)
    print(f"code = {int(value(cal, 'code'))}")
    print(f"vleak_27_v = {value(cal, 'vleak'):.6g}")

    hot = simulate(read_deck(header, netlist, True, netlist_text, state), folder / "read_on.sp")
    cold = simulate(read_deck(header, netlist, False), folder / "read_off.sp")
    with_keepers, without_keepers = value(hot, "t_access_ns"), value(cold, "t_access_ns")
    armed = 0 <= value(hot, "keep_n_level_v") < vdd / 2
    print(f"warning_hot = {int(value(hot, 'warn_level_v') > vdd / 2)}")
    print(f"keepers_enabled = {int(armed)}")
    print(f"t_access_on_ns = {with_keepers:.6g}")
    print(f"t_access_off_ns = {without_keepers:.6g}")
    print(f"delay_gain_pct = {delay_gain_pct(without_keepers, with_keepers):.6g}")
    print(f"rd_one_held = {int(value(hot, 'rd_one_min_v') > vdd / 2)}")
    if armed:
        fire_after_wl, fire_to_gate = fire_budget(value(hot, "t_wl_s"), value(hot, "t_fire_s"), value(hot, "t_gate_s"))
    else:
        fire_after_wl, fire_to_gate = lead_ps(value(hot, "t_wl_s"), value(hot, "t_fire_s"), "WL and FIRE_B"), None
    print(f"fire_after_wl_ps = {fire_after_wl:.4g}")
    if fire_to_gate is not None:
        print(f"fire_to_gate_ps = {fire_to_gate:.4g}")
    for name in ("bl0_fire_v", "bl1_fire_v", "vrefk_fire_v"):
        print(f"{name} = {value(hot, name):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"comp: {error}", file=sys.stderr)
        sys.exit(1)
