"""Read static noise margin from the two half-cell transfer curves."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def read_curves(path):
    """Sweep voltage and the two half-cell outputs from an ngspice wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not a finite number: {line!r}")
        if len(values) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    sweep, left, _, right = data.T
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two curves do not share one sweep")
    return sweep, left, right


def lobe_widths(sweep, left, right):
    """Side of the largest square in each lobe of the butterfly.

    The left curve is q = left(qb), the right one qb = right(q). In a frame turned
    by 45 degrees a square between the curves has its diagonal along v, so its
    side is the largest gap in v at one u, over the square root of 2.
    """
    root2 = math.sqrt(2.0)
    # left curve as points (x=qb, y=q); right curve as points (x=right, y=sweep)
    u_left, v_left = (sweep - left) / root2, (sweep + left) / root2
    u_right, v_right = (right - sweep) / root2, (right + sweep) / root2
    order_left, order_right = np.argsort(u_left), np.argsort(u_right)
    low = max(u_left.min(), u_right.min())
    high = min(u_left.max(), u_right.max())
    if high <= low:
        raise ValueError("the two curves do not overlap")
    grid = np.linspace(low, high, 2001)
    gap = np.interp(grid, u_left[order_left], v_left[order_left]) - np.interp(grid, u_right[order_right], v_right[order_right])
    return np.max(-gap, initial=0.0) / root2, np.max(gap, initial=0.0) / root2


def read_snm(sweep, left, right):
    return min(lobe_widths(sweep, left, right))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep, left, right = read_curves(folder / "snm_curves.txt")
    print(f"read_snm_mv = {1000 * read_snm(sweep, left, right):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
