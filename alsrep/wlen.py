"""Cells flipped by blocked writes, and cells changed by the enabled write that follows."""

import sys

from alsrep.waves import ROWS, SAMPLE_LEAD, WORD_BITS, WaveformError, cycles, load, print_figures

SETTLE = 1e-9


def storage_node(column, row):
    return f"v(xcore.xarray.c{column}q{row})"


def measure(waves):
    writes = [cycle for cycle in cycles(waves) if cycle.wl_en and cycle.we]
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
    return {"flips": flips, "written": written}


def main():
    print_figures(measure(load("wlen.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
