"""Where the read time goes after SAE, and the bitline overshoot, from one run of the read bench."""

import sys

import numpy as np

from alsrep.waves import ROWS, WaveformError, bus, cycles, load

DOUT = bus("dout")
BITLINES = bus("xcore.bl") + bus("xcore.blb")
WORDLINES = bus("xcore.wl", ROWS)


def falling_output(waves, column, start, stop):
    """The sense amplifier output that falls in the read, with its crossing."""
    for name in (f"v(xcore.sa{column})", f"v(xcore.sab{column})"):
        time = waves.first_crossing(name, "fall", start, stop)
        if time is not None:
            return name, time
    raise WaveformError(f"{waves.source}: neither output of sense amplifier {column} falls")


def driver_gate(waves, column, start, stop):
    """The output driver gate that turns on: setb falling or reset rising."""
    setb = waves.first_crossing(f"v(xcore.xout{column}.setb)", "fall", start, stop)
    reset = waves.first_crossing(f"v(xcore.xout{column}.reset)", "rise", start, stop)
    times = [time for time in (setb, reset) if time is not None]
    if len(times) != 1:
        raise WaveformError(f"{waves.source}: output latch {column} turns on {len(times)} driver gates")
    return times[0]


def read_path(waves, cycle):
    wordline = waves.first_crossing(WORDLINES[cycle.addr], "rise", cycle.rise, cycle.end)
    sense = waves.first_crossing("v(xcore.sae)", "rise", cycle.rise, cycle.end)
    enable = waves.first_crossing("v(xcore.oen)", "rise", cycle.rise, cycle.end)
    if None in (wordline, sense, enable):
        raise WaveformError(f"{waves.source}: wordline, SAE or oen never rises in the read at {cycle.rise * 1e9:.2f} ns")

    last = None
    for column, name in enumerate(DOUT):
        times = waves.crossings(name, "any", cycle.rise, cycle.end)
        if len(times) != 1:
            raise WaveformError(f"{waves.source}: {name} changes {len(times)} times in the read")
        if last is None or times[0] > last[1]:
            last = (column, float(times[0]))
    column, out = last
    output, resolved = falling_output(waves, column, sense, cycle.end)
    gate = driver_gate(waves, column, sense, cycle.end)
    return {
        "column": column,
        "clock to wordline": wordline - cycle.rise,
        "wordline to SAE": sense - wordline,
        "SAE to sense output at half supply": resolved - sense,
        "SAE to oen": enable - sense,
        "sense output to driver gate": gate - resolved,
        "driver gate to dout": out - gate,
        "access": out - cycle.rise,
        "falling output": output,
    }


def overshoot(waves, cycles_seen):
    """Largest bitline excursion above the supply, the pch_b rise nearest to it, and the lowest bitline."""
    excess = np.max([waves[name] - waves["v(vdd)"] for name in BITLINES], axis=0)
    peak = int(np.argmax(excess))
    edges = waves.crossings("v(xcore.pch_b)", "rise")
    if not len(edges):
        raise WaveformError(f"{waves.source}: pch_b never rises")
    nearest = float(edges[np.argmin(np.abs(edges - waves.time[peak]))])
    lowest = min(float(np.min(waves[name])) for name in BITLINES)
    return float(excess[peak]), float(waves.time[peak]), nearest, lowest


def main(folder):
    import os

    os.environ["SIGNOFF_DIR"] = folder
    waves = load("read.raw")
    reads = [cycle for cycle in cycles(waves) if cycle.kind == "read" and cycle.fall is not None]
    if len(reads) < 3:
        raise WaveformError(f"{waves.source}: {len(reads)} reads, 3 needed")
    for cycle in reads[1:3]:
        print(f"read of row {cycle.addr} at {cycle.rise * 1e9:.3f} ns")
        for name, value in read_path(waves, cycle).items():
            print(f"  {name}: {value * 1e12:.1f} ps" if isinstance(value, float) else f"  {name}: {value}")
    excess, time, edge, lowest = overshoot(waves, reads)
    print(f"largest bitline excursion above vdd: {excess * 1e3:.1f} mV at {time * 1e9:.3f} ns, "
          f"pch_b rises at {edge * 1e9:.3f} ns")
    print(f"lowest bitline: {lowest * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: read_path.py RUN_FOLDER")
    sys.exit(main(sys.argv[1]))
