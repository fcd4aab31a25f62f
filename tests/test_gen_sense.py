import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))

from spice import gen_senseref  # noqa: E402
from spice import gen_strobe  # noqa: E402

CELL = "tests/cases/replica/bitcell.spice"


def lines(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line.startswith("X")]


def test_reference_divides_at_its_ratio(tmp_path):
    out = tmp_path / "senseref.spice"
    gen_senseref.write(out)
    strips = [fields for fields in lines(out) if fields[4].endswith("res_high_po")]
    assert len(strips) == gen_senseref.STRIPS
    # walk the string from VDD: VREF sits REF_FROM_BOTTOM strips above the footer
    nodes = [strips[0][1]] + [fields[2] for fields in strips]
    assert nodes[0] == "VDD" and nodes[-1] == "FOOT"
    assert len(nodes) - 1 - nodes.index("VREF") == gen_senseref.REF_FROM_BOTTOM
    # the drawer takes terminals only on the strips' near ends, at even places
    assert nodes.index("VREF") % 2 == 0 and (len(nodes) - 1) % 2 == 0
    footer = [fields for fields in lines(out) if fields[0] == "XMN1"][0]
    assert footer[1:4] == ["FOOT", "EN", "VSS"]
    assert any(fields[1:3] == ["VREF", "VSS"] and "cap_mim" in fields[3] for fields in lines(out))


def test_strobe_has_its_cells_and_loads_on_the_replica_bitline(tmp_path):
    out = tmp_path / "strobe.spice"
    gen_strobe.write(CELL, out)
    found = lines(out)
    on_rbl = [fields for fields in found if fields[0].startswith("XMN3_")]
    assert len(on_rbl) == gen_strobe.SELECTED + gen_strobe.UNSELECTED
    assert all("RBL" in fields[1:4] for fields in on_rbl)
    selected = [fields for fields in on_rbl if "WLR" in fields[1:4]]
    assert len(selected) == gen_strobe.SELECTED
    # each selected cell holds 0: its Q is VSS, and its QB node is its own
    pullups = [fields for fields in found if fields[0].startswith("XMP2_")]
    assert all(fields[1].startswith("QB") and fields[2] == "VSS" for fields in pullups)
    names = {fields[0] for fields in found}
    assert {"XMPRE", "XMDN", "XMDP", "XMBN", "XMBP", "XMCN", "XMCP"} <= names


def test_strobe_refuses_a_cell_without_its_devices(tmp_path):
    cell = tmp_path / "bitcell.spice"
    cell.write_text(".subckt bitcell BL WL WZ WR VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        gen_strobe.write(cell, tmp_path / "strobe.spice")
