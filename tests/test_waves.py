import numpy as np
import pytest

from alsrep import waves
from synthetic import Trace, sample

NANO = 1e-9


def make(traces, stop):
    vectors = sample(traces, stop)
    return waves.Waves(vectors)


def supply(level=1.8):
    return Trace(level)


def test_crossings_interpolate_both_edges():
    signal = Trace(0.0)
    signal.ramp(1 * NANO, 1.8, 1 * NANO)
    signal.ramp(4 * NANO, 0.0, 2 * NANO)
    run = make({"v(vdd)": supply(), "v(x)": signal}, 10 * NANO)
    np.testing.assert_allclose(run.crossings("v(x)", "rise"), [1.5 * NANO], rtol=1e-12)
    np.testing.assert_allclose(run.crossings("v(x)", "fall"), [5.0 * NANO], rtol=1e-12)
    np.testing.assert_allclose(run.crossings("v(x)", "any"), [1.5 * NANO, 5.0 * NANO], rtol=1e-12)
    assert len(run.crossings("v(x)", "rise", start=2 * NANO)) == 0
    assert len(run.crossings("v(x)", "fall", stop=5 * NANO)) == 0


def test_threshold_follows_the_supply():
    # the supply droops to 1.0 V, so 0.6 V is above half of it
    vdd = Trace(1.8)
    vdd.ramp(2 * NANO, 1.0, 1 * NANO)
    signal = Trace(0.6)
    run = make({"v(vdd)": vdd, "v(x)": signal}, 5 * NANO)
    times = run.crossings("v(x)", "rise")
    assert len(times) == 1
    assert times[0] == pytest.approx(2.75 * NANO, rel=1e-9)
    assert not run.high("v(x)", 1 * NANO)
    assert run.high("v(x)", 4 * NANO)


def test_sampling_outside_the_run_raises():
    run = make({"v(vdd)": supply(), "v(x)": Trace(0.0)}, 5 * NANO)
    with pytest.raises(waves.WaveformError):
        run.at("v(x)", 6 * NANO)
    with pytest.raises(waves.MissingVector):
        run.at("v(y)", 1 * NANO)


def test_time_must_advance():
    vectors = {"time": np.array([0.0, 2.0, 1.0]), "v(vdd)": np.full(3, 1.8)}
    with pytest.raises(waves.WaveformError):
        waves.Waves(vectors)


def test_integral_over_a_window():
    pulse = Trace(0.0)
    pulse.ramp(1 * NANO, 2e-3, 0.5 * NANO)
    pulse.ramp(3 * NANO, 0.0, 0.5 * NANO)
    run = make({"v(vdd)": supply(), "i(x)": pulse}, 5 * NANO)
    values = run["i(x)"]
    assert run.integral(values, 0.0, 5 * NANO) == pytest.approx(2e-3 * 2.5 * NANO, rel=1e-12)
    assert run.integral(values, 2 * NANO, 3 * NANO) == pytest.approx(2e-3 * 1 * NANO, rel=1e-12)


def clocked_run(pin_changes):
    """Three cycles at 10 ns with the given (name, time, level) pin edges."""
    clk = Trace(0.0)
    for rise in (5, 15, 25):
        clk.step(rise * NANO, 1.8, 20e-12)
        clk.step((rise + 4) * NANO, 0.0, 20e-12)
    traces = {"v(vdd)": supply(), "v(clk)": clk}
    for name in ["v(wl_en)", "v(we)", "v(addr0)", "v(addr1)", "v(addr2)", "v(addr3)"]:
        traces[name] = Trace(0.0)
    for name, time, level in pin_changes:
        traces[name].step(time, level, 10e-12)
    return make(traces, 30 * NANO)


def test_cycles_edges_and_requests():
    run = clocked_run(
        [
            ("v(wl_en)", 1 * NANO, 1.8),
            ("v(addr1)", 5.1 * NANO, 1.8),
            ("v(addr3)", 5.1 * NANO, 1.8),
            ("v(we)", 15.1 * NANO, 1.8),
        ]
    )
    result = waves.cycles(run)
    assert [cycle.rise for cycle in result] == pytest.approx([5 * NANO, 15 * NANO, 25 * NANO], rel=1e-9)
    assert [cycle.fall for cycle in result] == pytest.approx([9 * NANO, 19 * NANO, 29 * NANO], rel=1e-9)
    assert [cycle.end for cycle in result] == pytest.approx([15 * NANO, 25 * NANO, 30 * NANO], rel=1e-9)
    assert [cycle.complete for cycle in result] == [True, True, False]
    assert result[0].previous_fall is None
    assert result[1].previous_fall == pytest.approx(9 * NANO, rel=1e-9)
    assert [cycle.kind for cycle in result] == ["read", "read", "write"]
    assert [cycle.addr for cycle in result] == [0, 10, 10]


def test_request_is_taken_50_ps_before_the_edge():
    # a pin that moves 30 ps before the edge misses the request, one at 70 ps makes it
    run = clocked_run([("v(wl_en)", 15 * NANO - 30e-12, 1.8), ("v(we)", 15 * NANO - 70e-12, 1.8)])
    second = waves.cycles(run)[1]
    assert not second.wl_en
    assert second.we


def test_unknown_bridge_level_reads_low():
    # a bridge output parked at exactly half the supply is neither a rise nor a high
    signal = Trace(0.0)
    signal.ramp(1 * NANO, 0.9, 0.1 * NANO)
    signal.ramp(2 * NANO, 0.0, 0.1 * NANO)
    signal.ramp(3 * NANO, 1.8, 0.1 * NANO)
    run = make({"v(vdd)": supply(1.8), "v(x)": signal}, 5 * NANO)
    np.testing.assert_allclose(run.crossings("v(x)", "rise"), [3.05 * NANO], rtol=1e-9)
    assert len(run.crossings("v(x)", "fall")) == 0
    assert not run.high("v(x)", 1.5 * NANO)
