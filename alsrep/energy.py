"""Read energy of each block group of the core, from the energy bench."""

import sys

import numpy as np

from alsrep.macro import bitline_split, sense_delay
from alsrep.waves import WaveformError, cycles, load, print_figures

GROUPS = ("array", "replica", "decoder", "clock", "input", "sense", "output", "write", "error")
MINIMUM_READS = 2


def meter(group):
    return f"i(v{group})"


def measured_reads(waves):
    """Complete reads after the first, which follows the idle cycle that settles the core."""
    reads = [cycle for cycle in cycles(waves) if cycle.complete and cycle.kind == "read"]
    if len(reads) < MINIMUM_READS + 1:
        raise WaveformError(f"{waves.source}: {len(reads)} complete reads, fewer than {MINIMUM_READS + 1}")
    return reads[1:]


def cycle_energy(waves, current, reads):
    power = waves["v(vdd)"] * current
    return float(np.mean([waves.integral(power, cycle.rise, cycle.end) for cycle in reads]))


def measure(waves):
    reads = measured_reads(waves)
    figures = {"energy_pj": f"{cycle_energy(waves, -waves['i(vcore)'], reads) * 1e12:.4f}"}
    total = 0.0
    for group in GROUPS:
        energy = cycle_energy(waves, waves[meter(group)], reads)
        total += energy
        figures[f"{group}_pj"] = f"{energy * 1e12:.4f}"
    figures["groups_pj"] = f"{total * 1e12:.4f}"
    figures["split_mv"] = f"{bitline_split(waves, reads) * 1e3:.2f}"
    figures["sae_ns"] = f"{sense_delay(waves, reads) * 1e9:.4f}"
    figures["reads"] = len(reads)
    return figures


def main():
    print_figures(measure(load("energy.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
