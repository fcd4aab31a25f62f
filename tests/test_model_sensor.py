from pathlib import Path

import numpy as np
import pytest

from scripts import logic

CASES = Path(__file__).parent / "cases" / "model"
# the model's own constants, restated: the source's e-fold scale and Boltzmann's constant
SOURCE_SCALE_V = 0.28
BOLTZMANN_V_PER_K = 8.617333e-5


def read_params(path):
    params = {}
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            params[fields[0]] = [float(field) for field in fields[2:]]
    return params


def write_params(params, path):
    path.write_text("".join(f"{name} {len(values)} " + " ".join(f"{x:.9g}" for x in values) + "\n"
                            for name, values in params.items()))
    return path


def unfloored(vleak, temp):
    return vleak + SOURCE_SCALE_V * np.log(1.0 - np.exp(-vleak / (BOLTZMANN_V_PER_K * (temp + 273.15))))


def floored(level, temp):
    low, high = 0.0, max(level, 0.0) + 1.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if unfloored(middle, temp) < level else (low, middle)
    return (low + high) / 2


def expected_vleak(params, supply, temp, shift):
    """The model's sensor equation: the unfloored level interpolated in supply and temperature
    between the table's points, carried on from the end segments, then floored."""
    supplies, temps = params["sensor_supply_v"], params["sensor_temp_c"]
    levels = np.array(params["vleak_table_v"]).reshape(len(temps), len(supplies))
    knots = np.array([[unfloored(levels[t, s], temps[t]) for s in range(len(supplies))] for t in range(len(temps))])
    s = min(np.searchsorted(supplies, supply, side="left") - 1, len(supplies) - 2)
    t = min(np.searchsorted(temps, temp, side="left") - 1, len(temps) - 2)
    s, t = max(s, 0), max(t, 0)
    fs = (supply - supplies[s]) / (supplies[s + 1] - supplies[s])
    ft = (temp - temps[t]) / (temps[t + 1] - temps[t])
    low = knots[t, s] + fs * (knots[t, s + 1] - knots[t, s])
    high = knots[t + 1, s] + fs * (knots[t + 1, s + 1] - knots[t + 1, s])
    return floored(low + ft * (high - low) + shift, temp)


@pytest.fixture
def params_file(tmp_path):
    """The typical parameters, with a sensor table of known levels."""
    params = read_params(logic.PARAMS)
    params["sensor_supply_v"] = [1.62, 1.8, 1.98]
    params["sensor_temp_c"] = [27.0, 55.0, 85.0]
    params["vleak_table_v"] = [0.2316, 0.4074, 0.5841, 0.0659, 0.2239, 0.3984, 0.0281, 0.0669, 0.2106]
    return write_params(params, tmp_path / "model.params")


def probe(bench, params, folder):
    return logic.run_bench(CASES / bench, logic.MODEL_AND_LOGIC, params, folder)


def test_model_vleak_follows_the_floor_equation(params_file, tmp_path):
    params = read_params(params_file)
    log = probe("sensor_probe.sv", params_file, tmp_path)
    rows = [[float(field) for field in line.split()[1:]] for line in log.split("\n") if line.startswith("vleak ")]
    assert len(rows) == 5 * 6 * 4
    for supply, temp, shift, vleak in rows:
        assert vleak == pytest.approx(expected_vleak(params, supply, temp, shift), rel=1e-5, abs=1e-9)
        assert vleak > 0
    # the table's own points come back, and a die shifted down stays above VSS
    level = {(supply, temp, shift): vleak for supply, temp, shift, vleak in rows}
    assert level[(1.62, 85.0, 0.0)] == pytest.approx(0.0281, abs=1e-6)
    assert level[(1.98, 27.0, 0.0)] == pytest.approx(0.5841, abs=1e-6)
    assert level[(1.8, 55.0, 0.0)] == pytest.approx(0.2239, abs=1e-6)
    # well above VSS VLEAK follows the supply less a drop; on the floor it moves far less
    assert level[(1.98, 27.0, 0.0)] - level[(1.62, 27.0, 0.0)] == pytest.approx(0.3525, abs=1e-4)
    assert 0 < level[(1.98, 85.0, -1.0)] - level[(1.62, 85.0, -1.0)] < 0.01
    assert 0 < level[(1.62, 85.0, -1.0)] < level[(1.62, 27.0, -1.0)] < 0.01
    # the shift is the same at every point of the unfloored level, so it adds where VLEAK is high
    assert level[(1.98, 0.0, 0.2)] - level[(1.98, 0.0, 0.0)] == pytest.approx(0.2, abs=1e-3)


def test_model_places_vleak_at_27_c(params_file, tmp_path):
    log = probe("sensor_probe.sv", params_file, tmp_path)
    rows = [[float(field) for field in line.split()[1:]] for line in log.split("\n") if line.startswith("placed ")]
    assert len(rows) == 4
    for target, shift, vleak in rows:
        assert vleak == pytest.approx(target, rel=1e-6)
    assert rows[2][1] == pytest.approx(unfloored(0.4, 27.0) - unfloored(0.4074, 27.0), abs=1e-6)


def test_model_trips_at_each_tap_with_its_own_figures(tmp_path):
    params = read_params(logic.PARAMS)
    # half-millivolt trips, so that no 1 mV step of the probe lands on one
    params["cmp_offset_v"], params["cmp_hysteresis_v"] = [0.0105], [0.020]
    params["cmp_offset_coarse_v"], params["cmp_hysteresis_coarse_v"] = [-0.0045], [0.012]
    log = probe("comparator_probe.sv", write_params(params, tmp_path / "model.params"), tmp_path)
    trips = {int(line.split()[1]): [int(field) for field in line.split()[2:]]
             for line in log.split("\n") if line.startswith("trip ")}
    # WARN rises once VLEAK - tap < vos - hyst and falls once VLEAK - tap > vos (mV)
    assert trips[2] == [-10, 11]
    assert trips[5] == [-17, -4]


@pytest.mark.parametrize("change", ["missing", "at_vss", "short", "unordered"])
def test_model_refuses_a_garbled_sensor_table(params_file, tmp_path, change):
    params = read_params(params_file)
    if change == "missing":
        del params["vleak_table_v"]
    elif change == "at_vss":
        params["vleak_table_v"][6] = 0.0
    elif change == "short":
        params["vleak_table_v"] = params["vleak_table_v"][:8]
    else:
        params["sensor_supply_v"] = [1.8, 1.62, 1.98]
    with pytest.raises(RuntimeError):
        probe("sensor_probe.sv", write_params(params, tmp_path / "bad.params"), tmp_path)
