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
