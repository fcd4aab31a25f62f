import numpy as np
import pytest

from scripts import datasheet_plots


def test_run_folders_name_corner_and_temperature():
    assert datasheet_plots.run_key("ss_temp_0.0") == ("ss", 0.0)
    assert datasheet_plots.run_key("ff_temp_85.0") == ("ff", 85.0)
    with pytest.raises(ValueError):
        datasheet_plots.run_key("ff")


def test_sweep_lines_give_code_and_warning_temperature():
    text = "cal 0 5 30 1 27\nnoise\ncal 250 5 30 0 71\ncal 275 4 25 0 -1\n"
    sweep = datasheet_plots.parse_sweep(text)
    assert sweep.shape == (3, 5)
    assert sweep[1, 0] == pytest.approx(0.25) and sweep[1, 4] == 71
    assert sweep[0, 3] == 1 and sweep[2, 1] == 4
    assert np.isnan(sweep[2, 4])
    with pytest.raises(ValueError):
        datasheet_plots.parse_sweep("cal 0 5 30\n")
    with pytest.raises(ValueError):
        datasheet_plots.parse_sweep("nothing\n")


def test_model_runs_need_every_figure(tmp_path):
    run = tmp_path / "tt_temp_27.0"
    run.mkdir()
    figures = {name: 1.0 for name in datasheet_plots.FIGURES}
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    runs = datasheet_plots.model_runs(tmp_path)
    assert runs[("tt", 27.0)]["vleak_v"] == 1.0
    (run / "command.log").write_text("model_access_ns = 1\n")
    with pytest.raises(ValueError):
        datasheet_plots.model_runs(tmp_path)
    with pytest.raises(ValueError):
        datasheet_plots.model_runs(tmp_path / "tt_temp_27.0")


def test_taps_from_the_parameters(tmp_path):
    params = tmp_path / "model.params"
    params.write_text("# comment\nvdd_v 1 1.8\ntap_v 6 0.6 0.5 0.4 0.3 0.2 0.1\n")
    assert datasheet_plots.read_taps(params) == [0.6, 0.5, 0.4, 0.3, 0.2, 0.1]
    params.write_text("vdd_v 1 1.8\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_taps(params)


def test_calibration_needs_a_run_at_27_c(tmp_path):
    with pytest.raises(ValueError):
        datasheet_plots.plot_calibration({("tt", 85.0): {"folder": tmp_path}}, tmp_path)
    assert not (tmp_path / "calibration.png").exists()
