"""Cycle sequences for the macro benches, their PWL stimulus, and the read-back check."""

import argparse
import sys
from pathlib import Path

import numpy as np

BITS, WORDS = 16, 16
PERIOD_NS = 20.0
EDGE_NS = 0.1
RESET_CYCLES = 3
SEARCH_WAIT = 24
CHECKERBOARD = 0x5555
MASK = (1 << BITS) - 1

# A cycle is (cs, we, address, data); data is what a write stores or a read expects.
IDLE = (0, 0, 0, 0)


def checkerboard(row):
    return CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ MASK


def march():
    """Checkerboard written and read back, then its inverse, and one idle cycle in which the
    last read is sampled."""
    cycles = [IDLE] * RESET_CYCLES
    for invert in (0, MASK):
        cycles += [(1, 1, row, checkerboard(row) ^ invert) for row in range(WORDS)]
        cycles += [(1, 0, row, checkerboard(row) ^ invert) for row in range(WORDS)]
    return cycles + [IDLE]


def alternating(pairs=8, wait=0):
    """Writes and reads in turn over every word, each read returning the word written just before,
    after wait idle cycles from the release of reset."""
    cycles = [IDLE] * (RESET_CYCLES + wait)
    for index in range(pairs):
        row, data = index % WORDS, checkerboard(index) ^ (MASK if index % 4 >= 2 else 0)
        cycles += [(1, 1, row, data), (1, 0, row, data)]
    return cycles + [IDLE] * 2


def calibrated():
    """The alternating sequence once the tap search has ended, which takes 20 cycles at tt."""
    return alternating(wait=SEARCH_WAIT)


def standby():
    """A few accesses, then the clock stops low and EN falls for the standby measurement."""
    cycles = [IDLE] * RESET_CYCLES
    cycles += [(1, 1, 0, 0x5555), (1, 1, 1, 0xAAAA), (1, 0, 0, 0x5555), (1, 0, 1, 0xAAAA)]
    return cycles + [IDLE] * 2


# Each sequence with whether its clock stops after the last cycle, with EN falling then.
SEQUENCES = {"march": (march, False), "alternating": (alternating, False), "calibrated": (calibrated, False),
             "standby": (standby, True)}


def preload(array):
    """An .ic card that starts every word at the checkerboard (Q high for a stored 1).

    A bistable array has no unique operating point, so without it the solver picks each
    cell's start, and figures that depend on earlier contents change with the solver.
    """
    if not array or any(char.isspace() for char in array):
        raise ValueError(f"not an instance name: {array!r}")
    values = []
    for row in range(WORDS):
        word = checkerboard(row)
        values += [f"v({array}.xc_{row}_{bit}.q)={'{vdd}' if word >> bit & 1 else '0'}" for bit in range(BITS)]
    return "\n".join([".ic " + " ".join(values[:BITS])] + ["+ " + " ".join(values[start:start + BITS]) for start in range(BITS, len(values), BITS)]) + "\n"


def rise_ns(cycle, start_ns):
    return start_ns + cycle * PERIOD_NS


def pwl(levels, start_ns, first_change_ns):
    """A PWL source text for one logic level a cycle, changing half a period before each rising edge."""
    points, last = [(0.0, levels[0])], levels[0]
    for cycle, level in enumerate(levels):
        if level != last:
            at = rise_ns(cycle, start_ns) - PERIOD_NS / 2
            if at < first_change_ns:
                raise ValueError("a change before the stimulus starts")
            points += [(at, last), (at + EDGE_NS, level)]
            last = level
    return "pwl(" + " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points) + ")"


