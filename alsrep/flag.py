"""Misses of SAE against the closing clock edge, the error flag raised for them, and the flag's delay."""

import sys

from alsrep.waves import WaveformError, calibrated_timing, cycles, load, plan_end, print_figures

# The bench buffers stretch the high phase at the core pin by up to 0.16 ns (3.2%) at
# ss_cold, while every cut or short phase of the plan is over 60% short of nominal.
PHASE_TOLERANCE = 0.1


def is_nominal(cycle, half_period):
    if cycle.previous_fall is None:
        return False
    high = cycle.fall - cycle.rise
    low = cycle.rise - cycle.previous_fall
    return all(abs(phase - half_period) <= PHASE_TOLERANCE * half_period for phase in (high, low))


def flag_delays(waves, release):
    """Delays from the falling clock edge before each flag crossing after release, by edge."""
    falls = waves.crossings("v(clk)", "fall")
    delays = {"rise": [], "fall": []}
    for edge, found in delays.items():
        for time in waves.crossings("v(flag)", edge, start=release):
            before = falls[falls < time]
            if not len(before):
                raise WaveformError(f"{waves.source}: flag moves at {time * 1e9:.3f} ns before any falling clock edge")
            found.append(float(time - before[-1]))
        if not found:
            raise WaveformError(f"{waves.source}: the flag never {edge}s after reset release")
    return delays


def measure(waves):
    plan_end(waves)
    half_period, release, ready = calibrated_timing(waves)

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
        sense = "none" if fired is None else f"{(fired - cycle.rise) * 1e9:.4f} ns"
        print(
            f"read at {cycle.rise * 1e9:.3f} ns: high {(cycle.fall - cycle.rise) * 1e9:.4f} ns, SAE {sense}, "
            f"{'miss' if fired is None else 'no miss'}, {'flagged' if flagged else 'not flagged'}",
            file=sys.stderr,
        )

    if not reads:
        raise WaveformError(f"{waves.source}: no read after ready")
    delays = flag_delays(waves, release)
    return {
        "misses": misses,
        "unflagged_misses": unflagged,
        "false_flags": false_flags,
        "flag_rise_delay_ns": f"{max(delays['rise']) * 1e9:.4f}",
        "flag_fall_delay_ns": f"{max(delays['fall']) * 1e9:.4f}",
        "flag_earliest_ns": f"{min(delays['rise'] + delays['fall']) * 1e9:.4f}",
    }


def main():
    print_figures(measure(load("flag.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
