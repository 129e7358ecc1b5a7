"""SAE after the wordline, bitline split at SAE and access of the read bench at one code."""

import sys

from alsrep.waves import ROWS, WaveformError, bus, cycles, load, print_figures

DOUT = bus("dout")
CODE = bus("code", 3)
BITLINES = bus("xcore.bl")
COMPLEMENTS = bus("xcore.blb")
WORDLINES = bus("xcore.wl", ROWS)
MEASURED_READS = 2


def read_figures(waves, cycle):
    """SAE after the addressed wordline, split at SAE and access of one read, None where SAE misses."""
    wordline = waves.first_crossing(WORDLINES[cycle.addr], "rise", cycle.rise, cycle.end)
    if wordline is None:
        raise WaveformError(f"{waves.source}: the wordline never rises in the read at {cycle.rise * 1e9:.2f} ns")
    sense = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.fall)
    if sense is None:
        return None

    split = min(abs(waves.at(true, sense) - waves.at(complement, sense)) for true, complement in zip(BITLINES, COMPLEMENTS))
    last = None
    for name in DOUT:
        times = waves.crossings(name, "any", cycle.rise, cycle.end)
        if len(times) != 1:
            raise WaveformError(f"{waves.source}: {name} changes {len(times)} times in the read at {cycle.rise * 1e9:.2f} ns")
        last = times[0] if last is None else max(last, times[0])
    return sense - wordline, split, last - cycle.rise


def measure(waves):
    # the run may stop before the edge after the last read, once its high phase is over
    reads = [cycle for cycle in cycles(waves) if cycle.kind == "read" and cycle.fall is not None]
    if len(reads) < MEASURED_READS + 1:
        raise WaveformError(f"{waves.source}: {len(reads)} reads with a falling edge, {MEASURED_READS + 1} needed")

    # the first read only sets dout, so each bit changes in every read measured
    results = [read_figures(waves, cycle) for cycle in reads[1 : MEASURED_READS + 1]]
    code = waves.word(CODE, waves.stop)
    if any(result is None for result in results):
        return {"sae_after_wl_ps": "nan", "split_mv": "nan", "access_ns": "nan", "code": code}
    return {
        "sae_after_wl_ps": f"{max(result[0] for result in results) * 1e12:.1f}",
        "split_mv": f"{min(result[1] for result in results) * 1e3:.1f}",
        "access_ns": f"{max(result[2] for result in results) * 1e9:.4f}",
        "code": code,
    }


def main():
    print_figures(measure(load("read.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
