"""Tests of the reference bench's generator."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

import gen_vrefk  # noqa: E402


def times(line):
    return [float(value) for value in re.findall(r"([\d.]+)n ", line)]


def test_sixteen_keepers_share_the_reference_and_fire():
    deck = gen_vrefk.deck()
    keepers = re.findall(r"(?m)^XK\d+ BL\d+ FIRE_B VREFK KEEP_N VDD 0 keeper$", deck)
    assert len(keepers) == gen_vrefk.COLUMNS == 16
    assert deck.count("when v(fire_b)=half fall=") == gen_vrefk.READS


def test_stand_ins_run_forward_and_keep_their_order():
    deck = gen_vrefk.deck()
    lines = {line.split()[0]: line for line in deck.split("\n") if line.startswith(("VKEEP", "VPRE", "VWL", "VBL"))}
    for name, line in lines.items():
        points = times(line)
        assert points == sorted(points), name
    # in every read KEEP_N falls before the precharge lets go, and that before WL rises
    keep, pre, wl = times(lines["VKEEP"]), times(lines["VPRE"]), times(lines["VWL"])
    for read in range(gen_vrefk.READS):
        assert keep[4 * read + 1] < pre[4 * read + 1] < wl[4 * read + 1]


def test_the_run_covers_the_last_read():
    deck = gen_vrefk.deck()
    stop = float(re.search(r"(?m)^\.tran \S+ ([\d.]+)n", deck).group(1))
    last_fall = max(times(next(line for line in deck.split("\n") if line.startswith("VWL"))))
    assert stop >= last_fall
