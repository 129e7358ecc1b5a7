import numpy as np
import pytest

from alsrep import flag, raw, waves
from synthetic import NANO, MacroRun, parse_figures, write_raw


FIGURES = ["misses", "unflagged_misses", "false_flags", "flag_rise_delay_ns", "flag_fall_delay_ns", "flag_earliest_ns"]


def calibrated(period=10 * NANO):
    """Reset, a short search whose first read raises the flag, ready, then four reads at the nominal clock."""
    run = MacroRun(period=period)
    run.add_search()
    run.cycles[4]["flag"] = True
    run.add("idle")
    run.ready_cycle = run.add("idle")
    for _ in range(4):
        run.add("read", 0)
    return run


@pytest.fixture
def figures(signoff_dir, capsys):
    def run_module(run):
        run.write(signoff_dir / "flag.raw")
        assert flag.main() == 0
        printed = parse_figures(capsys.readouterr().out)
        assert list(printed) == FIGURES
        return printed

    return run_module


@pytest.fixture
def measure(figures):
    def counts(run):
        printed = figures(run)
        return printed["misses"], printed["unflagged_misses"], printed["false_flags"]

    return counts


def test_calibrated_reads_only(measure):
    run = calibrated()
    run.add("idle")
    assert measure(run) == (0, 0, 0)


@pytest.mark.parametrize("raised, expected", [(True, (1, 0, 0)), (False, (1, 1, 0))])
def test_read_without_sense_enable(measure, raised, expected):
    run = calibrated()
    run.add("read", 0, high=1.4 * NANO, sae=None, flag=raised)
    run.add("idle")
    assert measure(run) == expected


@pytest.mark.parametrize(
    "high, raised, expected",
    [
        (1.45, True, (1, 0, 0)),
        (1.45, False, (1, 1, 0)),
        (1.55, False, (0, 0, 0)),
        (1.55, True, (0, 0, 0)),
    ],
)
def test_sense_enable_against_the_falling_edge(measure, high, raised, expected):
    run = calibrated()
    run.add("read", 0, high=high * NANO, sae=1.5 * NANO, flag=raised)
    run.add("idle")
    assert measure(run) == expected


@pytest.mark.parametrize("delay, expected", [(4.0, (1, 0, 0)), (9.0, (1, 1, 0))])
def test_flag_sampled_at_the_next_rising_edge(measure, delay, expected):
    run = calibrated()
    run.add("read", 0, high=1.4 * NANO, sae=None, flag=True, flag_delay=delay * NANO)
    run.add("idle")
    assert measure(run) == expected


def test_miss_in_the_last_cycle_sampled_at_the_end(measure):
    run = calibrated()
    run.add("read", 0, high=1.0 * NANO, sae=None, flag=True)
    assert measure(run) == (1, 0, 0)


def test_flag_on_a_nominal_read(measure):
    run = calibrated()
    run.add("read", 0, flag=True)
    run.add("read", 0)
    run.add("idle")
    assert measure(run) == (0, 0, 1)


@pytest.mark.parametrize("kind", ["write", "idle"])
@pytest.mark.parametrize("high", [5.0, 1.2])
def test_flag_after_write_or_blocked_cycle(measure, kind, high):
    run = calibrated()
    run.add(kind, 3, 0x1234, high=high * NANO, flag=True)
    run.add("idle")
    assert measure(run) == (0, 0, 1)


@pytest.mark.parametrize(
    "high, previous_period, counted",
    [
        (5.16, 10.0, 1),
        (4.84, 10.0, 1),
        (5.45, 10.0, 1),
        (5.55, 10.0, 0),
        (4.45, 10.0, 0),
        (5.0, 10.45, 1),
        (5.0, 10.55, 0),
        (5.0, 9.45, 0),
    ],
)
def test_flag_counted_only_at_the_nominal_phases(measure, high, previous_period, counted):
    run = calibrated()
    run.cycles[-1]["period"] = previous_period * NANO
    run.add("read", 0, high=high * NANO, flag=True)
    run.add("idle")
    assert measure(run) == (0, 0, counted)


def test_nominal_period_read_from_the_run(measure):
    run = calibrated(period=5 * NANO)
    for spec in run.cycles:
        spec["sae"] = 1.2 * NANO
        spec["access"] = 1.6 * NANO
    run.add("read", 0, sae=1.2 * NANO, access=1.6 * NANO, flag=True)
    run.add("idle")
    assert measure(run) == (0, 0, 1)


def test_cycles_before_ready_not_counted(measure):
    run = calibrated()
    run.cycles[4].update(high=1.0 * NANO, sae=None)
    run.cycles[6]["flag"] = True
    run.add("idle")
    assert measure(run) == (0, 0, 0)


def test_several_misses(measure):
    run = calibrated()
    for high, raised in [(1.4, True), (1.3, False), (5.0, False), (1.2, True), (1.1, False)]:
        sae = None if high < 5 else 1.5 * NANO
        run.add("read", 0, high=high * NANO, sae=sae, flag=raised)
    run.add("write", 2, 0x00FF)
    run.add("idle")
    assert measure(run) == (4, 2, 0)


# flag delay from the falling clock edge
def test_flag_delays_of_the_search(figures):
    run = calibrated()
    run.add("idle")
    printed = figures(run)
    assert printed["flag_rise_delay_ns"] == pytest.approx(0.2, abs=1e-4)
    assert printed["flag_fall_delay_ns"] == pytest.approx(0.2, abs=1e-4)
    assert printed["flag_earliest_ns"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.45, 0.3), (0.3, 0.45)])
