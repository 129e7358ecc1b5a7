"""Piecewise-linear test waveforms and a writer of ngspice raw files."""

import numpy as np

EDGE = 40e-12
NANO = 1e-9


def write_raw(path, vectors, binary=True, title="synthetic run"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        data = table.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point, values in enumerate(table):
            rows.append(f" {point}" + "".join(f"\t{value:.15e}\n" for value in values))
        data = "\n".join(rows).encode() + b"\n"
    path.write_bytes(("\n".join(lines) + "\n").encode() + data)
    return path


class Trace:
    def __init__(self, level):
        self.times = [0.0]
        self.levels = [float(level)]

    @property
    def level(self):
        return self.levels[-1]

    def ramp(self, start, level, width=EDGE):
        if start < self.times[-1]:
            raise ValueError(f"ramp at {start} before the trace end {self.times[-1]}")
        if start > self.times[-1]:
            self.times.append(start)
            self.levels.append(self.level)
        self.times.append(start + width)
        self.levels.append(float(level))

    def step(self, middle, level, width=EDGE):
        """Full-swing edge whose 50% point is at middle."""
        self.ramp(middle - width / 2, level, width)


def sample(traces, stop):
    grid = np.unique(np.concatenate([trace.times for trace in traces.values()] + [[stop]]))
    grid = grid[grid <= stop]
    vectors = {"time": grid}
    for name, trace in traces.items():
        vectors[name] = np.interp(grid, trace.times, trace.levels)
    return vectors


def pattern_word(pattern, row):
    return 0x5555 if (row + pattern) % 2 == 0 else 0xAAAA


class MacroRun:
    """Ideal macro with knobs for faults, written as the macro and flag benches save it."""

    def __init__(self, pattern=0, vdd=1.8, period=10 * NANO, code=6):
        self.pattern = pattern
        self.vdd = vdd
        self.period = period
        self.code = code
        self.first_rise = 5 * NANO
        self.cycles = []
        self.release_cycle = 1
        self.ready_cycle = None
        self.fail_cycle = None
        self.stuck_replicas = set()
        self.replica_upset = None
        self.current = {"read": 1e-3, "write": 2e-3, "idle": 0.0}
        self.precharge = 0.5e-3
        self.finished = True
        self.done_delay = 0.25 * NANO
        self.stop_after = None

    def add(self, kind, addr=0, din=0, **options):
        self.cycles.append(dict(kind=kind, addr=addr, din=din, **options))
        return len(self.cycles) - 1

    def add_search(self):
        """Two reset cycles and one trial of the search on rows 0 and 15."""
        self.add("idle")
        self.add("idle")
        self.add("write", 0, 0x5555)
        self.add("write", 15, 0xAAAA)
        self.add("read", 0)
        self.add("read", 15)

    @classmethod
    def standard(cls, wait=2, **settings):
        """Reset, search at rows 0 and 15, ready, then 16 writes of the checkerboard, its reads of
        rows 1 to 15 and 0, 16 writes of the inverse and its reads of rows 0 to 15, ending just
        after the edge that closes the last read."""
        run = cls(**settings)
        run.add_search()
        for _ in range(wait - 1):
            run.add("idle")
        run.ready_cycle = run.add("idle")
        run.first_write, run.first_read = [], []
        for pattern, order in ((0, list(range(1, 16)) + [0]), (1, range(16))):
            run.first_write.append(len(run.cycles))
            for row in range(16):
                run.add("write", row, pattern_word(pattern, row))
            run.first_read.append(len(run.cycles))
            for row in order:
                run.add("read", row)
        run.add("idle")
        run.stop_after = 0.35 * NANO
        return run

    def rises(self):
        times = [self.first_rise]
        for spec in self.cycles[:-1]:
            times.append(times[-1] + spec.get("period", self.period))
        return times

    def pulse(self, spec):
        return max(0.1 * NANO, min(2 * NANO, spec.get("high", self.period / 2) - 0.4 * NANO))

    def expected_energy(self, index):
        spec = self.cycles[index]
        current = spec.get("current", self.current[spec["kind"]])
        return self.vdd * (current * self.pulse(spec) + self.precharge * 1 * NANO)

    def build(self):
        vdd = self.vdd
        names = (
            ["v(clk)", "v(vdd)", "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)", "v(we)", "v(wl_en)"]
            + [f"v(din{bit})" for bit in range(16)]
            + [f"v(code{bit})" for bit in range(3)]
            + [f"v(dout{bit})" for bit in range(16)]
            + ["v(flag)", "v(xcore.sae)", "v(xcore.rbl)", "v(xcore.rwl0)"]
            + [f"v(xcore.wl{row})" for row in range(16)]
            + [f"v(xcore.bl{bit})" for bit in range(16)]
            + [f"v(xcore.blb{bit})" for bit in range(16)]
            + [f"v(xcore.xarray.rq{cell})" for cell in range(8)]
            + ["v(rst_n)", "v(ready)", "v(fail)", "v(done)", "v(pattern)", "v(period)"]
        )
        traces = {name: Trace(0.0) for name in names}
        traces["v(vdd)"] = Trace(vdd)
        traces["v(pattern)"] = Trace(self.pattern)
        traces["v(period)"] = Trace(self.period / NANO)
        for name in names:
            if "xcore.bl" in name or "xarray.rq" in name or name == "v(xcore.rbl)":
                traces[name] = Trace(vdd)
        current = Trace(0.0)

        memory = [pattern_word(self.pattern, row) ^ 0xFFFF for row in range(16)]
        dout = 0
        flag = False
        replicas_written = False
        rises = self.rises()
        falls = [rise + spec.get("high", self.period / 2) for rise, spec in zip(rises, self.cycles)]

        for index, (spec, rise, fall) in enumerate(zip(self.cycles, rises, falls)):
            kind = spec["kind"]
            traces["v(clk)"].step(rise, vdd, 20e-12)
            traces["v(clk)"].step(fall, 0.0, 20e-12)

            # pins launched after the previous edge
            launch = (rises[index - 1] if index else rise - 2 * NANO) + 0.1 * NANO
            pins = {"v(we)": kind == "write", "v(wl_en)": kind != "idle"}
            pins.update({f"v(addr{bit})": spec["addr"] >> bit & 1 for bit in range(4)})
            pins.update({f"v(din{bit})": spec["din"] >> bit & 1 for bit in range(16)})
            for name, value in pins.items():
                if (traces[name].level > vdd / 2) != bool(value):
                    traces[name].step(launch, vdd * bool(value))

            # control
            if index == self.release_cycle:
                traces["v(rst_n)"].step(rise + 1 * NANO, vdd)
            if index == self.ready_cycle:
                traces["v(ready)"].step(rise + 0.3 * NANO, vdd)
                for bit in range(3):
                    traces[f"v(code{bit})"].step(rise + 0.3 * NANO, vdd * (self.code >> bit & 1))
            elif index == 0:
                for bit in range(3):
                    traces[f"v(code{bit})"].step(rise - 1 * NANO, vdd)
            if index == self.fail_cycle:
                traces["v(fail)"].step(rise + 0.3 * NANO, vdd)

            # supply current, one pulse in each phase
            level = spec.get("current", self.current[kind])
            current.ramp(rise + 0.2 * NANO, -level, 0.1 * NANO)
            current.ramp(rise + 0.2 * NANO + self.pulse(spec), 0.0, 0.1 * NANO)
            current.ramp(fall + 0.3 * NANO, -self.precharge, 0.1 * NANO)
            current.ramp(fall + 1.3 * NANO, 0.0, 0.1 * NANO)

            # wordlines
            enabled = kind != "idle"
            rows = spec.get("rows", [spec["addr"]] if enabled else [])
            wordline = rise + 0.5 * NANO
            for row in rows:
                traces[f"v(xcore.wl{row})"].step(wordline, vdd)
                traces[f"v(xcore.wl{row})"].step(fall + 0.2 * NANO, 0.0)
            if enabled:
                lead = spec.get("lead", 5e-12)
                traces["v(xcore.rwl0)"].step(wordline - lead, vdd)
                traces["v(xcore.rwl0)"].step(fall + 0.2 * NANO, 0.0)

            # write
            if kind == "write":
                memory[spec["addr"]] = spec["din"]
                if not replicas_written:
                    replicas_written = True
                    for cell in range(8):
                        if cell not in self.stuck_replicas:
                            traces[f"v(xcore.xarray.rq{cell})"].step(rise + 1 * NANO, 0.0)

            # read bitlines, sense enable and data out
            sense = spec.get("sae", 1.5 * NANO)
            if kind == "read":
                word = memory[spec["addr"]]
                if sense is not None:
                    sense_time = rise + sense
                    traces["v(xcore.sae)"].step(sense_time, vdd)
                    traces["v(xcore.sae)"].step(max(fall, sense_time) + 0.5 * NANO, 0.0)
                if sense is not None and sense_time < fall - 0.2 * NANO:
                    split = np.broadcast_to(spec.get("split", 0.2), 16)
                    for bit in range(16):
                        side = "blb" if word >> bit & 1 else "bl"
                        line = traces[f"v(xcore.{side}{bit})"]
                        line.ramp(wordline, vdd - split[bit], sense_time - wordline)
                        line.ramp(fall - 0.1 * NANO, 0.0, 0.05 * NANO)
                        line.ramp(fall + 0.5 * NANO, vdd, 0.5 * NANO)
                new = spec.get("dout", word)
                delays = np.broadcast_to(spec.get("access", 2.0 * NANO), 16)
                for bit in range(16):
                    if (new ^ dout) >> bit & 1:
                        traces[f"v(dout{bit})"].step(rise + delays[bit], vdd * (new >> bit & 1))
                dout = new
            for offset, bit in spec.get("glitches", []):
                traces[f"v(dout{bit})"].step(rise + offset, vdd - traces[f"v(dout{bit})"].level)

            # flag for this cycle, valid from its falling edge
            raised = spec.get("flag", False)
            if raised != flag:
                traces["v(flag)"].step(fall + spec.get("flag_delay", 0.2 * NANO), vdd * raised)
                flag = raised

        if self.replica_upset is not None:
            traces[f"v(xcore.xarray.rq{self.replica_upset})"].step(rises[-1] + 0.1 * NANO, vdd)
        if self.finished:
            traces["v(done)"].step(rises[-1] + self.done_delay, vdd)
        traces["i(vcore)"] = current
        if self.stop_after is None:
            stop = rises[-1] + self.cycles[-1].get("period", self.period)
        else:
            stop = rises[-1] + self.stop_after
        return sample(traces, stop)

    def write(self, path, binary=True):
        return write_raw(path, self.build(), binary)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"not a figure line: {line!r}")
        figures[name] = float(value)
    return figures
