from spice import gen_ladder


def lines(tmp_path):
    out = tmp_path / "ladder.spice"
    gen_ladder.write(out)
    return out.read_text().splitlines()


def test_taps_sit_at_their_units(tmp_path):
    resistors = [line.split() for line in lines(tmp_path) if line.startswith("XR")]
    assert len(resistors) == gen_ladder.TOTAL

    # count units from VSS up to each tap node
    below = {}
    for index, fields in enumerate(resistors):
        below[fields[1]] = index + 1
    for code, units in enumerate(gen_ladder.TAPS):
        assert below[f"TAP{code}"] == units
    assert below["TOP"] == gen_ladder.TOTAL


def test_taps_fall_with_code(tmp_path):
    assert list(gen_ladder.TAPS) == sorted(gen_ladder.TAPS, reverse=True)
    assert len(set(gen_ladder.TAPS)) == 6


def test_mux_follows_select(tmp_path):
    mux = [line.split() for line in lines(tmp_path) if line.startswith("XMN") and "TAP_SEL" in line]
    assert [(fields[1], fields[2], fields[3]) for fields in mux] == [
        ("VREF", f"TAP_SEL{code}", f"TAP{code}") for code in range(6)
    ]
