from pathlib import Path

import pytest

from scripts import wired_logic
from scripts.yosys_to_spice import read_kit_ports

CASES = Path(__file__).parent / "cases"
WIRED = CASES / "wired"
CELLS = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__dfxtp_1"]


def kit():
    return read_kit_ports(CASES / "tiny_kit.spice", CELLS)


def extracted():
    return {cell: (WIRED / f"{cell}.spice").read_text() for cell in CELLS}


def test_wire_per_sink():
    name, ports, instances = wired_logic.read_block((WIRED / "tiny_block.spice").read_text())
    assert name == "tiny"
    loads = wired_logic.wire_loads(ports, instances, kit())
    # a port counts as one more connection, a lone driver gets no wire
    assert loads == pytest.approx({"clk": 3.0, "a": 3.0, "b": 1.5, "q": 3.0, "n5": 1.5, "n7": 1.5})
    assert "n8" not in loads


def test_wired_netlist():
    text = wired_logic.wired((WIRED / "tiny_block.spice").read_text(), extracted(), kit())
    lines = text.splitlines()
    assert ".subckt tiny_and2_1 A B VGND VNB VPB VPWR X" in lines
    assert ".subckt tiny_dfxtp_1 CLK D VGND VNB VPB VPWR Q" in lines
    assert any(line.startswith("X1 X a_59_75 VPWR VPB sky130_fd_pr__pfet_01v8_hvt") for line in lines)
    assert ".subckt tiny_wired clk a b q VDD VSS" in lines
    assert "X1 clk n5 VSS VSS VDD VDD q tiny_dfxtp_1" in lines
    assert "Cwire_b b VSS 1.5f" in lines
    assert "Cwire_q q VSS 3f" in lines
    assert lines[-1] == ".ends tiny_wired"
    # no kit cell name is left for the simulator to take from the kit
    assert not any(line.split()[-1].startswith("sky130_fd_sc_hd__") for line in lines if line.startswith("X"))


def test_extracted_ports_in_another_order_fail():
    views = extracted()
    views[CELLS[0]] = views[CELLS[0]].replace("A B VGND", "B A VGND")
    with pytest.raises(wired_logic.WiringError, match="ports"):
        wired_logic.wired((WIRED / "tiny_block.spice").read_text(), views, kit())


def test_instance_with_a_missing_pin_fails():
    block = (WIRED / "tiny_block.spice").read_text().replace("X3 n7 q VSS", "X3 n7 VSS")
    with pytest.raises(wired_logic.WiringError, match="X3"):
        wired_logic.wired(block, extracted(), kit())


def test_signal_on_a_supply_pin_fails():
    block = (WIRED / "tiny_block.spice").read_text().replace("X0 a b VSS VSS VDD VDD", "X0 a b VSS n5 VDD VDD")
    with pytest.raises(wired_logic.WiringError, match="supply pin"):
        wired_logic.wired(block, extracted(), kit())


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends tiny", ""),
    lambda text: text.replace(".subckt tiny clk a b q VDD VSS", ".subckt tiny clk a b q"),
    lambda text: text.replace("X2 clk a", "R2 clk a"),
    lambda text: "",
])
def test_garbled_block_fails(garble):
    with pytest.raises(wired_logic.WiringError):
        wired_logic.read_block(garble((WIRED / "tiny_block.spice").read_text()))


def test_extracted_cell_without_devices_fails():
    views = extracted()
    views[CELLS[1]] = ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\nCw0 CLK VPB 7e-17\n.ends\n"
    with pytest.raises(wired_logic.WiringError, match="no devices"):
        wired_logic.wired((WIRED / "tiny_block.spice").read_text(), views, kit())


def test_main_writes_the_view_and_fails_on_a_missing_cell(tmp_path):
    output = tmp_path / "tiny_wired.spice"
    arguments = [str(WIRED / "tiny_block.spice"), "--kit", str(CASES / "tiny_kit.spice"), "-o", str(output)]
    assert wired_logic.main(arguments + ["--cells", str(WIRED)]) == 0
    assert ".subckt tiny_wired" in output.read_text()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{CELLS[0]}.spice").write_text(extracted()[CELLS[0]])
    missing = tmp_path / "missing.spice"
    assert wired_logic.main(arguments[:-1] + [str(missing), "--cells", str(tmp_path / "cells")]) == 1
    assert not missing.exists()
