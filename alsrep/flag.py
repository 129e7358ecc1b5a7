"""Misses of SAE against the closing clock edge, and the error flag raised for them."""

import sys

from alsrep.waves import WaveformError, cycles, load, print_figures, ready_time

PHASE_TOLERANCE = 0.02


def is_nominal(cycle, half_period):
    if cycle.previous_fall is None:
        return False
    high = cycle.fall - cycle.rise
    low = cycle.rise - cycle.previous_fall
    return all(abs(phase - half_period) <= PHASE_TOLERANCE * half_period for phase in (high, low))


def measure(waves):
    half_period = 0.5e-9 * waves.constant("v(period)")
    if half_period <= 0:
        raise WaveformError(f"{waves.source}: the nominal period is not positive")
    _, ready = ready_time(waves)
    if ready is None:
        raise WaveformError(f"{waves.source}: ready never rises")

    reads = misses = unflagged = false_flags = 0
    for cycle in cycles(waves):
        if cycle.rise <= ready or cycle.fall is None:
            continue
        flagged = waves.high("v(flag)", cycle.end)
        if cycle.kind != "read":
            false_flags += flagged
            continue

        reads += 1
        fired = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.fall)
        if fired is None:
            misses += 1
            unflagged += not flagged
        elif flagged and is_nominal(cycle, half_period):
            false_flags += 1

    if not reads:
        raise WaveformError(f"{waves.source}: no read after ready")
    return {"misses": misses, "unflagged_misses": unflagged, "false_flags": false_flags}


def main():
    print_figures(measure(load("flag.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
