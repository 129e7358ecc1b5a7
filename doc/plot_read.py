"""Plots the first calibrated read of row 5 from a macro bench run folder (make plot)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from alsrep.macro import is_calibrated
from alsrep.waves import Waves, cycles, ready_time
from alsrep import raw

TRACES = [
    ("v(clk)", "clk"),
    ("v(xcore.wl5)", "wl5"),
    ("v(xcore.rwl0)", "rwl0"),
    ("v(xcore.rbl)", "rbl"),
    ("v(xcore.sae)", "sae"),
    ("v(xcore.bl0)", "bl0"),
    ("v(xcore.blb0)", "blb0"),
    ("v(dout0)", "dout0"),
]


def main(folder, output):
    waves = Waves(raw.read(Path(folder) / "macro.raw"), str(folder))
    _, ready = ready_time(waves)
    reads = [cycle for cycle in cycles(waves) if cycle.kind == "read" and cycle.addr == 5 and is_calibrated(cycle, ready)]
    cycle = reads[0]
    inside = (waves.time >= cycle.rise - 1e-9) & (waves.time <= cycle.rise + 7e-9)
    time_ns = (waves.time[inside] - cycle.rise) * 1e9

    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for name, label in TRACES:
        axes.plot(time_ns, waves[name][inside], label=label, linewidth=1)
    axes.set_xlabel("time from the rising clock edge at the core pin (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"read of row 5 after calibration, {Path(folder).name}")
    axes.legend(ncol=4, fontsize=8, loc="center", bbox_to_anchor=(0.5, 0.45))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/read_tt.png")
