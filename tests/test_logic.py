from pathlib import Path

import pytest

from scripts import logic
from scripts.ngspice_run import value

CASES = Path(__file__).parent / "cases" / "logic"


def test_a_bench_figure_is_read(tmp_path):
    log = logic.run_bench(CASES / "prints_two.sv", [], "none", tmp_path)
    assert value(log, "failures") == 2


def test_a_fatal_stop_or_a_compile_error_fails(tmp_path):
    with pytest.raises(RuntimeError):
        logic.run_bench(CASES / "stops.sv", [], "none", tmp_path)
    with pytest.raises(RuntimeError):
        logic.run_bench(CASES / "broken.sv", [], "none", tmp_path)


def test_a_missing_figure_fails(tmp_path):
    log = logic.run_bench(CASES / "prints_two.sv", [], "none", tmp_path)
    with pytest.raises(ValueError):
        value(log, "reset_unknowns")


def test_plus_arguments_reach_the_bench(tmp_path):
    log = logic.run_bench(CASES / "echoes.sv", [], "none", tmp_path, ("+n=7",))
    assert value(log, "failures") == 7
    with pytest.raises(RuntimeError):
        logic.run_bench(CASES / "echoes.sv", [], "none", tmp_path)


def test_a_relative_folder_and_parameters_reach_the_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "p.txt").write_text("x\n")
    log = logic.run_bench(CASES / "echoes.sv", [], "run/p.txt", "run", ("+n=3",))
    assert value(log, "failures") == 3
    assert (tmp_path / "run" / "echoes.log").is_file()
