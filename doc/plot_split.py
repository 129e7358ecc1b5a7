"""Histogram of the split_mismatch samples in the values.csv of a sign-off or sim run (make split_plot)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROW = "split_mismatch"
LIMIT_MV = 100


def samples(path):
    with Path(path).open(newline="") as table:
        values = [float(line["value"]) for line in csv.DictReader(table) if line["row"] == ROW]
    if not values:
        raise ValueError(f"{path}: no {ROW} figures")
    return values


def main(values_csv, output):
    splits = samples(values_csv)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(splits, bins=range(0, 1700, 50), color="tab:blue", edgecolor="white")
    axes.axvline(LIMIT_MV, color="black", linestyle="--", linewidth=1, label=f"limit {LIMIT_MV} mV")
    axes.axvline(min(splits), color="tab:red", linewidth=1, label=f"least {min(splits):.0f} mV")
    axes.set_xlabel("bitline split at SAE, critical column (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(splits)} mismatch samples, ss_cold", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/split_ss_cold.png")
