import numpy as np
import pytest

from scripts import model

GRID = np.linspace(0.0, 1.8, 91)


def triangle(current, capacitance, start=2e-9, top=12e-9, end=22e-9, level_top=1.8):
    """A node forced up and down the model's triangle, with the source current that ngspice
    would print: i = I_node - C dV/dt."""
    time = np.linspace(0, 25e-9, 5001)
    slope = level_top / (top - start)
    level = np.interp(time, [0, start, top, end, 25e-9], [0, 0, level_top, 0, 0])
    rate = np.where((time > start) & (time < top), slope, np.where((time > top) & (time < end), -slope, 0.0))
    return time, current(level) - capacitance * rate


def test_triangle_gives_static_current_and_capacitance():
    def cell(v):
        return 60e-6 - 40e-6 * v
    time, source = triangle(cell, 50e-15)
    static, capacitance = model.ramp_branches(time, source, 2e-9, 12e-9, 22e-9, 1.8, GRID)
    assert static[45] == pytest.approx(cell(GRID[45]), rel=1e-3)
    assert capacitance[45] == pytest.approx(50e-15, rel=1e-3)
    # a current that flows the other way keeps its sign
    time, source = triangle(lambda v: -cell(v), 20e-15)
    static, capacitance = model.ramp_branches(time, source, 2e-9, 12e-9, 22e-9, 1.8, GRID)
    assert static[10] == pytest.approx(-cell(GRID[10]), rel=1e-3)
    assert capacitance[10] == pytest.approx(20e-15, rel=1e-3)


def test_a_ramp_with_too_few_points_fails():
    time = np.linspace(0, 25e-9, 20)
    with pytest.raises(ValueError):
        model.ramp_branches(time, np.zeros(20), 2e-9, 12e-9, 22e-9, 1.8, GRID)


def test_crossings_by_sense():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.interp(time, [0, 5e-9, 10e-9], [0, 1.0, 0])
    assert model.crossing(time, signal, 0.5, rising=True) == pytest.approx(2.5e-9, rel=1e-6)
    assert model.crossing(time, signal, 0.5, rising=False) == pytest.approx(7.5e-9, rel=1e-6)
    with pytest.raises(ValueError):
        model.crossing(time, signal, 1.5, rising=True)


def test_static_trip_of_a_falling_transfer():
    bl = np.linspace(0, 1.8, 361)
    rd = np.clip(1.8 - 6.0 * (bl - 0.4), 0, 1.8)
    assert model.static_trip(bl, rd, 0.9) == pytest.approx(0.55, abs=1e-3)
    with pytest.raises(ValueError):
        model.static_trip(bl, np.full_like(bl, 1.8), 0.9)


def test_rd_charge_counts_pull_down_only():
    time = np.linspace(0, 4e-9, 401)
    bl = np.where(time < 2e-9, 0.2, 0.8)
    sweep_bl = np.array([0.0, 0.5, 1.0])
    pull = np.array([-3e-6, 0.0, 10e-6])
    # 2 ns at 0.8 V, where the inverter pulls 6 uA out of RD; the first 2 ns push, not counted
    assert model.rd_charge(time, bl, sweep_bl, pull, 4e-9) == pytest.approx(12e-15, rel=2e-2)


def test_word_line_edge_is_a_share_of_the_settled_current():
    time = np.linspace(0, 2.5e-9, 2501)
    current = np.interp(time, [0, 0.6e-9, 0.8e-9, 2.5e-9], [0, 0, 80e-6, 80e-6])
    edge = model.word_line_edge({"time": time, "i_s0": current}, 0.7e-9)
    assert edge[list(model.EDGE).index(0.0)] == pytest.approx(0.5, abs=0.01)
    assert edge[-1] == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(ValueError):
        model.word_line_edge({"time": time, "i_s0": -current}, 0.7e-9)
    with pytest.raises(ValueError):
        model.word_line_edge({"time": time, "i_s0": current}, 1.5e-9)


def test_error_is_taken_against_the_transistors_both_ways():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 2.0) == pytest.approx(50.0)
    assert model.error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.error_pct(1.0, 0.0)


