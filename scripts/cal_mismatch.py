"""Calibration at 27 C and the hot warning, on one mismatch sample of the sensor."""

import os
import sys
from pathlib import Path

from scripts.ngspice_run import simulate, value

TAPS = 6
EDGE_NS = 0.1
EN_NS = 100
RESET_NS = 600
STOP_NS = 3700
HOT_WATCH_NS = 1000
SAME_DRAW_MV = 0.1


def code_times():
    """When odiram_cal puts each code on the ladder, and when it samples WARN for it.

    The clock rises at 10 ns + n x 20 ns and RST_N rises at 600 ns, as in the cal bench.
    Code 0 is selected from reset. Each code lasts five cycles, and WARN is taken three
    edges after the code changes, then passes the synchroniser, so a code is judged on
    WARN 60 ns after it is set.
    """
    first_edge = RESET_NS + 10
    starts = [0] + [first_edge + 80 + 100 * (code - 1) for code in range(1, TAPS)]
    samples = [first_edge + 40] + [start + 60 for start in starts[1:]]
    return starts, samples


def kept_code(warnings):
    """The first code whose warning is low, and whether every code warned (code 5 is kept)."""
    if len(warnings) != TAPS:
        raise ValueError(f"{len(warnings)} decisions for {TAPS} codes")
    for code, warned in enumerate(warnings):
        if not warned:
            return code, False
    return TAPS - 1, True


def select_waveforms(last_code):
    """PWL points of each TAP_SEL line when the search walks from code 0 to last_code and stays."""
    if not 0 <= last_code < TAPS:
        raise ValueError(f"tap code {last_code} is outside 0 to {TAPS - 1}")
    starts, _ = code_times()
    waves = []
    for tap in range(TAPS):
        points = [(0.0, int(tap == 0))]
        for code in range(1, last_code + 1):
            level = int(tap == code)
            if level != points[-1][1]:
                points += [(starts[code], points[-1][1]), (starts[code] + EDGE_NS, level)]
        waves.append(points)
    return waves


def pwl(points):
    return "PWL(" + " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points) + ")"


def deck(header, netlist, temp, last_code):
    """The sensor from power-up: EN at 100 ns, then the search's tap sequence up to last_code.

    The replica, ladder and comparator are placed before anything else, so that they take
    the same mismatch draw in every run of a sample. Runs differ only in their sources and
    their temperature.
    """
    _, samples = code_times()
    lines = [
        f"* sensor at {temp} C, taps stepped to code {last_code}",
        f".include {header}",
        f".include {netlist}",
        f".temp {temp}",
        "",
        "* sensor core",
        "XREP VLEAK VDD 0 replica",
        "XLAD TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 EN VREF VDD 0 ladder",
        "XCMP VLEAK VREF EN WARN VDD 0 comparator",
        "",
        "* supply, enable and tap selects through kit buffers, as the search logic drives them",
        "VDD VDD 0 {vdd}",
        f"VEN EN_SRC 0 {pwl([(0, 0), (EN_NS, 0), (EN_NS + EDGE_NS, 1)])}",
        "XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2",
    ]
    for tap, points in enumerate(select_waveforms(last_code)):
        lines.append(f"VTS{tap} TS{tap}_SRC 0 {pwl(points)}")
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
        f".tran 1n {STOP_NS}n 0 5n",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let vdd_v = -999",
        "let vleak_start = -999",
        "let vleak_end = -999",
        "let vref_end = -999",
        "let warn_watch = -999",
        "let warn_hot = -999",
        f"meas tran vdd_v find v(vdd) at={EN_NS / 2}n",
        f"meas tran vleak_start find v(vleak) at={EN_NS - 10}n",
        f"meas tran vleak_end find v(vleak) at={STOP_NS - 10}n",
        f"meas tran vref_end find v(vref) at={STOP_NS - 10}n",
        f"meas tran warn_watch max v(warn) from={samples[last_code]}n to={STOP_NS - 10}n",
        f"meas tran warn_hot min v(warn) from={STOP_NS - 10 - HOT_WATCH_NS}n to={STOP_NS - 10}n",
    ]
    for code, time in enumerate(samples):
        lines += [f"let warn_{code} = -999", f"meas tran warn_{code} find v(warn) at={time}n"]
    lines += [
        'echo "vdd_v = $&vdd_v"',
        'echo "vleak_start_v = $&vleak_start"',
        'echo "vleak_end_v = $&vleak_end"',
        'echo "vref_end_v = $&vref_end"',
        'echo "warn_watch_v = $&warn_watch"',
        'echo "warn_hot_v = $&warn_hot"',
    ]
    lines += [f'echo "warn_{code}_v = $&warn_{code}"' for code in range(TAPS)]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    hot_temp = float(os.environ["SIGNOFF_TEMP"])

    # search at 27 C with every code visited, to read each decision
    search = simulate(deck(header, netlist, 27, TAPS - 1), folder / "search27.sp")
    half = value(search, "vdd_v") / 2
    warnings = [value(search, f"warn_{code}_v") > half for code in range(TAPS)]
    code, failed = kept_code(warnings)

    # the same sequence stopped at the kept code, at 27 C and hot
    held_text = deck(header, netlist, 27, code)
    hot_text = deck(header, netlist, f"{hot_temp:g}", code)
    held = simulate(held_text, folder / "held27.sp")
    hot = simulate(hot_text, folder / "held_hot.sp")

    # Sources differ between the search and the held run, never the devices, so VLEAK
    # before enable must agree to the microvolt if the two runs drew the same mismatch.
    drift_mv = 1000 * abs(value(search, "vleak_start_v") - value(held, "vleak_start_v"))
    if drift_mv > SAME_DRAW_MV:
        raise RuntimeError(f"VLEAK differs by {drift_mv:.3g} mV between runs of one sample")
    replayed = [value(held, f"warn_{index}_v") > half for index in range(code + 1)]
    if replayed != warnings[:code + 1]:
        raise RuntimeError(f"the held run decided {replayed}, the search {warnings[:code + 1]}")

    print(f"code = {code}")
    print(f"cal_fail = {int(failed)}")
    print(f"warning_after = {int(failed or value(held, 'warn_watch_v') > half)}")
    print(f"warning_hot = {int(value(hot, 'warn_hot_v') > half)}")
    print(f"vleak_27_v = {value(held, 'vleak_end_v'):.6g}")
    print(f"vleak_hot_v = {value(hot, 'vleak_end_v'):.6g}")
    print(f"threshold_error_mv = {1000 * (value(held, 'vref_end_v') - value(held, 'vleak_end_v')):.6g}")
    print(f"hot_margin_mv = {1000 * (value(hot, 'vref_end_v') - value(hot, 'vleak_end_v')):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"cal_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
