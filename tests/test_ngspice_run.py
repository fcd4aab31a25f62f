import pytest

from scripts import ngspice_run


def test_value_takes_the_last_figure():
    assert ngspice_run.value("t_ns = 2.5\nt_ns = 1.25e-1\n", "t_ns") == pytest.approx(0.125)


def test_value_refuses_missing_garbled_and_failed():
    with pytest.raises(ValueError):
        ngspice_run.value("other = 1\n", "t_ns")
    with pytest.raises(ValueError):
        ngspice_run.value("t_ns = failed\n", "t_ns")
    with pytest.raises(ValueError):
        ngspice_run.value("t_ns = -999\n", "t_ns")


def test_error_lines_are_caught():
    assert ngspice_run.ERROR.search("Error: unknown subckt: x1 a b foo")
    assert ngspice_run.ERROR.search("doAnalyses: TRAN:  Timestep too small")
    assert not ngspice_run.ERROR.search("t_ns = 1.2")
