"""Clock cycles, request pins and threshold crossings of a transient run."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alsrep import raw

WORD_BITS = 16
ROWS = 16
REQUEST_LEAD = 50e-12
SAMPLE_LEAD = 20e-12


class WaveformError(ValueError):
    pass


class MissingVector(LookupError):
    pass


def bus(prefix, width=WORD_BITS):
    return [f"v({prefix}{bit})" for bit in range(width)]


def load(file_name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / file_name
    return Waves(raw.read(path), path)


class Waves:
    def __init__(self, vectors, source="run"):
        self.vectors = vectors
        self.source = str(source)
        self.cache = {}
        self.time = self["time"]
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise WaveformError(f"{self.source}: time does not advance")
        self.start = float(self.time[0])
        self.stop = float(self.time[-1])
        self.half = 0.5 * self["v(vdd)"]

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MissingVector(f"{self.source}: no vector {name}") from None

    def check_time(self, time):
        if not self.start <= time <= self.stop:
            raise WaveformError(f"{self.source}: {time * 1e9:.3f} ns is outside the run")

    def at(self, name, time):
        self.check_time(time)
        return float(np.interp(time, self.time, self[name]))

    def vdd_at(self, time):
        return self.at("v(vdd)", time)

    def high(self, name, time):
        """Logic state against half of v(vdd) at the same instant."""
        return self.at(name, time) > 0.5 * self.vdd_at(time)

    def word(self, names, time):
        return sum(1 << bit for bit, name in enumerate(names) if self.high(name, time))

    def constant(self, name):
        values = self[name]
        if np.ptp(values) > 1e-6 * max(1.0, float(np.max(np.abs(values)))):
            raise WaveformError(f"{self.source}: {name} is not constant")
        return float(values[0])

    def crossings(self, name, edge, start=-np.inf, stop=np.inf):
        """Times at which the vector crosses half of v(vdd), in [start, stop)."""
        key = (name, edge)
        if key not in self.cache:
            self.cache[key] = self.all_crossings(name, edge)
        times = self.cache[key]
        return times[(times >= start) & (times < stop)]

    def all_crossings(self, name, edge):
        # a level exactly at half, such as a bridge's unknown output, counts as low
        offset = self[name] - self.half
        above = offset > 0
        if edge == "rise":
            index = np.flatnonzero(~above[:-1] & above[1:])
        elif edge == "fall":
            index = np.flatnonzero(above[:-1] & ~above[1:])
        elif edge == "any":
            index = np.flatnonzero(above[:-1] != above[1:])
        else:
            raise ValueError(f"unknown edge {edge!r}")
        before, after = offset[index], offset[index + 1]
        fraction = before / (before - after)
        return self.time[index] + fraction * (self.time[index + 1] - self.time[index])

    def first_crossing(self, name, edge, start=-np.inf, stop=np.inf):
        times = self.crossings(name, edge, start, stop)
        return float(times[0]) if len(times) else None

    def integral(self, values, start, stop):
        """Trapezoidal integral of an array over time from start to stop."""
        self.check_time(start)
        self.check_time(stop)
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        samples = np.concatenate(
            ([np.interp(start, self.time, values)], values[inside], [np.interp(stop, self.time, values)])
        )
        return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)))

    def above_anywhere(self, name, start, stop):
        """True when the vector is above half of v(vdd) at any point of [start, stop)."""
        inside = (self.time >= start) & (self.time < stop)
        if np.any(self[name][inside] > self.half[inside]):
            return True
        return self.high(name, start)


@dataclass
class Cycle:
    index: int
    rise: float
    fall: float | None
    end: float
    complete: bool
    previous_fall: float | None
    wl_en: bool
    we: bool
    addr: int

    @property
    def request(self):
        return self.rise - REQUEST_LEAD

    @property
    def kind(self):
        if not self.wl_en:
            return "idle"
        return "write" if self.we else "read"


def cycles(waves):
    """One cycle for every rising crossing of v(clk), up to the end of the run."""
    rises = waves.crossings("v(clk)", "rise")
    falls = waves.crossings("v(clk)", "fall")
    if not len(rises):
        raise WaveformError(f"{waves.source}: clk never rises")

    result = []
    for index, rise in enumerate(rises):
        complete = index + 1 < len(rises)
        end = float(rises[index + 1]) if complete else waves.stop
        inside = falls[(falls > rise) & (falls <= end)]
        earlier = falls[falls < rise]
        request = rise - REQUEST_LEAD
        waves.check_time(request)
        result.append(
            Cycle(
                index=index,
                rise=float(rise),
                fall=float(inside[0]) if len(inside) else None,
                end=end,
                complete=complete,
                previous_fall=float(earlier[-1]) if len(earlier) else None,
                wl_en=waves.high("v(wl_en)", request),
                we=waves.high("v(we)", request),
                addr=waves.word(bus("addr", 4), request),
            )
        )
    return result


def ready_time(waves):
    """First rise of ready after reset release, or None when ready never rises."""
    release = waves.first_crossing("v(rst_n)", "rise")
    if release is None:
        raise WaveformError(f"{waves.source}: rst_n is never released")
    return release, waves.first_crossing("v(ready)", "rise", start=release)


def calibrated_timing(waves):
    """Half of the nominal clock period, reset release and the first rise of ready, which must rise."""
    half_period = 0.5e-9 * waves.constant("v(period)")
    if half_period <= 0:
        raise WaveformError(f"{waves.source}: the nominal period is not positive")
    release, ready = ready_time(waves)
    if ready is None:
        raise WaveformError(f"{waves.source}: ready never rises")
    return half_period, release, ready


def plan_end(waves):
    """Time at which the testbench raised done, at the edge that closes the last step of its plan."""
    done = waves.first_crossing("v(done)", "rise")
    if done is None or not waves.high("v(done)", waves.stop):
        raise WaveformError(f"{waves.source}: the run ended before its plan was done")
    return done


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")
