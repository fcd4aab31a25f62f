"""Kept tap with VLEAK just above its trip: the warning must stay low after the kicks."""

import os
import sys
from pathlib import Path

from scripts.ngspice_run import simulate, value
from spice import gen_ladder

# tap fractions of the ladder supply, code 0 highest, from the ladder's generator
TAP_FRACTIONS = [units / gen_ladder.TOTAL for units in gen_ladder.TAPS]
EDGE_NS = 0.1
EN_NS = 100
# The tap falls at 2.5 mV/us. At a few mV of overdrive the comparator takes about
# 150 ns to clear, which at 10 mV/us put the found trip 1.5 mV low and so the
# kept tap further from VLEAK than the row states.
RAMP_NS = (1000, 81000)
# The comparator starts with WARN low after enable, and at sf the ramp's start lies
# only about one hysteresis above VLEAK, so the ramp deck first selects the next
# higher tap, as the search does, and moves to the aimed one before the ramp.
ARRIVE_NS = 800
RAMP_SPAN_V = 0.1
# The falling WARN kicks VREF down by about 4 mV as it crosses, so the tap is read
# 100 ns earlier, when the ramp has moved it by only 0.25 mV.
LOOKBACK_NS = 100
SHORT_MV = 2
KICKS_NS = (600, 1000)
STOP_NS = 2600


def aimed_code(vleak, vdd):
    """The code whose tap lies highest below VLEAK. A VLEAK under every tap fails."""
    below = [code for code, fraction in enumerate(TAP_FRACTIONS) if fraction * vdd < vleak]
    if not below:
        raise ValueError(f"VLEAK of {vleak:.3g} V lies under every tap")
    return below[0]


def neighbour(code):
    """The tap the kick run briefly changes to: the next lower one, which cannot warn. The
    lowest tap has none, and gets the EN kick alone."""
    return code + 1 if code + 1 < len(TAP_FRACTIONS) else None


def scale_for(tap_v, code, vdd):
    if tap_v <= 0:
        raise ValueError(f"a tap of {tap_v:.3g} V")
    return tap_v / (TAP_FRACTIONS[code] * vdd)


