"""Cells flipped by blocked writes, cells changed by the enabled write that follows, and
wordlines raised in blocked accesses."""

import sys

import numpy as np

from alsrep.waves import ROWS, SAMPLE_LEAD, WORD_BITS, WaveformError, bus, cycles, load, print_figures

SETTLE = 1e-9
REPLICAS = 8
RISEN = 0.1
ROW_WORDLINES = bus("xcore.wl", ROWS)
REPLICA_WORDLINES = bus("xcore.rwl", REPLICAS)


def storage_node(column, row):
    return f"v(xcore.xarray.c{column}q{row})"


def peak_share(waves, name, start, stop):
    """Highest level of a vector over [start, stop), as a share of v(vdd) at the same point."""
    waves.check_time(start)
    inside = (waves.time >= start) & (waves.time < stop)
    if not np.any(inside):
        return waves.at(name, start) / waves.vdd_at(start)
    return float(np.max(waves[name][inside] / waves["v(vdd)"][inside]))


def risen_wordlines(waves, runs, last):
    """Row and replica wordlines that rise above RISEN of the supply in a blocked access."""
    names = ROW_WORDLINES + REPLICA_WORDLINES
    if np.min(waves["v(vdd)"]) <= 0:
        raise WaveformError(f"{waves.source}: v(vdd) is not positive throughout")
    blocked = [cycle for cycle in runs if not cycle.wl_en]
    if not blocked:
        raise WaveformError(f"{waves.source}: no access with wl_en low")

    # a probe on a dead net would read 0, and a replica wordline that the tied code leaves
    # idle would hide its own wl_en device, so the enabled write must raise each of them
    for name in (ROW_WORDLINES[last.addr], *REPLICA_WORDLINES):
        if peak_share(waves, name, last.rise, last.end) <= RISEN:
            raise WaveformError(f"{waves.source}: {name} does not rise in the enabled write")

    risen = set()
    for cycle in blocked:
        for name in names:
            if peak_share(waves, name, cycle.rise, cycle.end) > RISEN:
                risen.add(name)
    return len(risen)


def measure(waves):
    runs = cycles(waves)
    writes = [cycle for cycle in runs if cycle.wl_en and cycle.we]
    if not writes:
        raise WaveformError(f"{waves.source}: no enabled write")
    last = writes[-1]
    first = waves.start + SETTLE
    before = last.rise - SAMPLE_LEAD
    if before <= first:
        raise WaveformError(f"{waves.source}: the enabled write starts within {SETTLE * 1e9:g} ns of the run")

    flips = 0
    for column in range(WORD_BITS):
        for row in range(ROWS):
            name = storage_node(column, row)
            flips += waves.high(name, first) != waves.high(name, before)

    written = 0
    for column in range(WORD_BITS):
        name = storage_node(column, last.addr)
        written += waves.high(name, before) != waves.high(name, waves.stop)
    return {"flips": flips, "written": written, "risen_wordlines": risen_wordlines(waves, runs, last)}


def main():
    print_figures(measure(load("wlen.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
