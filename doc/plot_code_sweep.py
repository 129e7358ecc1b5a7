"""Access and bitline split against the replica code at ss_cold and ff_hot (make code_sweep_plot).

With run folders of make code_sweep as arguments the figures come from their post logs.
With none they come from the table of the replica code sweep in doc/recorded_runs.rst,
because no run folder of that sweep is kept.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from alsrep import sweep

RECORDED = Path("doc/recorded_runs.rst")
SECTION = "Replica code sweep"


def recorded_rows(path=RECORDED):
    """Rows of corner, code, SAE after WL, split and access from the recorded list-table."""
    lines = path.read_text().splitlines()
    start = lines.index(".. list-table::", lines.index(SECTION))
    cells = []
    for line in lines[start + 1 :]:
        if line and not line.startswith(" "):
            break
        text = line.strip()
        if text.startswith("* - "):
            cells.append([text[4:]])
        elif text.startswith("- ") and cells:
            cells[-1].append(text[2:])
    rows = [row for row in cells[1:] if len(row) == 5]
    if len(rows) != 16:
        raise ValueError(f"{path}: {len(rows)} rows of five cells under {SECTION!r}, expected 16")
    return [(corner, int(code), float(sae), float(split), float(access)) for corner, code, sae, split, access in rows]


def folder_rows(folders):
    rows = []
    for folder in folders:
        corner = Path(folder).name.removeprefix("code_sweep_")
        for values in sweep.table(folder):
            rows.append((corner, int(values["code"]), values["sae_after_wl_ps"], values["split_mv"], values["access_ns"]))
    return rows


def main(output, folders):
    rows = folder_rows(folders) if folders else recorded_rows()
    corners = sorted({row[0] for row in rows}, key=[row[0] for row in rows].index)

    figure, (access_axes, split_axes) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner in corners:
        points = sorted(row for row in rows if row[0] == corner)
        codes = [row[1] for row in points]
        access_axes.plot(codes, [row[4] for row in points], marker="o", label=corner)
        split_axes.plot(codes, [row[3] for row in points], marker="o", label=corner)
    access_axes.axhline(4.5, color="black", linestyle="--", linewidth=1, label="limit")
    split_axes.axhline(100, color="black", linestyle="--", linewidth=1, label="limit")
    access_axes.set_ylim(0, 5)
    split_axes.set_ylim(0, 2000)
    access_axes.set_ylabel("access (ns)")
    split_axes.set_ylabel("smallest split at SAE (mV)")
    for axes in (access_axes, split_axes):
        axes.set_xlabel("replica code")
        axes.set_xticks(range(8))
        axes.grid(alpha=0.3)
    split_axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/code_sweep.png", sys.argv[2:])