def deck(header, netlist, code, supply, stop_ns, kicks=False, trip=False):
    """The replica and comparator on VDD and the ladder on its own supply (a PWL of ladder
    scale against time in ns). EN rises at 100 ns. With kicks, the selection changes to the
    neighbouring tap at 600 ns and back at 1000 ns. With trip, the tap at which the warning
    clears is printed, and the search's arrival from the next higher tap is copied at 800 ns,
    so the warning is high before the ramp whatever the hysteresis."""
    other = neighbour(code)

    def select(tap):
        if trip and code > 0 and tap == code - 1:
            return f"PWL(0 {{vdd}} {ARRIVE_NS}n {{vdd}} {ARRIVE_NS + EDGE_NS}n 0)"
        if trip and code > 0 and tap == code:
            return f"PWL(0 0 {ARRIVE_NS}n 0 {ARRIVE_NS + EDGE_NS}n {{vdd}})"
        if kicks and other is not None and tap == code:
            return f"PWL(0 {{vdd}} {KICKS_NS[0]}n {{vdd}} {KICKS_NS[0] + EDGE_NS}n 0 {KICKS_NS[1]}n 0 {KICKS_NS[1] + EDGE_NS}n {{vdd}})"
        if kicks and tap == other:
            return f"PWL(0 0 {KICKS_NS[0]}n 0 {KICKS_NS[0] + EDGE_NS}n {{vdd}} {KICKS_NS[1]}n {{vdd}} {KICKS_NS[1] + EDGE_NS}n 0)"
        return "{vdd}" if tap == code else "0"

    ladder = " ".join(f"{time:g}n {{{scale:.6f}*vdd}}" for time, scale in supply)
    lines = [
        f"* tap {code} with the ladder supply stepped or ramped",
        f".include {header}",
        f".include {netlist}",
        "",
        "* sensor core, the ladder on its own supply",
        "XREP VLEAK VDD 0 replica",
        "XLAD TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 EN VREF VDDL 0 ladder",
        "XCMP VLEAK VREF EN WARN VDD 0 comparator",
        "",
        "* supplies, enable and tap selects through kit buffers",
        "VDD VDD 0 {vdd}",
        f"VDDL VDDL 0 PWL({ladder})",
        f"VEN EN_SRC 0 PWL(0 0 {EN_NS}n 0 {EN_NS + EDGE_NS}n {{vdd}})",
        "XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2",
    ]
    for tap in range(len(TAP_FRACTIONS)):
        lines.append(f"VTS{tap} TS{tap}_SRC 0 {select(tap)}")
        lines.append(f"XBTS{tap} TS{tap}_SRC 0 0 VDD VDD TAP_SEL{tap} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* loads: the synchroniser's first flop and the wires",
        "XSYNC 0 WARN 0 0 VDD VDD WARN_Q sky130_fd_sc_hd__dfxtp_1",
        "CVLEAK VLEAK 0 2f $ wire estimate",
        "CWARN WARN 0 5f $ wire estimate",
        "",
        "* VLEAK rests on femtoamp currents, far below the default gmin of 1 pS",
        ".option gmin=1e-15",
        ".save v(VDD) v(VLEAK) v(VREF) v(WARN)",
        f".tran 1n {stop_ns}n 0 {10 if kicks else 20}n",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let vdd_v = -999",
        "let vleak_start = -999",
        "let vref_end = -999",
        "let warn_max = -999",
        "let vleak_low = -999",
        f"meas tran vdd_v find v(vdd) at={EN_NS / 2}n",
        f"meas tran vleak_start find v(vleak) at={EN_NS - 10}n",
        f"meas tran vref_end find v(vref) at={stop_ns - 10}n",
        f"meas tran warn_max max v(warn) from={EN_NS + 50}n to={stop_ns - 10}n",
        f"meas tran vleak_low min v(vleak) from={EN_NS}n to={stop_ns - 10}n",
        'echo "vdd_v = $&vdd_v"',
        'echo "vleak_start_v = $&vleak_start"',
        'echo "vref_end_v = $&vref_end"',
        'echo "warn_max_v = $&warn_max"',
        'echo "vleak_low_v = $&vleak_low"',
    ]
    if trip:
        lines += [
            "let half = vdd_v / 2",
            "let trip_tap = -999",
            "let t_clear = -999",
            f"meas tran t_clear when v(warn)=$&half fall=1 td={RAMP_NS[0]}n",
            f"let t_before = t_clear - {LOOKBACK_NS}e-9",
            "meas tran trip_tap find v(vref) at=$&t_before",
            'echo "trip_tap_v = $&trip_tap"',
        ]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # VLEAK before enable, at the nominal ladder
    first = simulate(deck(header, netlist, 0, [(0, 1.0)], EN_NS + 60), folder / "vleak.sp")
    vleak = value(first, "vleak_start_v")
    code = aimed_code(vleak, vdd)

    # Where the search would keep this tap: the ladder falls slowly from a tap 100 mV (or
    # half of VLEAK) over VLEAK, with the warning high, until the warning clears.
    span = min(RAMP_SPAN_V, vleak / 2)
    high, low = (scale_for(vleak + offset, code, vdd) for offset in (span, -span))
    ramp = simulate(deck(header, netlist, code, [(0, high), (RAMP_NS[0], high), (RAMP_NS[1], low)],
                         RAMP_NS[1], trip=True), folder / "ramp.sp")
    trip = value(ramp, "trip_tap_v")

    # VLEAK just short of that trip, so the search keeps the tap, then kicked by EN and by
    # a change to the neighbouring tap and back, with the warning low.
    scale = scale_for(trip - SHORT_MV / 1000, code, vdd)
    kicked = simulate(deck(header, netlist, code, [(0, scale)], STOP_NS, kicks=True), folder / "kicked.sp")
    half = value(kicked, "vdd_v") / 2
    tap = value(kicked, "vref_end_v")

    print(f"code = {code}")
    print(f"vleak_v = {vleak:.6g}")
    print(f"trip_offset_mv = {1000 * (vleak - trip):.6g}")
    print(f"margin_mv = {1000 * (value(kicked, 'vleak_start_v') - tap):.6g}")
    print(f"kick_down_mv = {1000 * (value(kicked, 'vleak_start_v') - value(kicked, 'vleak_low_v')):.6g}")
    print(f"tap_changes = {0 if neighbour(code) is None else 2}")
    print(f"warning_after = {int(value(kicked, 'warn_max_v') > half)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"trip_margin: {error}", file=sys.stderr)
        sys.exit(1)
