"""Compensation bench: calibrate at 27 C, hold the code, then read hot with keepers on and held off."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CAL_DECK = ROOT / "benches" / "cal.sp"
READ_DECK = ROOT / "benches" / "read.sp"
TAPS = 6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed!$", re.I | re.M)


def value(text, name):
    """The last 'name = number' that a run printed. A missing or failed figure raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"the run printed no {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise ValueError(f"{name} = {found[-1]} is not a number")
    return float(found[-1])


def one_hot(code):
    if not 0 <= code < TAPS or code != int(code):
        raise ValueError(f"tap code {code} is outside 0 to {TAPS - 1}")
    return [int(index == code) for index in range(TAPS)]


def delay_gain_pct(without_keepers, with_keepers):
    """Read delay saved by the keepers, as a share of the delay with them held off."""
    if without_keepers <= 0 or with_keepers <= 0:
        raise ValueError("a read delay must be positive")
    return 100.0 * (without_keepers - with_keepers) / without_keepers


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


def cal_deck(header, netlist):
    return f"* calibration at 27 C\n.include {header}\n.include {netlist}\n.temp 27\n{body(CAL_DECK)}\n.end\n"


def read_deck(header, netlist, code, keepers):
    """The read bench with both columns' KEEP_N taken from the sensor's warning, or held high."""
    text = body(READ_DECK)
    if keepers:
        columns = re.findall(r"(?im)^(XCOL\d+ \S+ \S+) VDD (\S+ VDD 0 column)$", text)
        if len(columns) != 2:
            raise ValueError("the read bench no longer has two columns with KEEP_N tied to VDD")
        text = re.sub(r"(?im)^(XCOL\d+ \S+ \S+) VDD (\S+ VDD 0 column)$", r"\1 KEEP_N \2", text)
        levels = one_hot(code)
        sensor = [
            "* sensor with the 27 C code held",
            "VEN EN_SRC 0 {vdd}",
            "XBEN EN_SRC 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2",
            *(f"VTS{tap} TS{tap}_SRC 0 {'{vdd}' if level else '0'}\n"
              f"XBTS{tap} TS{tap}_SRC 0 0 VDD VDD TAP_SEL{tap} sky130_fd_sc_hd__buf_2" for tap, level in enumerate(levels)),
            "XREP VLEAK VDD 0 replica",
            "XLAD TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 EN VREF VDD 0 ladder",
            "XCMP VLEAK VREF EN WARN VDD 0 comparator",
            "* keeper enable during the read, as the control logic forms it",
            "VACC ACC_SRC 0 PWL(0 0 2.9n 0 3n {vdd} 12n {vdd} 12.1n 0)",
            "XBACC ACC_SRC 0 0 VDD VDD ACC_RD sky130_fd_sc_hd__buf_2",
            "XKEEP WARN ACC_RD 0 0 VDD VDD KEEP_N sky130_fd_sc_hd__nand2_1",
            ".option gmin=1e-15",
            ".save v(warn) v(vleak) v(vref)",
        ]
        text = text.replace(".control", "\n".join(sensor) + "\n.control", 1)
        text = text.replace(".endc", "meas tran warn_v find v(warn) at=2n\necho \"warn_level_v = $&warn_v\"\n.endc", 1)
    return f"* read, keepers {'on' if keepers else 'held off'}\n.include {header}\n.include {netlist}\n{text}\n.end\n"


def simulate(deck_text, path):
    path = Path(path)
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        line = next((line for line in log.split("\n") if ERROR.search(line)), f"exit code {done.returncode}")
        raise RuntimeError(f"{path.name}: {line.strip()}")
    return log


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])

    cal = simulate(cal_deck(header, netlist), folder / "cal27.sp")
    code = int(value(cal, "code"))
    print(f"code = {code}")
    print(f"vleak_27_v = {value(cal, 'vleak'):.6g}")

    hot = simulate(read_deck(header, netlist, code, True), folder / "read_on.sp")
    cold = simulate(read_deck(header, netlist, code, False), folder / "read_off.sp")
    with_keepers, without_keepers = value(hot, "t_access_ns"), value(cold, "t_access_ns")
    print(f"warning_hot = {int(value(hot, 'warn_level_v') > vdd / 2)}")
    print(f"t_access_on_ns = {with_keepers:.6g}")
    print(f"t_access_off_ns = {without_keepers:.6g}")
    print(f"delay_gain_pct = {delay_gain_pct(without_keepers, with_keepers):.6g}")
    print(f"rd_one_held = {int(value(hot, 'rd_one_min_v') > vdd / 2)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"comp: {error}", file=sys.stderr)
        sys.exit(1)
