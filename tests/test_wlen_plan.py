import re
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.8
ROWS = 16
REPLICAS = 8
REQUEST_LEAD = 50e-12
PICO = 1e-12


class PlanError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise PlanError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def level(token, pattern):
    if token == "0":
        return 0.0
    expression = re.fullmatch(r"\{([\w*()+\-. ]+)\}", token)
    if not expression:
        raise PlanError(f"level {token!r} is neither 0 nor an expression")
    try:
        return float(eval(expression.group(1), {"__builtins__": {}}, {"vdd": VDD, "pattern": pattern}))
    except NameError as error:
        raise PlanError(f"level {token!r}: {error}") from None


def read_sources(text, pattern=0):
    """Every pwl source of an include, as times and levels."""
    sources = {}
    for line in logical_lines(text):
        match = re.fullmatch(r"(v\w+) (\w+) 0 pwl\((.*)\)", line)
        if not match:
            continue
        tokens = match.group(3).split()
        if len(tokens) % 2:
            raise PlanError(f"{match.group(1)}: odd number of pwl values")
        times = []
        for token in tokens[::2]:
            number = re.fullmatch(r"(\d+(?:\.\d+)?)n", token)
            if not number:
                raise PlanError(f"{match.group(1)}: time {token!r} is not in ns")
            times.append(float(number.group(1)) * 1e-9)
        if np.any(np.diff(times) < 0):
            raise PlanError(f"{match.group(1)}: time goes back")
        sources[match.group(1)] = (np.array(times), np.array([level(token, pattern) for token in tokens[1::2]]))
    return sources


