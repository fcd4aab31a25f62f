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


def test_two_fingers_share_the_smaller_terminal():
    # the shared strip carries half the junction area of the two outer ones
    inner_drain = {"w": 12.0, "l": 0.4, "nf": 2, "ad": 1.74, "as": 3.48}
    columns, gates, width = draw_core.fingers("XMP2", ["QB", "Q", "VDD"], inner_drain)
    assert columns == ["VDD", "QB", "VDD"] and gates == [("Q", 0.4)] * 2 and width == 6.0
    inner_source = {"w": 2.52, "l": 0.15, "nf": 2, "ad": 0.731, "as": 0.365}
    columns, _, width = draw_core.fingers("XMN3", ["X", "WL", "BL"], inner_source)
    assert columns == ["X", "BL", "X"] and width == 1.26


def test_single_finger_runs_source_to_drain():
    columns, gates, width = draw_core.fingers("XM1", ["D", "G", "S"], {"w": 0.84, "l": 0.15})
    assert columns == ["S", "D"] and gates == [("G", 0.15)] and width == 0.84


def test_broken_finger_count_fails():
    for count in (0, 1.5):
        with pytest.raises(ValueError, match="not a finger count"):
            draw_core.fingers("XM1", ["D", "G", "S"], {"w": 1.0, "l": 0.15, "nf": count})


def test_fingers_join_a_string_from_either_end():
    items = []
    draw_core.fold(items, "nfet", ["A", "B"], [("G1", 0.15)], 1.0)
    draw_core.fold(items, "nfet", ["B", "C", "B"], [("G2", 0.15)] * 2, 1.0)
    draw_core.fold(items, "nfet", ["D", "B"], [("G3", 0.15)], 1.0)
    assert len(items) == 1
    assert items[0].columns == ["A", "B", "C", "B", "D"]
    assert [gate for gate, _ in items[0].gates] == ["G1", "G2", "G2", "G3"]
    draw_core.fold(items, "nfet", ["E", "F"], [("G4", 0.15)], 2.0)
    assert len(items) == 2


def test_replica_draws_every_finger():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.draw_replica(layout, ROOT / "spice" / "replica.spice").cell
    ports, devices = draw_core.read_subckt(ROOT / "spice" / "replica.spice", "replica")
    # one poly gate per finger, the two end dummies included
    fets = [d for d in devices if "fet" in d[2]]
    per_cell = sum(int(d[3].get("nf", 1)) for d in fets) // 16
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*draw_core.LAYERS["diff"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*draw_core.LAYERS["poly"])))
    assert (poly & diffusion).count() == per_cell * 18
    labels = layout.layer(*draw_core.LAYERS["met2_label"])
    assert {shape.text.string for shape in cell.shapes(labels).each()} >= set(ports)


