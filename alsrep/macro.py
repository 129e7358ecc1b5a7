"""Function, access, split, energy, replica wordline lead and earliest dout of the macro bench."""

import sys

import numpy as np

from alsrep.waves import (
    ROWS,
    SAMPLE_LEAD,
    WaveformError,
    bus,
    cycles,
    load,
    plan_end,
    print_figures,
    ready_time,
)

DIN = bus("din")
DOUT = bus("dout")
CODE = bus("code", 3)
BITLINES = bus("xcore.bl")
COMPLEMENTS = bus("xcore.blb")
WORDLINES = bus("xcore.wl", ROWS)
REPLICAS = bus("xcore.xarray.rq", 8)
FULL_WORD = 0xFFFF
LATE_DOUT = 0.3e-9
READY_CYCLES = 20
REPLICA_LOW = 0.1


HALVES = ("checkerboard", "inverse")


def pattern_word(pattern, row):
    return 0x5555 if (row + pattern) % 2 == 0 else 0xAAAA


def is_calibrated(cycle, ready):
    return ready is not None and cycle.complete and cycle.rise > ready


def data_errors(waves, runs, ready):
    """Wrong read bits and flagged reads, against a model that follows every write."""
    memory = [pattern_word(0, row) ^ FULL_WORD for row in range(ROWS)]
    wrong_bits = flagged = 0
    for cycle in runs:
        if not cycle.complete:
            continue
        if cycle.kind == "write":
            memory[cycle.addr] = waves.word(DIN, cycle.request)
        elif cycle.kind == "read" and is_calibrated(cycle, ready):
            dout = waves.word(DOUT, cycle.end - SAMPLE_LEAD)
            wrong_bits += bin(dout ^ memory[cycle.addr]).count("1")
            flagged += waves.high("v(flag)", cycle.end)
    return wrong_bits, flagged


def stray_dout_changes(waves, runs):
    count = 0
    for cycle in runs:
        if cycle.kind == "read":
            if cycle.fall is None:
                continue
            start = cycle.fall + LATE_DOUT
        else:
            start = cycle.rise
        count += sum(len(waves.crossings(name, "any", start, cycle.end)) for name in DOUT)
    return count


def control_errors(waves, runs, release, ready):
    """One for a fail and one for a ready later than the allowed number of cycles."""
    failed = waves.first_crossing("v(fail)", "rise") is not None or waves.high("v(fail)", waves.stop)
    if ready is None:
        late = True
    else:
        edges = sum(release < cycle.rise <= ready for cycle in runs)
        late = edges > READY_CYCLES
    return int(failed) + int(late)


def wordline_errors(waves, runs):
    """Enabled accesses that raise other than the addressed row, and blocked cycles that raise any."""
    errors = 0
    for cycle in runs:
        if cycle.wl_en and cycle.fall is None:
            continue
        risen = {row for row, name in enumerate(WORDLINES) if waves.above_anywhere(name, cycle.rise, cycle.end)}
        if cycle.wl_en:
            errors += risen != {cycle.addr}
        else:
            errors += bool(risen)
    return errors


def replica_errors(waves, runs):
    writes = [cycle for cycle in runs if cycle.complete and cycle.kind == "write"]
    if len(writes) < 2:
        raise WaveformError(f"{waves.source}: fewer than two writes, replica cells not checked")
    errors = 0
    for time in (writes[1].end, waves.stop):
        limit = REPLICA_LOW * waves.vdd_at(time)
        errors += sum(waves.at(name, time) >= limit for name in REPLICAS)
    return errors


def common_length(first, second):
    """Length of the longest common subsequence."""
    lengths = np.zeros((len(first) + 1, len(second) + 1), dtype=int)
    for i, left in enumerate(first):
        for j, right in enumerate(second):
            if left == right:
                lengths[i + 1, j + 1] = lengths[i, j] + 1
            else:
                lengths[i + 1, j + 1] = max(lengths[i, j + 1], lengths[i + 1, j])
    return int(lengths[-1, -1])


def missing_accesses(waves, runs, ready):
    expected = []
    checkerboard_order = list(range(1, ROWS)) + [0]
    for pattern, order in enumerate((checkerboard_order, range(ROWS))):
        expected += [("write", row, pattern_word(pattern, row)) for row in range(ROWS)]
        expected += [("read", row, None) for row in order]
    seen = []
    for cycle in runs:
        if cycle.wl_en and is_calibrated(cycle, ready):
            data = waves.word(DIN, cycle.request) if cycle.we else None
            seen.append((cycle.kind, cycle.addr, data))
    return len(expected) - common_length(expected, seen)


def halves(runs, ready):
    """Calibrated reads of the checkerboard and of its inverse, split at the first write after a read."""
    split = ([], [])
    half = 0
    previous = None
    for cycle in runs:
        if not (cycle.wl_en and is_calibrated(cycle, ready)):
            continue
        if cycle.kind == "write" and previous == "read":
            half = 1
        if cycle.kind == "read":
            split[half].append(cycle)
        previous = cycle.kind
    return split


