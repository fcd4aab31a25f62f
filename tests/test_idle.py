"""Tests of the idle bench's two-case measurement."""

import pytest

from scripts import idle


def test_macro_node_moves_the_search_logic_under_the_macro():
    assert idle.macro_node("xcal.x36.a_1108_47#") == "xdut.xcal.x36.a_1108_47#"
    with pytest.raises(ValueError):
        idle.macro_node("xctrl.x3.a_1108_47#")
    with pytest.raises(ValueError):
        idle.macro_node("")


def test_armed_deck_sets_the_state_and_the_array_before_the_run():
    text = idle.armed_deck("header.spice", "cells.spice", {"xcal.x36.q1": 1.98, "xcal.x37.q1": 0.0}, ".ic v(xdut.xarr.xc_0_0.q)=0\n")
    assert text.index(".ic v(xdut.xcal.x36.q1)=1.98") < text.index(".control")
    assert ".ic v(xdut.xcal.x37.q1)=0" in text
    assert text.index(".ic v(xdut.xarr.xc_0_0.q)=0") < text.index(".control")
    assert ".include header.spice" in text and text.rstrip().endswith(".end")
    with pytest.raises(ValueError):
        idle.armed_deck("header.spice", "cells.spice", {}, "")


def test_standby_takes_the_larger_current_in_either_order():
    # ngspice gives the supply's current as negative, out of the source
    assert idle.standby_ua(-2.0e-6, -4.5e-6) == pytest.approx(4.5)
    assert idle.standby_ua(-4.5e-6, -2.0e-6) == pytest.approx(4.5)
    assert idle.standby_ua(-3.0e-6, -3.0e-6) == pytest.approx(3.0)


def test_standby_refuses_a_current_out_of_the_macro():
    with pytest.raises(ValueError):
        idle.standby_ua(2.0e-6, -4.5e-6)
    with pytest.raises(ValueError):
        idle.standby_ua(-2.0e-6, 0.0)


def test_armed_needs_both_falls_and_keep_n_high_at_the_end():
    assert idle.armed(0.01, 0.02, 1.97, 1.98)
    assert not idle.armed(1.97, 0.02, 1.97, 1.98)   # KEEP_N never fell
    assert not idle.armed(0.01, 1.97, 1.97, 1.98)   # the latches never fired
    assert not idle.armed(0.01, 0.02, 0.01, 1.98)   # KEEP_N still low after EN fell


def test_armed_refuses_a_level_that_is_no_logic_level():
    with pytest.raises(ValueError):
        idle.armed(-999, 0.02, 1.97, 1.98)
    with pytest.raises(ValueError):
        idle.armed(0.01, 0.02, 19.7, 1.98)


def test_lead_known_answer_and_order():
    assert idle.lead_ps(80.2e-9, 80.41e-9, "edges") == pytest.approx(210.0)
    with pytest.raises(ValueError):
        idle.lead_ps(80.41e-9, 80.2e-9, "edges")
    with pytest.raises(ValueError):
        idle.lead_ps(80.2e-9, 80.2e-9, "edges")
