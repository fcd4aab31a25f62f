"""Idle bench: standby current with EN low and the clock stopped, from two starts.

The quiet case is the plain idle deck, whose keepers never arm. The armed case takes the
search state from a calibration at 27 C, reads hot with the keepers armed, stops the
clock high in that read and then drops EN. The figure is the larger of the two currents.
"""

import os
import sys
from pathlib import Path

from scripts.comp import body, lead_ps, search_state
from scripts.ngspice_run import simulate, value
from scripts.patterns import preload

ROOT = Path(__file__).resolve().parent.parent
QUIET_DECK = ROOT / "benches" / "idle.sp"
ARMED_DECK = ROOT / "benches" / "idle_armed.sp"
# the search logic's instance in the macro bench, and in the calibration bench (as
# scripts.comp.state_nodes names it)
MACRO_CAL = "xdut.xcal"
BENCH_CAL = "xcal"


def macro_node(node):
    """A flop node of the calibration bench's search logic, as the macro bench names it."""
    prefix = BENCH_CAL + "."
    if not node.startswith(prefix):
        raise ValueError(f"{node} is not a node of the calibration bench's search logic")
    return MACRO_CAL + "." + node[len(prefix):]


def armed_deck(header, netlist, state, contents):
    """The armed idle deck, with the search state and the array's contents (.ic cards) set at the start."""
    if not state:
        raise ValueError("no search state to start from")
    text = body(ARMED_DECK)
    cards = "\n".join(f".ic v({macro_node(node)})={level:.4g}" for node, level in state.items())
    text = text.replace(".control", f"{cards}\n{contents}.control", 1)
    return f"* idle after an armed hot read\n.include {header}\n.include {netlist}\n{text}\n.end\n"


def standby_ua(quiet_a, armed_a):
    """The larger standby current of the two cases, in uA, from the supply's average current
    (negative as ngspice gives it, flowing out of the source)."""
    currents = [-quiet_a * 1e6, -armed_a * 1e6]
    if any(current <= 0 for current in currents):
        raise ValueError("a standby current must flow into the macro")
    return max(currents)


def armed(keep_n_min, fire_b_min, keep_n_end, vdd):
    """Whether the armed case armed: KEEP_N and FIRE_B fell in the read, and KEEP_N is high at the end."""
    for level in (keep_n_min, fire_b_min, keep_n_end):
        if not -0.1 * vdd <= level <= 1.1 * vdd:
            raise ValueError(f"{level} is not a logic level at {vdd} V")
    return keep_n_min < vdd / 2 and fire_b_min < vdd / 2 and keep_n_end > vdd / 2


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text()

    quiet_text = f"* idle, quiet\n.include {header}\n.include {netlist}\n{body(QUIET_DECK)}\n.end\n"
    quiet = simulate(quiet_text, folder / "idle_quiet.sp")
    quiet_a = -value(quiet, "i_standby_ua") * 1e-6

    cal, state = search_state(header, netlist, netlist_text, folder, vdd)
    hot = simulate(armed_deck(header, netlist, state, preload("xdut.xarr")), folder / "idle_armed.sp")
    armed_a = value(hot, "i_avg_a")
    was_armed = armed(value(hot, "keep_n_min_v"), value(hot, "fire_b_min_v"), value(hot, "keep_n_end_v"), vdd)
    if not was_armed:
        raise ValueError("the keepers did not arm and fire in the hot read, or KEEP_N stayed low")

    print(f"code = {int(value(cal, 'code'))}")
    print(f"keepers_armed = {int(was_armed)}")
    print(f"i_quiet_ua = {-quiet_a * 1e6:.6g}")
    print(f"i_armed_ua = {-armed_a * 1e6:.6g}")
    print(f"i_standby_ua = {standby_ua(quiet_a, armed_a):.6g}")
    edges = {name: value(hot, f"t_{name}_s") for name in ("keep", "pre", "wl", "fire")}
    print(f"keep_before_pre_ps = {lead_ps(edges['keep'], edges['pre'], 'KEEP_N and PRE'):.4g}")
    print(f"fire_after_wl_ps = {lead_ps(edges['wl'], edges['fire'], 'WL0 and FIRE_B'):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"idle: {error}", file=sys.stderr)
        sys.exit(1)
