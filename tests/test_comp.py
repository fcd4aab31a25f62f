from pathlib import Path

import pytest

from scripts import comp

LOGIC = Path(__file__).parent / "cases" / "comp" / "logic.spice"


def test_value_takes_the_last_figure():
    text = "t_access_ns = 1.5\nother = 2\nt_access_ns = 1.25e+00\n"
    assert comp.value(text, "t_access_ns") == 1.25


def test_missing_and_failed_figures_raise():
    with pytest.raises(ValueError):
        comp.value("other = 1\n", "t_access_ns")
    with pytest.raises(ValueError):
        comp.value("t_access_ns = failed\n", "t_access_ns")


def test_delay_gain_known_answers():
    assert comp.delay_gain_pct(2.0, 1.5) == pytest.approx(25.0)
    assert comp.delay_gain_pct(2.0, 1.0) == pytest.approx(50.0)
    # swapped runs give a loss, not a gain
    assert comp.delay_gain_pct(1.5, 2.0) == pytest.approx(-33.333, abs=1e-3)
    with pytest.raises(ValueError):
        comp.delay_gain_pct(0.0, 1.0)


def test_state_nodes_are_the_inner_nodes_of_each_flop():
    nodes = comp.state_nodes(LOGIC.read_text())
    assert nodes == ["xcal.x36.a_1108_47#", "xcal.x36.a_27_47#", "xcal.x37.a_1108_47#", "xcal.x37.a_27_47#"]


def test_a_block_without_flops_or_missing_fails():
    text = LOGIC.read_text()
    with pytest.raises(ValueError):
        comp.state_nodes(text, block="odiram_ctrl")
    with pytest.raises(ValueError):
        comp.state_nodes(text, block="odiram_rowdec")
    with pytest.raises(ValueError):
        comp.state_nodes(text.replace(".subckt sky130_fd_sc_hd__dfrtp_1", ".subckt other_dfrtp_1"))


def test_shift_moves_nanoseconds_only():
    line = "VWL WL_SRC 0 PWL(0 0 3n 0 3.1n {vdd} 15n {vdd}) $ 5p n1"
    assert comp.shift(line, 15) == "VWL WL_SRC 0 PWL(0 0 18n 0 18.1n {vdd} 30n {vdd}) $ 5p n1"
    assert comp.shift("meas tran x find v(bl0) at=11.9n", 15) == "meas tran x find v(bl0) at=26.9n"


def test_step_limit_needs_one_plain_tran():
    assert comp.step_limit("x\n.tran 5p 16n\n.end") == f"x\n.tran 5p 16n 0 {comp.MAX_STEP}\n.end"
    with pytest.raises(ValueError):
        comp.step_limit("x\n.end")


def test_clock_has_the_sync_edges_then_the_read_edge():
    points = comp.clock().split()
    rises = [float(points[index][:-1]) for index in range(2, len(points) - 2, 2)
             if points[index + 1] == "0" and points[index + 3] == "{vdd}"]
    # the read edge leads the bench's precharge release at 2.1 ns by 0.7 ns
    assert rises == [2.1, 7.1, 12.1, comp.SYNC_NS + 1.4]


def test_read_deck_drives_both_keepers_from_the_logic():
    state = {"xcal.x36.a_1108_47#": 1.98, "xcal.x37.a_1108_47#": 0.0}
    text = comp.read_deck("header.spice", "cells.spice", True, LOGIC.read_text(), state)
    assert text.count("RD0 VDD 0 column") == 1
    assert " KEEP_N FIRE_B VREFK RD0 " in text and " KEEP_N FIRE_B VREFK RD1 " in text
    assert "XCAL CLK RST_N EN WARN TAP_SEL0 " in text and " KEEP_EN CAL_DONE CAL_FAIL VDD 0 odiram_cal" in text
    assert " RD0 RD1 0 0 " in text and " KEEP_EN 0 AQ0 " in text and " ACC_RD ACC_WR KEEP_N DQ0 " in text
    assert "XKLOAD2 0 FIRE_B VREFK KEEP_N VDD 0 keeper" in text
    assert "XSTB WLR WRR PRE FIRE_B VDD 0 strobe" in text
    assert ".ic v(xcal.x36.a_1108_47#)=1.98" in text and ".ic v(xcal.x37.a_1108_47#)=0" in text
    # the read starts after the synchroniser's edges, with WL rising at 3 ns in the read bench
    assert f"{3 + comp.SYNC_NS:g}n" in next(line for line in text.split("\n") if line.startswith("VWL"))
    assert "nand2" not in text


def test_read_deck_held_off_is_the_read_bench():
    held = comp.read_deck("header.spice", "cells.spice", False)
    assert "KEEP_N" not in held and "replica" not in held and "odiram_cal" not in held
    assert f".include {comp.ROOT / 'spice' / 'column.spice'}" in held