def tracks(layout, cell):
    """Met2 track of each labelled net as (left, right, centre height)."""
    labels = layout.layer(*draw_core.LAYERS["met2_label"])
    metal = layout.layer(*draw_core.LAYERS["met2"])
    boxes = [shape.box for shape in cell.shapes(metal).each() if shape.box.height() < 300]
    found = {}
    for shape in cell.shapes(labels).each():
        point = shape.text.trans.disp
        for box in boxes:
            if box.contains(point):
                found[shape.text.string] = (box.left, box.right, (box.top + box.bottom) // 2)
    return found


def test_comparator_keeps_slow_nets_apart():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.draw_comparator(layout, ROOT / "spice" / "comparator.spice").cell
    found = tracks(layout, cell)
    pitch = draw_core.um(draw_core.TRACK_PITCH)
    for net in ("N1", "N2"):
        left, right, height = found[net]
        assert height <= min(y for _, _, y in found.values()) + 2 * pitch
        for other, (a, b, y) in found.items():
            if other != net and a < right and b > left:
                assert abs(y - height) >= 2 * pitch, (net, other)


def test_slow_net_takes_the_bottom_row():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.Cell(layout, "probe", ["A", "B"])
    cell.up = [("A", 1.0, 0.0), ("A", 5.0, 0.0), ("B", 2.0, 0.0), ("B", 4.0, 0.0)]
    cell.slow = ["B"]
    draw_core.route(cell, 1.0)
    found = tracks(layout, cell.cell)
    assert found["B"][2] < found["A"][2] - draw_core.um(draw_core.TRACK_PITCH)
    cell.slow = []
    other = draw_core.Cell(layout, "plain", ["A", "B"])
    other.up = list(cell.up)
    draw_core.route(other, 1.0)
    found = tracks(layout, other.cell)
    assert found["A"][2] < found["B"][2]


def nets_of(row):
    """Every net that a row's strings and taps touch."""
    found = set()
    for _, items in row.groups:
        for item in items:
            if isinstance(item, draw_core.String):
                found |= set(item.columns) | {net for net, _ in item.gates}
            else:
                found.add(item.net)
    return found


def test_keeper_pair_gives_each_side_one_drain_strip_and_keeps_stages_local():
    ports, devices = draw_core.read_subckt(ROOT / "spice" / "keeper.spice", "keeper")
    pair, lower, upper, clock = draw_core.keeper_tiers(devices)
    strings = [item for _, items in pair.groups for item in items if isinstance(item, draw_core.String)]
    pair_string = next(item for item in strings if "DA" in item.columns)
    assert pair_string.columns.count("DA") == pair_string.columns.count("DB") == 1
    # each of DA and DB has two strips among the resets and equaliser halves
    resets = next(item for _, items in lower.groups for item in items
                  if isinstance(item, draw_core.String) and "DB" in item.columns)
    assert resets.columns.count("DA") == resets.columns.count("DB") == 2
    # the first stage's outputs join only the first two tiers, the latch's only the middle two
    tiers = [nets_of(row) for row in (pair, lower, upper, clock)]
    assert [index for index, nets in enumerate(tiers) if "DA" in nets] == [0, 1]
    assert [index for index, nets in enumerate(tiers) if "DB" in nets] == [0, 1]
    assert [index for index, nets in enumerate(tiers) if "OUTA" in nets] == [1, 2]
    assert [index for index, nets in enumerate(tiers) if "KG" in nets] == [1, 2]


def test_keeper_refuses_an_unmatched_pair(tmp_path):
    text = (ROOT / "spice" / "keeper.spice").read_text().replace(
        "XMIB DB VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35", "XMIB DB VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35")
    netlist = tmp_path / "keeper.spice"
    netlist.write_text(text)
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError):
        draw_core.draw_keeper(layout, netlist)


def test_long_strings_break_for_taps():
    items = []
    for index in range(20):
        draw_core.fold(items, "sky130_fd_pr__nfet_01v8_lvt", ["VSS", "RBL", "VSS"], [("VSS", 0.15)] * 2, 1.26)
    assert len(items) > 1
    assert all(item.size() <= draw_core.MAX_STRING for item in items)
    assert sum(len(item.gates) for item in items) == 40


def test_strobe_and_reference_label_their_ports():
    for draw, name in ((draw_core.draw_strobe, "strobe"), (draw_core.draw_senseref, "senseref")):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout, ROOT / "spice" / f"{name}.spice").cell
        ports, _ = draw_core.read_subckt(ROOT / "spice" / f"{name}.spice", name)
        labels = layout.layer(*draw_core.LAYERS["met2_label"])
        assert {shape.text.string for shape in cell.shapes(labels).each()} >= set(ports)


def test_keeper_fits_the_column_pitch_with_one_spine_a_shared_net():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.draw_keeper(layout, ROOT / "spice" / "keeper.spice").cell
    assert cell.bbox().width() / 1000 <= 12.9
    spines = layout.layer(*draw_core.LAYERS["met3"])
    shapes = [shape.box for shape in cell.shapes(spines).each()]
    # DA and DB join the pair's channel to the second tier's, OUTA and KG the second to the third
    assert len(shapes) >= 4
    xs = sorted(box.center().x for box in shapes)
    assert all(b - a >= draw_core.SPINE_PITCH * 1000 - 1 for a, b in zip(xs, xs[1:]))


def test_tiers_without_room_for_a_spine_fail():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core.Cell(layout, "narrow", ["A", "B", "C", "D"])
    nets = {"n": "A", "p": "A"}
    rows = []
    for _ in range(2):
        row = draw_core.Row()
        row.add(("XM1", ["C", "B", "D"], "sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15}), nets)
        rows.append(row)
    # four nets in both tiers need three met3 pitches, over a tap and one device of 1.6 um
    with pytest.raises(ValueError, match="no room for the spine"):
        draw_core.draw_tiers(cell, rows, 0.3)
