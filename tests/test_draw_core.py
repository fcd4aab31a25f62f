from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

from layout import draw_core  # noqa: E402

CASES = Path(__file__).parent / "cases" / "layout"
ROOT = Path(__file__).parent.parent


def test_chain_follows_either_orientation():
    resistors = [("XR1", ["N1", "A", "VSS"], "r", {}), ("XR2", ["N1", "N2", "VSS"], "r", {}),
                 ("XR3", ["B", "N2", "VSS"], "r", {})]
    assert draw_core.chain_nodes(resistors) == ["A", "N1", "N2", "B"]
    assert draw_core.chain_nodes(resistors[::-1]) == ["B", "N2", "N1", "A"]


def test_chain_refuses_parallel_pieces():
    ports, devices = draw_core.read_subckt(CASES / "chain.spice", "split")
    with pytest.raises(ValueError, match="not in series"):
        draw_core.chain_nodes(devices)


def test_ideal_capacitor_is_refused():
    with pytest.raises(ValueError, match="C1 is not a kit device"):
        draw_core.read_subckt(CASES / "chain.spice", "chain")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        draw_core.read_subckt(CASES / "chain.spice", "nothing")


def test_ladder_has_every_strip_and_port():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.draw_ladder(layout, ROOT / "spice" / "ladder.spice").cell
    ports, devices = draw_core.read_subckt(ROOT / "spice" / "ladder.spice", "ladder")
    bodies = layout.layer(*draw_core.LAYERS["polyres"])
    labels = layout.layer(*draw_core.LAYERS["met2_label"])
    resistors = [d for d in devices if "res" in d[2]]
    assert sum(1 for _ in cell.shapes(bodies).each()) == len(resistors) + 2
    assert set(shape.text.string for shape in cell.shapes(labels).each()) >= set(ports) | {f"TAP{code}" for code in range(6)}