def test_read_deck_that_changed_shape_fails(tmp_path, monkeypatch):
    deck = tmp_path / "read.sp"
    deck.write_text("title\nXCOL0 BL0 PRE KEEP RD0 VDD 0 column\n.tran 5p 16n\n.control\n.endc\n")
    monkeypatch.setattr(comp, "READ_DECK", deck)
    with pytest.raises(ValueError):
        comp.read_deck("h", "n", True, LOGIC.read_text(), {})


def test_a_logic_port_that_the_bench_does_not_drive_fails():
    text = LOGIC.read_text().replace("keep_en cal_done cal_fail", "keep_en cal_done cal_fail scan_in")
    with pytest.raises(ValueError):
        comp.ports(text, "odiram_cal", {"clk": "CLK"})
    with pytest.raises(ValueError):
        comp.read_deck("h", "n", True, text, {})


def test_relative_includes_point_at_the_deck_folder(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../spice/column.spice\n.include /abs/kit.spice\n.end\n")
    text = comp.body(deck)
    assert f".include {(tmp_path / 'spice' / 'column.spice').resolve()}" in text
    assert ".include /abs/kit.spice" in text and ".end" not in text


def test_cal_deck_prints_each_state_node_in_a_low_clock_phase():
    text = comp.cal_deck("header.spice", "cells.spice", ["xcal.x36.a_1108_47#", "xcal.x37.a_27_47#"])
    assert ".save v(xcal.x36.a_1108_47#)" in text and ".temp 27" in text
    assert f"meas tran state1 find v(xcal.x37.a_27_47#) at={comp.STATE_TIME}" in text
    assert 'echo "state1 = $&state1"' in text
    assert f"meas tran state_clk find v(clk) at={comp.STATE_TIME}" in text


def test_cal_deck_stops_after_the_search_with_its_samples_moved():
    text = comp.cal_deck("header.spice", "cells.spice", ["xcal.x36.a_1108_47#"])
    assert ".tran 1n 1.4u 0 5n" in text and "3.2u" not in text
    assert "3.19e-6" not in text and "meas tran code0 find v(tap0) at=1.39e-6" in text
    # the state is taken in a low phase of the cal bench's clock (rising at 10 ns + n x 20 ns)
    phase = (comp.STATE_TIME_S * 1e9 - 10) % 20
    assert 10.1 < phase < 20


def test_search_only_fails_on_a_deck_of_another_length():
    with pytest.raises(ValueError):
        comp.search_only(".tran 1n 5u 0 5n\nmeas tran x find v(a) at=3.19e-6\n")
    with pytest.raises(ValueError):
        comp.search_only(".tran 1n 3.2u 0 5n\nmeas tran x find v(a) at=4e-6\n")


def test_clock_low_takes_the_undershoot_and_rejects_a_high_or_garbled_level():
    assert comp.clock_low(0.0, 1.98)
    assert comp.clock_low(-2.9e-5, 1.98)
    assert comp.clock_low(0.5, 1.98)
    assert not comp.clock_low(1.98, 1.98)
    assert not comp.clock_low(0.99, 1.98)
    assert not comp.clock_low(-999, 1.98)
    assert not comp.clock_low(-0.3, 1.98)


def test_fire_budget_known_answer():
    wl, fire, gate = 18.0e-9, 18.2e-9, 18.31e-9
    after_wl, to_gate = comp.fire_budget(wl, fire, gate)
    assert after_wl == pytest.approx(200.0)
    assert to_gate == pytest.approx(110.0)


def test_fire_budget_out_of_order_fails():
    with pytest.raises(ValueError):
        comp.fire_budget(18.0e-9, 18.31e-9, 18.2e-9)
    with pytest.raises(ValueError):
        comp.fire_budget(18.2e-9, 18.0e-9, 18.31e-9)


def test_armed_read_prints_the_fire_budget():
    state = {"xcal.x1.q": 1.0}
    text = comp.read_deck("header.spice", "cells.spice", True, LOGIC.read_text(), state)
    control = text[text.index(".control"):text.index(".endc")]
    for name in ("t_fire_s", "t_gate_s", "bl0_fire_v", "bl1_fire_v", "vrefk_fire_v"):
        assert f'echo "{name} = ' in control
    assert "v(xcol0.xkeep.kg)" in text


def test_keeper_gate_is_measured_only_once_keep_n_has_fallen():
    text = comp.read_deck("header.spice", "cells.spice", True, LOGIC.read_text(), {"xcal.x1.q": 1.0})
    control = text[text.index(".control"):text.index(".endc")]
    guard = control.index("if keep_n_low < half")
    gate = control.index("meas tran t_gate ")
    assert control.index("meas tran keep_n_low min v(keep_n)") < guard < gate < control.index("end", gate)
    # the fire itself does not wait for the arming
    assert control.index("meas tran t_fire ") < guard
