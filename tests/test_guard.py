import numpy as np
import pytest

from alsrep import guard, model
from alsrep.waves import MissingVector, WaveformError, Waves

VDD = 1.8
STEP = 5e-12
SAE_DELAY = 0.9e-9

# rising edges every 10 ns from 5 ns, and the high phase of each cycle; ready rises at 12 ns
HIGHS = [5e-9, 5e-9, 5e-9, 0.95e-9, 5e-9, 1.7e-9, 5e-9, 0.8e-9, 5e-9]
# flag as the gate would set it at each falling edge: SAE + 50 ps and SAE - 100 ps
FLAGGED = [False, False, False, True, False, False, False, True, False]


def digital(time, edges):
    """A waveform from its alternating rise and fall times, with 10 ps ramps."""
    value = np.zeros_like(time)
    for number, edge in enumerate(edges):
        step = np.clip((time - edge) / 10e-12, 0, 1) * VDD
        value = value + step if number % 2 == 0 else value - step
    return value


def flag_bench(highs=HIGHS, flagged=FLAGGED, code=6, sae=True, ready=12e-9):
    rises = [5e-9 + 10e-9 * number for number in range(len(highs))]
    stop = rises[-1] + 10e-9
    time = np.arange(0, stop, STEP)
    clk, sae_edges, flag_edges = [], [], []
    flag_high = False
    for rise, high, flag in zip(rises, highs, flagged):
        clk += [rise, rise + high]
        sae_edges += [rise + SAE_DELAY, rise + high + 0.4e-9]
        if flag != flag_high:
            flag_edges.append(rise + high + 0.3e-9)
            flag_high = flag
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(period)": np.full_like(time, 10.0),
        "v(rst_n)": digital(time, [2e-9]),
        "v(ready)": digital(time, [ready]) if ready else np.zeros_like(time),
        "v(clk)": digital(time, clk),
        "v(flag)": digital(time, flag_edges),
        "v(wl_en)": np.full_like(time, VDD),
        "v(we)": np.zeros_like(time),
    }
    if sae:
        vectors["v(xcore.sae)"] = digital(time, sae_edges)
    for bit in range(4):
        vectors[f"v(addr{bit})"] = np.full_like(time, VDD)
    for bit in range(3):
        vectors[f"v(code{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return Waves(vectors, "bench")


def test_every_read_after_ready_is_judged():
    sae_delay, reads = guard.decisions(flag_bench(), 0.75, 0.90, 6)
    assert sae_delay == pytest.approx(0.9, abs=0.002)
    assert [round(read.high_ns, 2) for read in reads] == [5.0, 5.0, 0.95, 5.0, 1.7, 5.0, 0.8, 5.0]
    assert reads[2].fall_after_sae_ns == pytest.approx(0.05, abs=0.002)
    assert reads[6].fall_after_sae_ns == pytest.approx(-0.1, abs=0.002)
    expected = [False, False, True, False, False, False, True, False]
    assert [read.circuit for read in reads] == expected
    assert [read.model for read in reads] == expected
    assert [read.guard_only for read in reads] == expected
    assert reads[2].fall_after_own_sae_ns == pytest.approx(0.05, abs=0.002)
    assert reads[6].fall_after_own_sae_ns is None


def test_the_guard_and_the_model_sae_move_the_decision():
    # 1.7 ns of high phase puts the edge 0.8 ns after SAE: inside a 0.85 ns guard
    reads = guard.decisions(flag_bench(), 0.85, 0.90, 6)[1]
    assert reads[4].model and reads[4].guard_only and not reads[4].circuit
    # a model SAE 60 ps late flags it too, while the guard alone does not
    reads = guard.decisions(flag_bench(), 0.75, 0.96, 6)[1]
    assert reads[4].model and not reads[4].guard_only
    # a guard of 40 ps misses the read cut 50 ps after SAE
    reads = guard.decisions(flag_bench(), 0.04, 0.90, 6)[1]
    assert reads[2].circuit and not reads[2].model and not reads[2].guard_only


def test_a_run_that_cannot_be_judged_fails():
    with pytest.raises(WaveformError):
        guard.decisions(flag_bench(code=5), 0.75, 0.90, 6)
    with pytest.raises(WaveformError):
        guard.decisions(flag_bench(ready=None), 0.75, 0.90, 6)
    with pytest.raises(MissingVector):
        guard.decisions(flag_bench(sae=False), 0.75, 0.90, 6)
    with pytest.raises(WaveformError):
        guard.decisions(flag_bench(highs=[5e-9, 1.0e-9, 1.0e-9], flagged=[False, True, True]), 0.75, 0.90, 6)


def test_model_figures_must_all_be_there(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("t_guard_ns = 0.7491\nmodel_sae_ns = 0.9055\ncode = 6\n")
    assert guard.model_figures(path) == {"t_guard_ns": 0.7491, "model_sae_ns": 0.9055, "code": 6.0}
    path.write_text("t_guard_ns = 0.7491\ncode = 6\n")
    with pytest.raises(model.ModelError):
        guard.model_figures(path)


def test_missing_files_fail(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("t_guard_ns = 0.7491\nmodel_sae_ns = 0.9055\ncode = 6\n")
    assert guard.main([str(tmp_path / "flag.raw"), str(log)]) == 1
    assert guard.main([str(tmp_path / "flag.raw"), str(tmp_path / "none.log")]) == 1
    assert guard.main([]) == 2


def test_full_reads_stretched_by_the_kit_buffers_place_sae():
    highs = [5.15e-9 if high == 5e-9 else high for high in HIGHS]
    sae_delay, reads = guard.decisions(flag_bench(highs=highs), 0.75, 0.90, 6)
    assert sae_delay == pytest.approx(0.9, abs=0.002)
    assert [read.circuit for read in reads] == [read.model for read in reads]
