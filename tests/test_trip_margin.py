import pytest

from scripts import trip_margin


def test_aimed_code_is_the_highest_tap_under_vleak():
    # taps at 1.8 V: 0.63, 0.54, 0.45, 0.36, 0.27, 0.0675
    assert trip_margin.aimed_code(0.39, 1.8) == 3
    assert trip_margin.aimed_code(0.50, 1.8) == 2
    assert trip_margin.aimed_code(0.08, 1.8) == 5
    assert trip_margin.aimed_code(0.70, 1.8) == 0
    with pytest.raises(ValueError):
        trip_margin.aimed_code(0.01, 1.8)


def test_neighbour_is_the_lower_tap_except_at_the_bottom():
    assert trip_margin.neighbour(3) == 4
    assert trip_margin.neighbour(0) == 1
    assert trip_margin.neighbour(5) is None


def test_scale_puts_the_tap_where_asked():
    assert trip_margin.scale_for(0.36, 3, 1.8) == pytest.approx(1.0)
    assert trip_margin.scale_for(0.18, 3, 1.8) == pytest.approx(0.5)
    assert trip_margin.scale_for(0.27, 4, 1.8) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        trip_margin.scale_for(-0.01, 3, 1.8)


def test_kick_deck_changes_to_the_neighbour_and_back():
    text = trip_margin.deck("h", "n", 3, [(0, 0.95)], 2600, kicks=True)
    assert "VTS3 TS3_SRC 0 PWL(0 {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd})" in text
    assert "VTS4 TS4_SRC 0 PWL(0 0 600n 0 600.1n {vdd} 1000n {vdd} 1000.1n 0)" in text
    assert "VTS2 TS2_SRC 0 0" in text
    assert "VDDL VDDL 0 PWL(0n {0.950000*vdd})" in text
    assert "trip_tap" not in text


def test_ramp_deck_holds_the_tap_and_reads_the_trip():
    text = trip_margin.deck("h", "n", 2, [(0, 1.1), (1000, 1.1), (21000, 0.9)], 21000, trip=True)
    assert "VTS2 TS2_SRC 0 PWL(0 0 800n 0 800.1n {vdd})" in text and "VTS3 TS3_SRC 0 0" in text
    assert "PWL(0n {1.100000*vdd} 1000n {1.100000*vdd} 21000n {0.900000*vdd})" in text
    assert "let t_before = t_clear - 100e-9" in text
    assert "meas tran trip_tap find v(vref) at=$&t_before" in text


def test_lowest_tap_gets_no_tap_change():
    text = trip_margin.deck("h", "n", 5, [(0, 1.0)], 2600, kicks=True)
    assert "VTS5 TS5_SRC 0 {vdd}" in text and "VTS4 TS4_SRC 0 0" in text


def test_ramp_deck_arrives_from_the_higher_tap():
    text = trip_margin.deck("h", "n", 3, [(0, 1.1), (1000, 1.1), (81000, 0.9)], 81000, trip=True)
    assert "VTS2 TS2_SRC 0 PWL(0 {vdd} 800n {vdd} 800.1n 0)" in text
    assert "VTS3 TS3_SRC 0 PWL(0 0 800n 0 800.1n {vdd})" in text
    assert "VTS4 TS4_SRC 0 0" in text
    top = trip_margin.deck("h", "n", 0, [(0, 1.1), (1000, 1.1), (81000, 0.9)], 81000, trip=True)
    assert "VTS0 TS0_SRC 0 {vdd}" in top and "VTS1 TS1_SRC 0 0" in top