def test_tables_and_parameters_refuse_garbled_input(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("time a b\n" + "\n".join("1 2 3" for _ in range(150)) + "\n1 2\n")
    with pytest.raises(ValueError):
        model.read_table(path, ["time", "a", "b"])
    path.write_text("time a b\n1 2 3\n")
    with pytest.raises(ValueError):
        model.read_table(path, ["time", "a", "b"])
    with pytest.raises(ValueError):
        model.write_params({"x": [1.0, float("nan")]}, tmp_path / "p")
    model.write_params({"vdd_v": 1.8, "tap_v": [0.5, 0.25]}, tmp_path / "p")
    assert (tmp_path / "p").read_text() == "vdd_v 1 1.8\ntap_v 2 0.5 0.25\n"
    path.write_text("v-sweep v(rd) i(vrdh)\n0 1.8\n")
    with pytest.raises(ValueError):
        model.read_inverter(path)


def test_sensor_table_runs_temperature_by_temperature():
    levels = {(85.0, 1.98): 0.217, (27.0, 1.62): 0.232, (85.0, 1.62): 0.029, (27.0, 1.98): 0.584}
    table = model.sensor_table(levels)
    assert table["sensor_supply_v"] == [1.62, 1.98]
    assert table["sensor_temp_c"] == [27.0, 85.0]
    assert table["vleak_table_v"] == [0.232, 0.584, 0.029, 0.217]
    # the same levels given in the other order
    assert model.sensor_table(dict(reversed(list(levels.items())))) == table


def test_sensor_table_refuses_a_gap_or_a_level_at_vss():
    levels = {(27.0, 1.62): 0.232, (27.0, 1.98): 0.584, (85.0, 1.62): 0.029, (85.0, 1.98): 0.217}
    with pytest.raises(ValueError):
        model.sensor_table({key: level for key, level in levels.items() if key != (85.0, 1.62)})
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(ValueError):
            model.sensor_table(levels | {(85.0, 1.62): bad})
    with pytest.raises(ValueError):
        model.sensor_table({(27.0, 1.62): 0.232, (27.0, 1.98): 0.584})


def test_offset_deck_moves_to_the_coarse_tap():
    text = model.body(model.OFFSET_DECK)
    assert model.selected_tap(text) == 2
    coarse = model.tap_deck(text, 5, 0.0375)
    assert model.selected_tap(coarse) == 5
    ladder = next(line for line in coarse.split("\n") if line.startswith("XLAD"))
    assert ladder.split()[1:8] == ["LO", "LO", "LO", "LO", "LO", "HI", "HI"]
    ramp = next(line for line in coarse.split("\n") if line.startswith("VLEAK VLEAK 0 PWL("))
    assert "0.25*vdd" not in ramp
    assert ramp.count("{0.0375*vdd - 0.15}") == 3 and ramp.count("{0.0375*vdd + 0.15}") == 1
    # only the ladder and the ramp change
    changed = [pair for pair in zip(text.split("\n"), coarse.split("\n")) if pair[0] != pair[1]]
    assert len(changed) == 2


def test_offset_deck_with_a_garbled_ladder_or_ramp_fails():
    ladder = "XLAD LO LO HI LO LO LO HI VREF VDD 0 ladder"
    ramp = "VLEAK VLEAK 0 PWL(0 {0.25*vdd - 0.15} 1u {0.25*vdd + 0.15})"
    assert model.selected_tap(f"{ladder}\n{ramp}") == 2
    for text in (ramp, f"{ladder}\n{ladder}\n{ramp}", f"{ladder.replace('HI', 'LO', 1)}\n{ramp}",
                 f"{ladder.replace('LO', 'HI', 1)}\n{ramp}"):
        with pytest.raises(ValueError):
            model.selected_tap(text)
        with pytest.raises(ValueError):
            model.tap_deck(text, 5, 0.0375)
    for bad_ramp in ("", "VLEAK VLEAK 0 PWL(0 0.3 1u 0.6)", ramp.replace("0.25*vdd +", "0.2*vdd +"),
                     ramp.replace("+", "-")):
        with pytest.raises(ValueError):
            model.tap_deck(f"{ladder}\n{bad_ramp}", 5, 0.0375)


def test_sensor_deck_has_a_replica_at_each_supply_and_the_taps_at_one():
    lines = model.sensor_text([1.62, 1.8, 1.98], 1.8).split("\n")
    assert [line for line in lines if line.startswith("VDD")] == ["VDD0 VDD0 0 1.62", "VDD1 VDD1 0 1.8",
                                                                  "VDD2 VDD2 0 1.98"]
    assert "XREP2 VLEAK2 VDD2 0 replica" in lines
    ladders = [line for line in lines if line.startswith("XLAD")]
    assert len(ladders) == 6 and all(line.endswith("VDD1 0 ladder") for line in ladders)
    assert ladders[5].split()[1:7] == ["LO"] * 5 + ["HI"]
    with pytest.raises(ValueError):
        model.sensor_text([1.62, 1.98], 1.8)
