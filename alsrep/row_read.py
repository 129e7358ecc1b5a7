"""SAE delay and bitline split of one cell in every calibrated read of its row in a macro run,
for the nominal comparison of the column benches with the macro bench."""

import sys
from pathlib import Path

from alsrep import raw
from alsrep.macro import is_calibrated
from alsrep.waves import ROWS, WORD_BITS, Waves, WaveformError, cycles, ready_time


def row_reads(waves, row, column):
    """(rise, sae delay, split, bit held) of each calibrated read of the row, in order."""
    if not (0 <= row < ROWS and 0 <= column < WORD_BITS):
        raise ValueError(f"no cell at row {row}, column {column}")
    _, ready = ready_time(waves)
    found = []
    for cycle in cycles(waves):
        if cycle.kind != "read" or cycle.addr != row or not is_calibrated(cycle, ready):
            continue
        sense = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.end)
        if sense is None:
            raise WaveformError(f"{waves.source}: SAE never rises in the read at {cycle.rise * 1e9:.2f} ns")
        true = waves.at(f"v(xcore.bl{column})", sense)
        complement = waves.at(f"v(xcore.blb{column})", sense)
        found.append((cycle.rise, sense - cycle.rise, abs(true - complement), int(true > complement)))
    if not found:
        raise WaveformError(f"{waves.source}: no calibrated read of row {row}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m alsrep.row_read RAW_FILE ROW COLUMN", file=sys.stderr)
        return 2
    path, row, column = Path(argv[0]), int(argv[1]), int(argv[2])
    waves = Waves(raw.read(path), path)
    for rise, delay, split, bit in row_reads(waves, row, column):
        print(f"read at {rise * 1e9:.3f} ns: bit {bit}, sae_ns = {delay * 1e9:.5f}, split_mv = {split * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
