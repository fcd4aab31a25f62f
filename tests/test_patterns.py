import re
from pathlib import Path

import numpy as np
import pytest

from scripts import patterns


def waves(cycles, start_ns, vdd, flip=None):
    """Ideal DOUT waveforms that hold each read's word from its capture to the next capture."""
    time = np.arange(0, (len(cycles) + 1) * patterns.PERIOD_NS, 0.5) * 1e-9
    outputs = np.zeros((len(time), patterns.BITS))
    for at, word in patterns.read_samples(cycles, start_ns):
        window = (time > at - 8e-9) & (time <= at + 1e-9)
        for bit in range(patterns.BITS):
            outputs[window, bit] = vdd * (word >> bit & 1)
    if flip:
        for at, bit, level in flip:
            outputs[np.argmin(abs(time - at)), bit] = level
    return time, outputs


def test_march_reads_back_every_word_twice():
    cycles = patterns.march()
    reads = [cycle for cycle in cycles if cycle[0] and not cycle[1]]
    assert len(reads) == 32
    assert {cycle[3] for cycle in reads} == {0x5555, 0xAAAA}
    assert reads[0][3] == 0x5555 and reads[16][3] == 0xAAAA


def test_pwl_changes_half_a_period_before_the_edge():
    text = patterns.pwl([0, 1, 1, 0], 20.0, 0)
    assert text == "pwl(0n 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)"


def test_clean_run_has_no_errors():
    cycles = patterns.march()
    time, outputs = waves(cycles, 20.0, 1.8)
    assert patterns.bit_errors(time, outputs, patterns.read_samples(cycles, 20.0), 1.8) == 0


def test_single_and_whole_word_errors_are_counted():
    cycles = patterns.march()
    samples = patterns.read_samples(cycles, 20.0)
    first, word = samples[0]
    one = [(first, 0, 0.0)]  # bit 0 of 0x5555 is 1
    time, outputs = waves(cycles, 20.0, 1.8, one)
    assert patterns.bit_errors(time, outputs, samples, 1.8) == 1
    every = [(first, bit, 1.8 * (1 - (word >> bit & 1))) for bit in range(16)]
    time, outputs = waves(cycles, 20.0, 1.8, every)
    assert patterns.bit_errors(time, outputs, samples, 1.8) == 16


def test_middle_level_is_wrong_either_way():
    cycles = patterns.march()
    samples = patterns.read_samples(cycles, 20.0)
    first, _ = samples[0]
    time, outputs = waves(cycles, 20.0, 1.8, [(first, 0, 0.9), (first, 1, 0.9)])
    assert patterns.bit_errors(time, outputs, samples, 1.8) == 2


def test_waves_shifted_by_a_cycle_fail():
    cycles = patterns.march()
    time, outputs = waves(cycles, 40.0, 1.8)
    assert patterns.bit_errors(time, outputs, patterns.read_samples(cycles, 20.0), 1.8) > 100


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        patterns.load_table(tmp_path / "absent.txt", 16)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 nonsense\n")
    with pytest.raises(ValueError):
        patterns.load_table(garbled, 16)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(ValueError):
        patterns.load_table(short, 16)


def test_sample_outside_the_run_fails():
    cycles = patterns.march()
    time, outputs = waves(cycles, 20.0, 1.8)
    with pytest.raises(ValueError):
        patterns.bit_errors(time[:100], outputs[:100], patterns.read_samples(cycles, 20.0), 1.8)


def test_check_command_reads_a_wrdata_file(tmp_path, capsys):
    cycles = patterns.march()
    time, outputs = waves(cycles, 20.0, 1.62)
    table = np.column_stack([column for bit in range(16) for column in (time, outputs[:, bit])])
    path = tmp_path / "dout.txt"
    np.savetxt(path, table)
    patterns.main(["check", "march", str(path), "--vdd", "1.62"])
    assert capsys.readouterr().out.strip() == "bit_errors = 0"


def test_preload_starts_every_cell_at_the_checkerboard():
    text = patterns.preload("xdut.xarr")
    values = re.findall(r"v\(xdut\.xarr\.xc_(\d+)_(\d+)\.q\)=(\S+)", text)
    assert len(values) == 256
    level = {(int(row), int(bit)): value for row, bit, value in values}
    assert level[0, 0] == "{vdd}" and level[0, 1] == "0"
    assert level[1, 0] == "0" and level[1, 1] == "{vdd}"
    assert text.startswith(".ic ") and all(line.startswith(("+ ", ".ic ")) for line in text.splitlines())


def test_preload_needs_an_instance_name():
    for name in ("", "x arr"):
        with pytest.raises(ValueError):
            patterns.preload(name)


def test_march_deck_runs_past_the_last_sample_and_no_further_than_a_cycle():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "march.sp").read_text()
    stop_ns = float(re.search(r"(?m)^\.tran\s+\S+\s+([\d.]+)n", deck).group(1))
    last = max(at for at, _ in patterns.read_samples(patterns.march(), 20.0)) * 1e9
    assert last < stop_ns <= last + patterns.PERIOD_NS


def test_calibrated_window_opens_on_the_first_write():
    cycles = patterns.calibrated()
    first = next(index for index, cycle in enumerate(cycles) if cycle[0])
    assert first == patterns.RESET_CYCLES + patterns.SEARCH_WAIT == 27
    assert cycles[first][1] == 1 and cycles[first + 1][1] == 0
    assert cycles[first:first + 16] == patterns.alternating()[patterns.RESET_CYCLES:patterns.RESET_CYCLES + 16]
    # the wired power bench averages from that edge over the sixteen accesses
    deck = (Path(__file__).resolve().parents[1] / "benches" / "power_wired.sp").read_text()
    start = patterns.rise_ns(first, 20.0)
    assert start == 560.0
    assert f"from={start:g}n to={start + 16 * patterns.PERIOD_NS:g}n" in deck
