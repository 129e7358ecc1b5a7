"""Types benches/wlen_plan.inc, the clock, request and wl_en sources of the wlen bench."""

import sys
from dataclasses import dataclass

# times in ns
FIRST_RISE = 5.05
HIGH = 5.0
BLOCKED_HIGH = 2.5
LOW = 5.0
EDGE = 0.1
REQUEST_DELAY = 0.3
DROP_DELAY = 0.3
TAIL = 1.0


@dataclass
class Access:
    row: int
    write: bool = True
    enabled: bool = False
    raise_after_fall: float | None = None
    cut_after_rise: float | None = None


# a blocked write on every row, each with the data that would flip all of its cells.
# wl_en rises 0, 50 and 100 ps after the falling edge of three of them, and the cut
# write loses wl_en 0.15 ns after its rising edge
PLAN = [
    Access(3),
    Access(5),
    Access(10, raise_after_fall=0.0),
    Access(0, write=False, enabled=True),
    Access(12),
    Access(6),
    Access(0),
    Access(15),
    Access(1, raise_after_fall=0.05),
    Access(9, enabled=True, cut_after_rise=0.15),
    Access(14),
    Access(4),
    Access(11),
    Access(2),
    Access(13),
    Access(8),
    Access(9),
    Access(7, raise_after_fall=0.1),
    Access(7, enabled=True),
]


def edges(plan):
    """Rising and falling clock edges of each access."""
    rises, falls = [], []
    rise = FIRST_RISE
    for access in plan:
        # blocked accesses take the 2.5 ns high phase of the 200 MHz clock, in which a row
        # with a shorted wl_en device still rises fully at ss_cold; the low phase stays 5 ns
        width = HIGH if access.enabled else BLOCKED_HIGH
        rises.append(rise)
        falls.append(rise + width)
        rise += width + LOW
    return rises, falls


def check(plan):
    last = plan[-1]
    if not (last.enabled and last.write and last.cut_after_rise is None):
        raise ValueError("the plan must end with the enabled write")
    for access, following in zip(plan, plan[1:]):
        enabled = access.enabled and access.cut_after_rise is None
        if following.enabled and not enabled and access.raise_after_fall is None:
            raise ValueError(f"wl_en has no rise before the enabled access to row {following.row}")
        if access.raise_after_fall is not None and (access.enabled or not following.enabled):
            raise ValueError(f"wl_en rises after row {access.row} with no blocked write before or enabled access after")


class Source:
    def __init__(self, name, node, level):
        self.name = name
        self.node = node
        self.points = [(0.0, level)]

    def move(self, middle, level):
        if level == self.points[-1][1]:
            return
        self.points.append((middle - EDGE / 2, self.points[-1][1]))
        self.points.append((middle + EDGE / 2, level))

    def start_move(self, start, level):
        self.move(start + EDGE / 2, level)

    def lines(self):
        pairs = [f"{time:.3f}n {level}" for time, level in self.points]
        lines = []
        for index in range(0, len(pairs), 6):
            lead = f"{self.name} {self.node} 0 pwl(" if index == 0 else "+ "
            lines.append(lead + " ".join(pairs[index:index + 6]))
        lines[-1] += ")"
        return lines


def high(value):
    return "{vdd}" if value else "0"


def data_levels(row):
    """Levels of the even and odd data bits that write the inverse of the preset to a row."""
    if row % 2:
        return "{vdd*pattern}", "{vdd*(1-pattern)}"
    return "{vdd*(1-pattern)}", "{vdd*pattern}"


def sources(plan):
    check(plan)
    rises, falls = edges(plan)
    first = plan[0]

    clock = Source("vclk", "clk_source", "0")
    for rise, fall in zip(rises, falls):
        clock.move(rise, "{vdd}")
        clock.move(fall, "0")

    # requests, launched after the hold time of the rising edge before them
    addresses = [Source(f"vaddr{bit}", f"addr{bit}_source", high(first.row >> bit & 1)) for bit in range(4)]
    write = Source("vwe", "we_source", high(first.write))
    even, odd = data_levels(first.row)
    data = [Source("vdin_even", "din_even_source", even), Source("vdin_odd", "din_odd_source", odd)]
    for rise, access in zip(rises, plan[1:]):
        launch = rise + REQUEST_DELAY
        for bit, source in enumerate(addresses):
            source.start_move(launch, high(access.row >> bit & 1))
        write.start_move(launch, high(access.write))
        if access.write:
            for source, level in zip(data, data_levels(access.row)):
                source.start_move(launch, level)

    # wl_en changes while clk is low, except for the cut write
    wl_en = Source("vwl_en", "wl_en_source", high(first.enabled))
    for rise, fall, access, following in zip(rises, falls, plan, plan[1:]):
        if access.cut_after_rise is not None:
            wl_en.move(rise + access.cut_after_rise, "0")
        elif access.raise_after_fall is not None:
            wl_en.move(fall + access.raise_after_fall, "{vdd}")
        elif access.enabled and not following.enabled:
            wl_en.move(fall + DROP_DELAY, "0")

    return [clock, *addresses, write, *data, wl_en], falls[-1] + TAIL


def main(path):
    names = []
    for index, access in enumerate(PLAN):
        kind = "read" if not access.write else "cut write" if access.cut_after_rise is not None else "write"
        names.append(f"{index} {kind} {access.row}" + ("" if access.enabled else " blocked"))
    lines = ["* typed by benches/make_wlen.py; edit the script, not this file"]
    for index in range(0, len(names), 5):
        lines.append(("* cycles: " if index == 0 else "* ") + ", ".join(names[index:index + 5]))
    plan_sources, stop = sources(PLAN)
    for source in plan_sources:
        lines += source.lines()
    lines.append(f".param stop_ns={stop:.3f}")
    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/wlen_plan.inc")