def access_time(waves, reads):
    worst = None
    for cycle in reads:
        for name in DOUT:
            times = waves.crossings(name, "any", cycle.rise, cycle.end)
            if len(times):
                delay = times[-1] - cycle.rise
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise WaveformError(f"{waves.source}: no dout bit changes in a calibrated read")
    return worst


def earliest_dout(waves, runs, release):
    """Least delay from the rising edge to a dout crossing in any read after release."""
    earliest = None
    for cycle in runs:
        # search reads count as well, since the controller samples dout only in its search
        if cycle.kind != "read" or not cycle.complete or cycle.rise < release:
            continue
        for name in DOUT:
            time = waves.first_crossing(name, "any", cycle.rise, cycle.end)
            if time is not None:
                delay = time - cycle.rise
                earliest = delay if earliest is None else min(earliest, delay)
    if earliest is None:
        raise WaveformError(f"{waves.source}: no dout bit changes in a read")
    return earliest


def bitline_split(waves, reads):
    worst = np.inf
    for cycle in reads:
        sense = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.end)
        if sense is None:
            raise WaveformError(f"{waves.source}: SAE never rises in the read at {cycle.rise * 1e9:.2f} ns")
        for true, complement in zip(BITLINES, COMPLEMENTS):
            worst = min(worst, abs(waves.at(true, sense) - waves.at(complement, sense)))
    return worst


def sense_delay(waves, reads):
    """Mean delay from the rising clock edge to SAE over the reads."""
    delays = []
    for cycle in reads:
        sense = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.end)
        if sense is None:
            raise WaveformError(f"{waves.source}: SAE never rises in the read at {cycle.rise * 1e9:.2f} ns")
        delays.append(sense - cycle.rise)
    return float(np.mean(delays))


def read_energy(waves, reads):
    power = waves["v(vdd)"] * -waves["i(vcore)"]
    return float(np.mean([waves.integral(power, cycle.rise, cycle.end) for cycle in reads]))


def wordline_lead(waves, runs, ready):
    """Largest lead of the first replica wordline over the addressed row, either sign."""
    worst = None
    for cycle in runs:
        if not (cycle.wl_en and is_calibrated(cycle, ready)):
            continue
        replica = waves.first_crossing("v(xcore.rwl0)", "rise", cycle.rise, cycle.end)
        row = waves.first_crossing(WORDLINES[cycle.addr], "rise", cycle.rise, cycle.end)
        if replica is None or row is None:
            raise WaveformError(f"{waves.source}: a wordline never rises in the access at {cycle.rise * 1e9:.2f} ns")
        lead = abs(row - replica)
        worst = lead if worst is None else max(worst, lead)
    if worst is None:
        raise WaveformError(f"{waves.source}: no enabled access after ready")
    return worst


def measure(waves):
    plan_end(waves)
    runs = cycles(waves)
    release, ready = ready_time(waves)

    wrong_bits, flagged = data_errors(waves, runs, ready)
    counts = {
        "data": wrong_bits,
        "flag": flagged,
        "dout": stray_dout_changes(waves, runs),
        "control": control_errors(waves, runs, release, ready),
        "wordline": wordline_errors(waves, runs),
        "replica": replica_errors(waves, runs),
        "missing": missing_accesses(waves, runs, ready),
    }
    print("errors by kind: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()), file=sys.stderr)

    parts = halves(runs, ready)
    for name, reads in zip(HALVES, parts):
        if not reads:
            raise WaveformError(f"{waves.source}: no calibrated read of the {name}")
    by_half = [
        (access_time(waves, reads), bitline_split(waves, reads), read_energy(waves, reads)) for reads in parts
    ]
    for name, (access, split, energy) in zip(HALVES, by_half):
        print(
            f"{name}: access {access * 1e9:.4f} ns, split {split * 1e3:.2f} mV, energy {energy * 1e12:.4f} pJ",
            file=sys.stderr,
        )

    reads = parts[0] + parts[1]
    return {
        "errors": sum(counts.values()),
        "access_ns": f"{max(half[0] for half in by_half) * 1e9:.4f}",
        "dout_earliest_ns": f"{earliest_dout(waves, runs, release) * 1e9:.4f}",
        "split_mv": f"{min(half[1] for half in by_half) * 1e3:.2f}",
        "energy_pj": f"{max(half[2] for half in by_half) * 1e12:.4f}",
        "dt_wl_ps": f"{wordline_lead(waves, runs, ready) * 1e12:.2f}",
        "sae_ns": f"{sense_delay(waves, reads) * 1e9:.4f}",
        "reads": len(reads),
        "code": waves.word(CODE, waves.stop),
    }


def main():
    print_figures(measure(load("macro.raw")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