def crossings(source, edge):
    times, levels = source
    above = levels > VDD / 2
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    fraction = (VDD / 2 - levels[index]) / (levels[index + 1] - levels[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def high(sources, name, time):
    times, levels = sources[name]
    return np.interp(time, times, levels) > VDD / 2


def accesses(sources):
    """Row, write, wl_en and data bits at the request of every rising clock edge."""
    if "vclk" not in sources:
        raise PlanError("no clock source")
    result = []
    for rise in crossings(sources["vclk"], "rise"):
        request = rise - REQUEST_LEAD
        row = sum(high(sources, f"vaddr{bit}", request) << bit for bit in range(4))
        result.append(
            dict(
                rise=rise,
                row=row,
                write=high(sources, "vwe", request),
                wl_en=high(sources, "vwl_en", request),
                even=high(sources, "vdin_even", request),
                odd=high(sources, "vdin_odd", request),
            )
        )
    return result


def blocked_rows(sources):
    return {access["row"] for access in accesses(sources) if not access["wl_en"]}


def tied_code(deck):
    code = 0
    for bit in range(3):
        match = re.search(rf"^xbuf_code{bit} (\w+) 0 0 vio vio code{bit} ", deck, re.MULTILINE)
        if not match or match.group(1) not in ("vio", "0"):
            raise PlanError(f"code{bit} is not tied")
        code |= (match.group(1) == "vio") << bit
    return code


def raised_replicas(code):
    # code c enables rwl0 to rwlc (alsrep_replica_select)
    return set(range(code + 1))


@pytest.fixture(scope="module")
def deck():
    return (BENCHES / "wlen.sp").read_text()


@pytest.fixture(scope="module", params=[0, 1], ids=["pattern0", "pattern1"])
def plan(request):
    return read_sources((BENCHES / "wlen_plan.inc").read_text(), request.param), request.param


def test_deck_simulates_the_plan(deck):
    assert re.search(r"^\.include wlen_plan\.inc$", deck, re.MULTILINE)
    assert re.search(r"^\.tran \S+ \{stop_ns\*1n\} uic$", deck, re.MULTILINE)
    assert not re.search(r"^v\w+ \w+_source ", deck, re.MULTILINE)


def test_every_row_and_replica_wordline_blocked(deck, plan):
    sources, _ = plan
    assert blocked_rows(sources) == set(range(ROWS))
    assert raised_replicas(tied_code(deck)) == set(range(REPLICAS))


def test_writes_carry_the_inverse_of_the_preset(plan):
    sources, pattern = plan
    writes = [access for access in accesses(sources) if access["write"]]
    assert sum(not access["wl_en"] for access in writes) == ROWS
    for access in writes:
        # the preset holds pattern on even rows of even columns
        even = bool(pattern) if access["row"] % 2 else not pattern
        assert (access["even"], access["odd"]) == (even, not even), access


def test_wl_en_edges(plan):
    sources, _ = plan
    rises = crossings(sources["vclk"], "rise")
    falls = crossings(sources["vclk"], "fall")
    after_fall = []
    for time in crossings(sources["vwl_en"], "rise"):
        fall = falls[falls <= time][-1]
        assert time < rises[rises > fall][0]
        after_fall.append(round((time - fall) / PICO))
    assert sorted(after_fall) == [0, 50, 100]

    # every fall of wl_en in a low phase but one, 0.15 ns after a rising edge
    cut = []
    for time in crossings(sources["vwl_en"], "fall"):
        rise = rises[rises <= time][-1]
        if time < falls[falls > rise][0]:
            cut.append(round((time - rise) / PICO))
    assert cut == [150]


def test_requests_change_after_the_hold_time(plan):
    sources, _ = plan
    rises = crossings(sources["vclk"], "rise")
    names = [f"vaddr{bit}" for bit in range(4)] + ["vwe", "vdin_even", "vdin_odd"]
    for name in names:
        times, _ = sources[name]
        for time in times[1:]:
            since = time - rises[rises <= time + PICO][-1]
            assert 0.3e-9 - PICO <= since <= 0.4e-9 + PICO, (name, time)


def test_clock_phases_and_the_end_of_the_run(plan):
    sources, _ = plan
    text = (BENCHES / "wlen_plan.inc").read_text()
    rises = crossings(sources["vclk"], "rise")
    falls = crossings(sources["vclk"], "fall")
    assert len(rises) == len(falls)
    assert np.all(rises[1:] - falls[:-1] >= 5e-9 - PICO)
    assert np.all(falls - rises >= 2.5e-9 - PICO)

    # the enabled write is the last access, and the run stops 1 ns after its falling edge
    last = accesses(sources)[-1]
    assert last["write"] and last["wl_en"]
    stop = float(re.search(r"^\.param stop_ns=([\d.]+)$", text, re.MULTILINE).group(1)) * 1e-9
    assert stop == pytest.approx(falls[-1] + 1e-9)


def test_missing_row_is_seen():
    text = "vclk clk_source 0 pwl(0n 0 5n 0 5.1n {vdd})\n"
    text += "".join(f"vaddr{bit} a 0 pwl(0n {{vdd}})\n" for bit in range(4))
    text += "vwe w 0 pwl(0n {vdd})\nvwl_en e 0 pwl(0n 0)\nvdin_even d 0 pwl(0n 0)\nvdin_odd d 0 pwl(0n 0)\n"
    assert blocked_rows(read_sources(text)) == {15}


@pytest.mark.parametrize(
    "text, message",
    [
        ("vclk c 0 pwl(0n 0 5n)", "odd number"),
        ("vclk c 0 pwl(0 0 5n {vdd})", "not in ns"),
        ("vclk c 0 pwl(0n 0 5n {vcc})", "vcc"),
        ("vclk c 0 pwl(0n 0 5n 1)", "neither"),
        ("vclk c 0 pwl(2n 0 1n {vdd})", "goes back"),
        ("+ 1n 0", "continuation"),
        ("vwe c 0 pwl(0n 0)", "no clock"),
    ],
)
def test_garbled_plan_fails(text, message):
    with pytest.raises(PlanError, match=message):
        accesses(read_sources(text))


@pytest.mark.parametrize("line", ["xbuf_code2 code_source 0 0 vio vio code2 sky130_fd_sc_hd__buf_2", ""])
def test_untied_code_fails(deck, line):
    changed = re.sub(r"^xbuf_code2 .*$", line, deck, flags=re.MULTILINE)
    with pytest.raises(PlanError, match="code2"):
        tied_code(changed)


@pytest.mark.parametrize("tie, replicas", [("0", 4), ("vio", 8)])
def test_tied_code_sets_the_replica_wordlines(deck, tie, replicas):
    changed = re.sub(r"^xbuf_code2 \w+", f"xbuf_code2 {tie}", deck, flags=re.MULTILINE)
    assert len(raised_replicas(tied_code(changed))) == replicas