def test_flag_rise_delay_largest(figures, first, second):
    run = calibrated()
    run.add("read", 0, high=1.0 * NANO, sae=None, flag=True, flag_delay=first * NANO)
    run.add("read", 0)
    run.add("read", 0, high=1.0 * NANO, sae=None, flag=True, flag_delay=second * NANO)
    run.add("read", 0)
    run.add("idle")
    printed = figures(run)
    assert printed["flag_rise_delay_ns"] == pytest.approx(0.45, abs=1e-4)
    assert printed["flag_fall_delay_ns"] == pytest.approx(0.2, abs=1e-4)
    assert printed["flag_earliest_ns"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.38, 0.12), (0.12, 0.38)])
def test_flag_fall_delay_largest_and_earliest(figures, first, second):
    run = calibrated()
    run.add("read", 0, high=1.0 * NANO, sae=None, flag=True)
    run.add("read", 0, flag_delay=first * NANO)
    run.add("read", 0, high=1.0 * NANO, sae=None, flag=True)
    run.add("write", 3, 0x1234, flag_delay=second * NANO)
    run.add("idle")
    printed = figures(run)
    assert printed["flag_fall_delay_ns"] == pytest.approx(0.38, abs=1e-4)
    assert printed["flag_rise_delay_ns"] == pytest.approx(0.2, abs=1e-4)
    assert printed["flag_earliest_ns"] == pytest.approx(0.12, abs=1e-4)


def test_flag_delay_counted_from_the_falling_edge(figures):
    # a cut high phase moves the falling edge, and the delay follows it
    run = calibrated()
    for high in (1.1, 2.7):
        run.add("read", 0, high=high * NANO, sae=None, flag=True, flag_delay=0.4 * NANO)
        run.add("read", 0, flag_delay=0.3 * NANO)
    run.add("idle")
    printed = figures(run)
    assert printed["flag_rise_delay_ns"] == pytest.approx(0.4, abs=1e-4)
    assert printed["flag_fall_delay_ns"] == pytest.approx(0.3, abs=1e-4)


def test_flag_that_never_rises_fails(signoff_dir):
    run = calibrated()
    run.cycles[4]["flag"] = False
    run.add("idle")
    run.write(signoff_dir / "flag.raw")
    with pytest.raises(waves.WaveformError, match="never rises"):
        flag.main()


def test_flag_that_never_falls_fails(signoff_dir):
    run = calibrated()
    for spec in run.cycles[5:]:
        spec["flag"] = True
    run.add("idle", flag=True)
    run.write(signoff_dir / "flag.raw")
    with pytest.raises(waves.WaveformError, match="never falls"):
        flag.main()


def test_flag_before_any_falling_edge_fails(signoff_dir):
    run = calibrated()
    run.add("idle")
    vectors = run.build()
    time = vectors["time"]
    early = np.flatnonzero((time > 0) & (time < 9.0 * NANO))
    assert len(early) >= 3
    vectors["v(rst_n)"][early[0]:] = 1.8
    vectors["v(flag)"][early[1]:early[2]] = 1.8
    write_raw(signoff_dir / "flag.raw", vectors)
    with pytest.raises(waves.WaveformError, match="before any falling clock edge"):
        flag.main()


# runs in which a figure cannot be measured
def test_plan_not_done_fails(signoff_dir):
    run = calibrated()
    run.add("idle")
    run.finished = False
    run.write(signoff_dir / "flag.raw")
    with pytest.raises(waves.WaveformError, match="before its plan was done"):
        flag.main()


def test_ready_never_rises_fails(signoff_dir):
    run = calibrated()
    run.ready_cycle = None
    run.add("idle")
    run.write(signoff_dir / "flag.raw")
    with pytest.raises(waves.WaveformError, match="ready"):
        flag.main()


def test_no_read_after_ready_fails(signoff_dir):
    run = calibrated()
    for spec in run.cycles[run.ready_cycle + 1:]:
        spec["kind"] = "idle"
    run.add("idle")
    run.write(signoff_dir / "flag.raw")
    with pytest.raises(waves.WaveformError, match="no read"):
        flag.main()


@pytest.mark.parametrize(
    "name", ["v(xcore.sae)", "v(flag)", "v(period)", "v(clk)", "v(wl_en)", "v(ready)", "v(done)", "v(rst_n)"]
)
def test_missing_vector_fails(signoff_dir, name):
    run = calibrated()
    run.add("idle")
    vectors = run.build()
    del vectors[name]
    write_raw(signoff_dir / "flag.raw", vectors)
    with pytest.raises(waves.MissingVector):
        flag.main()


def test_constant_period_required(signoff_dir):
    run = calibrated()
    run.add("idle")
    vectors = run.build()
    vectors["v(period)"] = np.linspace(10, 11, len(vectors["time"]))
    write_raw(signoff_dir / "flag.raw", vectors)
    with pytest.raises(waves.WaveformError, match="constant"):
        flag.main()


def test_truncated_and_missing_files_fail(signoff_dir):
    with pytest.raises(FileNotFoundError):
        flag.main()
    run = calibrated()
    run.add("idle")
    path = run.write(signoff_dir / "flag.raw")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawFileError):
        flag.main()
