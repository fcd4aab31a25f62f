import pytest

from scripts import comp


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


def test_one_hot():
    assert comp.one_hot(0) == [1, 0, 0, 0, 0, 0]
    assert comp.one_hot(5) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        comp.one_hot(6)


def test_read_deck_drives_both_keepers_from_the_warning():
    text = comp.read_deck("header.spice", "cells.spice", 2, True)
    assert text.count(" KEEP_N ") >= 2
    assert "VTS2 TS2_SRC 0 {vdd}" in text and "VTS1 TS1_SRC 0 0" in text
    held = comp.read_deck("header.spice", "cells.spice", 2, False)
    assert "KEEP_N" not in held and "replica" not in held


def test_read_deck_that_changed_shape_fails(tmp_path, monkeypatch):
    deck = tmp_path / "read.sp"
    deck.write_text("title\nXCOL0 BL0 PRE KEEP RD0 VDD 0 column\n.control\n.endc\n")
    monkeypatch.setattr(comp, "READ_DECK", deck)
    with pytest.raises(ValueError):
        comp.read_deck("h", "n", 0, True)


def test_relative_includes_point_at_the_deck_folder(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../spice/column.spice\n.include /abs/kit.spice\n.end\n")
    text = comp.body(deck)
    assert f".include {(tmp_path / 'spice' / 'column.spice').resolve()}" in text
    assert ".include /abs/kit.spice" in text and ".end" not in text


def test_read_deck_brings_the_column_with_it():
    text = comp.read_deck("header.spice", "cells.spice", 2, False)
    assert f".include {comp.ROOT / 'spice' / 'column.spice'}" in text
