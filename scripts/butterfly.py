#!/usr/bin/env python3
"""Read margin of the bitcell from its two half-cell transfer curves."""

import os
import sys

import numpy as np

QB_OF_Q = "butterfly_qb_of_q.txt"
Q_OF_QB = "butterfly_q_of_qb.txt"
MIN_POINTS = 10
# curves closer than this along the diagonal only touch
TOUCH = 1e-3


def load_curve(path):
    """Return (input, output) columns of a wrdata file of one vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected 2 columns, found {data.shape[1]}")
    if data.shape[0] < MIN_POINTS:
        raise ValueError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise ValueError(f"{path}: sweep is not increasing")
    return sweep, data[:, 1]


def rotated(x, y):
    """Coordinates turned by 45 degrees: u across the diagonal, v along it."""
    return (x - y) / np.sqrt(2.0), (x + y) / np.sqrt(2.0)


def lobe_margins(q_in, qb_out, qb_in, q_out):
    """Side of the largest square in each lobe of the butterfly.

    Curve A is QB against Q and curve B is Q against QB, both drawn in the
    (Q, QB) plane. A missing lobe gives a negative value.
    """
    u_a, v_a = rotated(q_in, qb_out)
    u_b, v_b = rotated(q_out, qb_in)
    order_a = np.argsort(u_a)
    order_b = np.argsort(u_b)
    u_a, v_a = u_a[order_a], v_a[order_a]
    u_b, v_b = u_b[order_b], v_b[order_b]

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    # A lies above B in the Q-low lobe and below it in the Q-high lobe. When a
    # lobe is missing, its margin is minus the closest approach of the curves on
    # its own side of the diagonal, so that a monostable cell still reads as a
    # distance.
    stored_zero = np.max(gap) if np.max(gap) > TOUCH else np.max(gap[grid < 0])
    stored_one = np.max(-gap) if np.max(-gap) > TOUCH else np.max(-gap[grid > 0])
    stored_zero /= np.sqrt(2.0)
    stored_one /= np.sqrt(2.0)
    return stored_zero, stored_one


def read_figures(folder):
    """Margin in volts, QB with Q at 0 and Q with QB at the supply."""
    q_in, qb_out = load_curve(os.path.join(folder, QB_OF_Q))
    qb_in, q_out = load_curve(os.path.join(folder, Q_OF_QB))
    margin = min(lobe_margins(q_in, qb_out, qb_in, q_out))
    return margin, qb_out[0], q_out[-1]


def read_margin(folder):
    return read_figures(folder)[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margin, qb_read, q_hold = read_figures(folder)
    except ValueError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"read_margin_mv = {margin * 1000.0:.2f}")
    print(f"qb_at_q_low_v = {qb_read:.4f}")
    print(f"q_at_qb_high_v = {q_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
