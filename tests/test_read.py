import math

import pytest

from alsrep import read, waves
from synthetic import NANO, MacroRun, parse_figures, write_raw


def three_reads(**last):
    run = MacroRun(code=3)
    run.ready_cycle = 0
    run.add("read", 0)
    run.add("read", 15)
    run.add("read", 0, **last)
    run.add("idle")
    return run


@pytest.fixture
def measure(signoff_dir, capsys):
    def run_module(run):
        vectors = run.build()
        write_raw(signoff_dir / "read.raw", vectors)
        assert read.main() == 0
        return parse_figures(capsys.readouterr().out)

    return run_module


def test_figures_of_the_second_and_third_reads(measure):
    figures = measure(three_reads())
    assert figures == {"sae_after_wl_ps": 1000.0, "split_mv": 200.0, "access_ns": 2.0, "code": 3}


def test_worst_of_the_two_reads(measure):
    figures = measure(three_reads(sae=1.8 * NANO, split=0.15, access=2.4 * NANO))
    assert figures["sae_after_wl_ps"] == pytest.approx(1300.0)
    assert figures["split_mv"] == pytest.approx(150.0)
    assert figures["access_ns"] == pytest.approx(2.4)


def test_run_ending_in_the_low_phase_of_the_last_read(measure):
    run = three_reads()
    run.cycles.pop()
    run.cycles[-1]["period"] = 7 * NANO
    assert measure(run) == {"sae_after_wl_ps": 1000.0, "split_mv": 200.0, "access_ns": 2.0, "code": 3}


def test_first_read_not_measured(measure):
    run = MacroRun(code=3)
    run.ready_cycle = 0
    run.add("read", 0, sae=None, access=4 * NANO)
    run.add("read", 15)
    run.add("read", 0)
    run.add("idle")
    assert measure(run)["access_ns"] == 2.0


def test_sae_missing_the_high_phase_prints_nan(measure):
    figures = measure(three_reads(sae=6 * NANO))
    assert math.isnan(figures["split_mv"]) and math.isnan(figures["access_ns"])
    assert figures["code"] == 3


def test_dout_bit_that_stays_fails(signoff_dir):
    write_raw(signoff_dir / "read.raw", three_reads(dout=0xAAAB).build())
    with pytest.raises(waves.WaveformError, match=r"v\(dout0\) changes 0 times"):
        read.main()


def test_too_few_reads_fail(signoff_dir):
    run = MacroRun()
    run.ready_cycle = 0
    run.add("read", 0)
    run.add("read", 15)
    run.add("idle")
    write_raw(signoff_dir / "read.raw", run.build())
    with pytest.raises(waves.WaveformError, match="reads with a falling edge"):
        read.main()
