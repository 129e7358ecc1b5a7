"""The model's flag decision on every read of a flag bench run, against the circuit's flag."""

import sys
from dataclasses import dataclass
from pathlib import Path

from alsrep import model, raw
from alsrep.waves import WaveformError, Waves, calibrated_timing, cycles

CODE_PINS = ["v(code0)", "v(code1)", "v(code2)"]
CODE_LEAD = 50e-12

# The bench's kit buffers stretch the high phase at the core pin by up to 3% at ss_cold,
# so a full read is one whose phases are within 10% of half the period.
FULL_TOLERANCE = 0.1


def is_full(cycle, half_period):
    if cycle.previous_fall is None:
        return False
    phases = (cycle.fall - cycle.rise, cycle.rise - cycle.previous_fall)
    return all(abs(phase - half_period) <= FULL_TOLERANCE * half_period for phase in phases)


@dataclass
class Read:
    rise_ns: float
    high_ns: float
    fall_after_sae_ns: float
    fall_after_own_sae_ns: float | None
    circuit: bool
    model: bool
    guard_only: bool


def decisions(waves, t_guard_ns, model_sae_ns, model_code):
    """Each read after ready, with the circuit's flag and the model's.

    The model flags a read whose SAE, model_sae_ns after the rising edge, is later than
    the falling edge less t_guard_ns. guard_only takes SAE where the circuit's full reads
    of the same run put it instead, and so judges the guard alone.
    """
    half_period, _, ready = calibrated_timing(waves)

    reads = [cycle for cycle in cycles(waves) if cycle.rise > ready and cycle.fall is not None and cycle.kind == "read"]
    full = []
    for cycle in reads:
        code = waves.word(CODE_PINS, cycle.rise - CODE_LEAD)
        if code != model_code:
            raise WaveformError(f"{waves.source}: a read at {cycle.rise * 1e9:.3f} ns runs at code {code}, "
                                f"the model at code {model_code}")
        sae = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.fall)
        if is_full(cycle, half_period):
            if sae is None:
                raise WaveformError(f"{waves.source}: SAE never rises in the full read at {cycle.rise * 1e9:.3f} ns")
            full.append(sae - cycle.rise)
    if not full:
        raise WaveformError(f"{waves.source}: no full read after ready to place SAE")
    sae_delay = sum(full) / len(full)

    result = []
    for cycle in reads:
        high = cycle.fall - cycle.rise
        sae = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.fall)
        result.append(Read(
            rise_ns=1e9 * cycle.rise,
            high_ns=1e9 * high,
            fall_after_sae_ns=1e9 * (high - sae_delay),
            fall_after_own_sae_ns=None if sae is None else 1e9 * (cycle.fall - sae),
            circuit=waves.high("v(flag)", cycle.end),
            model=model_sae_ns > 1e9 * high - t_guard_ns,
            guard_only=1e9 * (high - sae_delay) < t_guard_ns,
        ))
    return 1e9 * sae_delay, result


def model_figures(path):
    return model.parse_figures(Path(path).read_text(), ["t_guard_ns", "model_sae_ns", "code"])


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m alsrep.guard FLAG_RAW MODEL_LOG", file=sys.stderr)
        return 2
    try:
        figures = model_figures(arguments[1])
        waves = Waves(raw.read(arguments[0]), arguments[0])
        sae_delay, reads = decisions(waves, figures["t_guard_ns"], figures["model_sae_ns"], int(figures["code"]))
    except (OSError, ValueError, LookupError, model.ModelError) as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1

    print(f"t_guard_ns = {figures['t_guard_ns']:.4f}")
    print(f"model_sae_ns = {figures['model_sae_ns']:.4f}")
    print(f"circuit_sae_ns = {sae_delay:.4f}")
    print("rise_ns high_ns fall_after_sae_ns fall_after_own_sae_ns circuit_flag model_flag guard_only_flag")
    for read in reads:
        own = "none" if read.fall_after_own_sae_ns is None else f"{read.fall_after_own_sae_ns:.3f}"
        print(f"{read.rise_ns:.3f} {read.high_ns:.3f} {read.fall_after_sae_ns:.3f} {own} "
              f"{int(read.circuit)} {int(read.model)} {int(read.guard_only)}")
    disagreements = sum(read.circuit != read.model or read.circuit != read.guard_only for read in reads)
    print(f"reads = {len(reads)}")
    print(f"flagged = {sum(read.circuit for read in reads)}")
    print(f"disagreements = {disagreements}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
