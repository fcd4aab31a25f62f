import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import butterfly  # noqa: E402

VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 721)
CASES = os.path.join(ROOT, "tests", "cases", "butterfly")


def step(inputs, trip):
    """An ideal inverter with its output switching at trip."""
    return np.where(inputs < trip, VDD, 0.0)


def write_curves(folder, qb_of_q, q_of_qb):
    for name, values in ((butterfly.QB_OF_Q, qb_of_q), (butterfly.Q_OF_QB, q_of_qb)):
        np.savetxt(os.path.join(folder, name), np.column_stack([SWEEP, values]))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "butterfly.py")],
        env=env, capture_output=True, text=True,
    )


def test_ideal_inverters_give_half_supply():
    zero, one = butterfly.lobe_margins(SWEEP, step(SWEEP, VDD / 2), SWEEP, step(SWEEP, VDD / 2))
    assert zero == pytest.approx(0.9, abs=0.01)
    assert one == pytest.approx(0.9, abs=0.01)


def test_shifted_trips_give_known_lobes():
    # QB falls once Q passes 1.2 V and Q falls once QB passes 0.6 V,
    # so the Q-low lobe is 1.2 V square and the Q-high lobe 0.6 V
    zero, one = butterfly.lobe_margins(SWEEP, step(SWEEP, 1.2), SWEEP, step(SWEEP, 0.6))
    assert zero == pytest.approx(1.2, abs=0.01)
    assert one == pytest.approx(0.6, abs=0.01)


def test_reduced_swing_halves_the_margin():
    # a curve that only reaches half the supply gives a square half as large
    half = np.where(SWEEP < VDD / 2, VDD / 2 + 0.45, 0.45)
    zero, one = butterfly.lobe_margins(SWEEP, half, SWEEP, step(SWEEP, VDD / 2))
    assert zero == pytest.approx(0.45, abs=0.01)
    assert one == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 1.4), (1.4, 0.5)])
def test_smaller_lobe_is_reported_in_both_orders(tmp_path, first, second):
    # trips of 0.5 V and 1.4 V give lobes of 0.4 V and 1.3 V whichever curve carries which
    write_curves(tmp_path, step(SWEEP, first), step(SWEEP, second))
    lobes = butterfly.lobe_margins(SWEEP, step(SWEEP, first), SWEEP, step(SWEEP, second))
    assert sorted(lobes) == pytest.approx([0.4, 1.3], abs=0.01)
    assert butterfly.read_margin(str(tmp_path)) == pytest.approx(0.4, abs=0.01)


def test_lobe_sides_follow_the_stored_value():
    # an early QB trip shrinks the Q-low lobe and leaves the Q-high lobe large
    zero, one = butterfly.lobe_margins(SWEEP, step(SWEEP, 0.5), SWEEP, step(SWEEP, 1.4))
    assert zero == pytest.approx(0.4, abs=0.01)
    assert one == pytest.approx(1.3, abs=0.01)


def test_missing_lobe_is_negative():
    # QB only reaches 0.6 V with Q low while Q needs QB above 0.9 V to fall,
    # so the Q-low lobe is missing by 0.3 V
    sagging = np.where(SWEEP < 0.9, 0.6, 0.0)
    zero, one = butterfly.lobe_margins(SWEEP, sagging, SWEEP, step(SWEEP, 0.9))
    assert zero == pytest.approx(-0.3, abs=0.01)
    assert one == pytest.approx(0.9, abs=0.01)


def test_script_prints_millivolts(tmp_path):
    write_curves(tmp_path, step(SWEEP, VDD / 2), step(SWEEP, VDD / 2))
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["read_margin_mv"]) == pytest.approx(900.0, abs=10.0)
    assert float(figures["qb_at_q_low_v"]) == pytest.approx(VDD)
    assert float(figures["q_at_qb_high_v"]) == pytest.approx(0.0)


def test_end_points_are_reported_from_the_right_ends(tmp_path):
    # QB sags to 1.5 V with Q at 0 and Q rests at 0.1 V with QB at the supply
    qb_of_q = np.where(SWEEP < 0.9, 1.5, 0.0)
    q_of_qb = np.where(SWEEP < 0.9, VDD, 0.1)
    write_curves(tmp_path, qb_of_q, q_of_qb)
    margin, qb_read, q_hold = butterfly.read_figures(str(tmp_path))
    assert qb_read == pytest.approx(1.5)
    assert q_hold == pytest.approx(0.1)
    assert margin == pytest.approx(0.6, abs=0.01)


def test_missing_file_fails(tmp_path):
    np.savetxt(os.path.join(tmp_path, butterfly.QB_OF_Q), np.column_stack([SWEEP, step(SWEEP, 0.9)]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_margin_mv" not in result.stdout


@pytest.mark.parametrize("case", ["garbled.txt", "one_column.txt", "short.txt"])
def test_garbled_file_fails(tmp_path, case):
    write_curves(tmp_path, step(SWEEP, 0.9), step(SWEEP, 0.9))
    with open(os.path.join(CASES, case)) as source:
        text = source.read()
    with open(os.path.join(tmp_path, butterfly.Q_OF_QB), "w") as target:
        target.write(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_margin_mv" not in result.stdout


def test_unset_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "butterfly.py")],
        env=env, capture_output=True, text=True,
    )
    assert result.returncode != 0