def stimulus(cycles, start_ns, stop=False):
    """PWL sources named s_<port> for every input pin; the bench buffers them onto the macro's pins.

    With stop, the clock stays low after the last cycle and EN falls half a period later.
    """
    lines = [f"* {len(cycles)} cycles of {PERIOD_NS:g} ns, first rising edge at {start_ns:g} ns"]
    half = PERIOD_NS / 2
    clock = f"pulse(0 {{vdd}} {start_ns:g}n {EDGE_NS:g}n {EDGE_NS:g}n {half - EDGE_NS:g}n {PERIOD_NS:g}n{f' {len(cycles)}' if stop else ''})"
    lines.append(f"vs_clk s_clk 0 {clock}")
    lines.append(f"vs_en s_en 0 {pwl([1] * len(cycles) + [0] * stop, start_ns, 0)}")
    reset = [0] * RESET_CYCLES + [1] * (len(cycles) - RESET_CYCLES)
    lines.append(f"vs_rst_n s_rst_n 0 {pwl(reset, start_ns, 0)}")
    lines.append(f"vs_cs s_cs 0 {pwl([cycle[0] for cycle in cycles], start_ns, 0)}")
    lines.append(f"vs_we s_we 0 {pwl([cycle[1] for cycle in cycles], start_ns, 0)}")
    for bit in range(4):
        lines.append(f"vs_a{bit} s_a{bit} 0 {pwl([cycle[2] >> bit & 1 for cycle in cycles], start_ns, 0)}")
    # Data stays at the last written word through reads, as a bus would.
    held, data = 0, []
    for cs, we, _, word in cycles:
        held = word if cs and we else held
        data.append(held)
    for bit in range(BITS):
        lines.append(f"vs_d{bit} s_d{bit} 0 {pwl([word >> bit & 1 for word in data], start_ns, 0)}")
    return "\n".join(lines) + "\n"


def read_samples(cycles, start_ns):
    """(time in s, expected word) for every read: late in the cycle after the one that captured it."""
    return [((rise_ns(index, start_ns) + PERIOD_NS - 1.0) * 1e-9, word) for index, (cs, we, _, word) in enumerate(cycles) if cs and not we]


def load_table(path, columns):
    """An ngspice wrdata file: pairs of time and value columns. Returns time and a (points, columns) array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns and some rows, found {table.shape}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, table[:, 1::2]


def bit_errors(time, outputs, samples, vdd):
    """Count the bits that read wrong. A level between 30% and 70% of vdd is wrong either way."""
    if outputs.shape[1] != BITS:
        raise ValueError(f"expected {BITS} outputs, found {outputs.shape[1]}")
    if not samples:
        raise ValueError("no read to check")
    errors = 0
    for at, word in samples:
        if not time[0] <= at <= time[-1]:
            raise ValueError(f"read sample at {at * 1e9:g} ns lies outside the run")
        levels = np.array([np.interp(at, time, outputs[:, bit]) for bit in range(BITS)])
        expected = np.array([word >> bit & 1 for bit in range(BITS)])
        high, low = levels > 0.7 * vdd, levels < 0.3 * vdd
        errors += int(np.sum(np.where(expected == 1, ~high, ~low)))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("stimulus", help="write the PWL sources of a sequence")
    make.add_argument("sequence", choices=SEQUENCES)
    make.add_argument("output")
    make.add_argument("--start-ns", type=float, default=20.0)
    make.add_argument("--preload", metavar="ARRAY", help="start the array instance ARRAY at the checkerboard")
    check = commands.add_parser("check", help="count bit errors in a run's DOUT waveforms")
    check.add_argument("sequence", choices=SEQUENCES)
    check.add_argument("waveforms")
    check.add_argument("--vdd", type=float, required=True)
    check.add_argument("--start-ns", type=float, default=20.0)
    args = parser.parse_args(argv)
    sequence, stop = SEQUENCES[args.sequence]
    cycles = sequence()
    if args.command == "stimulus":
        text = stimulus(cycles, args.start_ns, stop)
        if args.preload:
            text += "* array contents at the start\n" + preload(args.preload)
        Path(args.output).write_text(f"* {args.sequence} stimulus, generated by scripts/patterns.py\n" + text)
        return 0
    time, outputs = load_table(args.waveforms, BITS)
    print(f"bit_errors = {bit_errors(time, outputs, read_samples(cycles, args.start_ns), args.vdd)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
