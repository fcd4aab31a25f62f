import pytest

from scripts import cal_mismatch


def test_code_times_follow_the_search_logic():
    starts, samples = cal_mismatch.code_times()
    # code 0 from reset and sampled on the third edge after RST_N; code 1 from the
    # fifth edge, when code 0 is judged; each later code five cycles on
    assert starts[:3] == [0, 690, 790]
    assert samples[:3] == [650, 750, 850]
    assert [sample - start for start, sample in zip(starts[1:], samples[1:])] == [60] * 5


def test_kept_code_is_the_first_quiet_one():
    assert cal_mismatch.kept_code([1, 1, 0, 0, 1, 1]) == (2, False)
    assert cal_mismatch.kept_code([1, 1, 1, 1, 0, 0]) == (4, False)
    # a later quiet code never wins over an earlier one
    assert cal_mismatch.kept_code([1, 0, 1, 1, 1, 0]) == (1, False)
    assert cal_mismatch.kept_code([0, 1, 1, 1, 1, 1]) == (0, False)
    assert cal_mismatch.kept_code([1] * 6) == (5, True)


def test_kept_code_needs_every_decision():
    with pytest.raises(ValueError):
        cal_mismatch.kept_code([1, 0, 1])


def test_select_waveforms_walk_down_and_stay():
    starts, _ = cal_mismatch.code_times()
    waves = cal_mismatch.select_waveforms(2)
    assert waves[0] == [(0.0, 1), (starts[1], 1), (starts[1] + 0.1, 0)]
    assert waves[1] == [(0.0, 0), (starts[1], 0), (starts[1] + 0.1, 1), (starts[2], 1), (starts[2] + 0.1, 0)]
    assert waves[2] == [(0.0, 0), (starts[2], 0), (starts[2] + 0.1, 1)]
    assert waves[3] == [(0.0, 0)]
    assert cal_mismatch.select_waveforms(0)[0] == [(0.0, 1)]
    with pytest.raises(ValueError):
        cal_mismatch.select_waveforms(6)


def test_runs_of_one_sample_differ_only_in_sources_and_temperature():
    cold = cal_mismatch.deck("h.spice", "n.spice", 27, 3).split("\n")
    hot = cal_mismatch.deck("h.spice", "n.spice", 85, 3).split("\n")
    search = cal_mismatch.deck("h.spice", "n.spice", 27, 5).split("\n")
    assert [a for a, b in zip(cold, hot) if a != b] == ["* sensor at 27 C, taps stepped to code 3", ".temp 27"]
    devices = [line for line in cold if line[:1] in ("X", "C")]
    assert devices == [line for line in search if line[:1] in ("X", "C")]
    # the sensor comes first, so that it takes the first draws
    assert devices[:3] == ["XREP VLEAK VDD 0 replica",
                           "XLAD TAP_SEL0 TAP_SEL1 TAP_SEL2 TAP_SEL3 TAP_SEL4 TAP_SEL5 EN VREF VDD 0 ladder",
                           "XCMP VLEAK VREF EN WARN VDD 0 comparator"]


def test_value_reads_the_last_figure():
    assert cal_mismatch.value("warn_0_v = 1.98\nwarn_0_v = 2.5e-3\n", "warn_0_v") == pytest.approx(0.0025)


def test_missing_garbled_and_failed_figures_raise():
    with pytest.raises(ValueError):
        cal_mismatch.value("other = 1\n", "warn_0_v")
    with pytest.raises(ValueError):
        cal_mismatch.value("warn_0_v = failed\n", "warn_0_v")
    with pytest.raises(ValueError):
        cal_mismatch.value("warn_0_v = -999\n", "warn_0_v")
