"""Read butterfly of the bitcell from the snm_curves.txt of an snm run (make butterfly_plot)."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from alsrep import snm


def largest_squares(sweep, left, right):
    """Lower-left corner and side of the largest square in each lobe, as alsrep.snm finds them."""
    root2 = math.sqrt(2.0)
    u_left, v_left = (sweep - left) / root2, (sweep + left) / root2
    u_right, v_right = (right - sweep) / root2, (right + sweep) / root2
    order_left, order_right = np.argsort(u_left), np.argsort(u_right)
    grid = np.linspace(max(u_left.min(), u_right.min()), min(u_left.max(), u_right.max()), 2001)
    upper = np.interp(grid, u_left[order_left], v_left[order_left])
    lower = np.interp(grid, u_right[order_right], v_right[order_right])
    squares = []
    for gap in (lower - upper, upper - lower):
        index = int(np.argmax(gap))
        side = max(gap[index], 0.0) / root2
        start = min(upper[index], lower[index])
        squares.append(((grid[index] + start) / root2, (start - grid[index]) / root2, side))
    return squares


def main(folder, output):
    sweep, left, right = snm.read_curves(Path(folder) / "snm_curves.txt")

    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(sweep, left, label="q, qb swept")
    axes.plot(right, sweep, label="qb, q swept")
    for x, y, side in largest_squares(sweep, left, right):
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="tab:red", linewidth=1))
    margin = 1000 * snm.read_snm(sweep, left, right)
    axes.set_xlabel("qb (V)")
    axes.set_ylabel("q (V)")
    axes.set_title(f"read butterfly, {Path(folder).name}, SNM {margin:.1f} mV", fontsize=10)
    axes.set_aspect("equal")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/butterfly_sf_hot.png")
