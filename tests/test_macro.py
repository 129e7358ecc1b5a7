import os
import subprocess
import sys

import numpy as np
import pytest

from alsrep import macro, raw, waves
from synthetic import NANO, MacroRun, parse_figures, pattern_word, write_raw

NOMINAL = {
    "errors": 0,
    "access_ns": 2.0,
    "dout_earliest_ns": 2.0,
    "split_mv": 200.0,
    "energy_pj": 4.5,
    "dt_wl_ps": 5.0,
    "sae_ns": 1.5,
    "reads": 32,
    "code": 6,
}


@pytest.fixture
def measure(signoff_dir, capsys):
    def run_module(run, binary=True):
        run.write(signoff_dir / "macro.raw", binary)
        assert macro.main() == 0
        return parse_figures(capsys.readouterr().out)

    return run_module


def fails(signoff_dir, run, match):
    run.write(signoff_dir / "macro.raw")
    with pytest.raises(waves.WaveformError, match=match):
        macro.main()


@pytest.mark.parametrize("binary", [True, False])
def test_nominal_run(measure, binary):
    figures = measure(MacroRun.standard(), binary)
    assert figures == pytest.approx(NOMINAL, abs=1e-3)


def test_run_ends_just_after_the_last_read():
    vectors = MacroRun.standard().build()
    run = MacroRun.standard()
    last_edge = run.rises()[-1]
    assert vectors["time"][-1] == pytest.approx(last_edge + 0.35 * NANO, abs=1e-15)


def test_code_bits_in_order(measure):
    assert measure(MacroRun.standard(code=1))["code"] == 1
    assert measure(MacroRun.standard(code=4))["code"] == 4


def test_halves_split_at_the_inverse_writes(signoff_dir):
    run = MacroRun.standard()
    run.write(signoff_dir / "macro.raw")
    loaded = waves.load("macro.raw")
    _, ready = waves.ready_time(loaded)
    first, second = macro.halves(waves.cycles(loaded), ready)
    assert [cycle.addr for cycle in first] == list(range(1, 16)) + [0]
    assert [cycle.addr for cycle in second] == list(range(16))
    assert first[-1].end <= second[0].rise - 16 * run.period


# access
@pytest.mark.parametrize("slow, fast", [(3, 9), (9, 3)])
def test_access_worst_bit(measure, slow, fast):
    run = MacroRun.standard()
    delays = np.full(16, 2.0 * NANO)
    delays[slow], delays[fast] = 2.6 * NANO, 2.3 * NANO
    run.cycles[run.first_read[0] + 5]["access"] = delays
    assert measure(run)["access_ns"] == pytest.approx(2.6, abs=1e-4)


@pytest.mark.parametrize("first, second", [(2.4, 2.7), (2.7, 2.4)])
def test_access_worst_read(measure, first, second):
    run = MacroRun.standard()
    run.cycles[run.first_read[0] + 1]["access"] = first * NANO
    run.cycles[run.first_read[0] + 10]["access"] = second * NANO
    assert measure(run)["access_ns"] == pytest.approx(2.7, abs=1e-4)


@pytest.mark.parametrize("checkerboard, inverse", [(2.4, 2.9), (2.9, 2.4)])
def test_access_worst_half(measure, checkerboard, inverse):
    run = MacroRun.standard()
    run.cycles[run.first_read[0] + 6]["access"] = checkerboard * NANO
    run.cycles[run.first_read[1] + 11]["access"] = inverse * NANO
    assert measure(run)["access_ns"] == pytest.approx(2.9, abs=1e-4)


def test_access_ignores_reads_before_ready(measure):
    run = MacroRun.standard()
    run.cycles[5]["access"] = 3.5 * NANO
    assert run.cycles[5]["kind"] == "read"
    assert measure(run)["access_ns"] == pytest.approx(2.0, abs=1e-4)


def test_access_waits_for_the_last_crossing(measure):
    run = MacroRun.standard()
    run.cycles[run.first_read[1] + 3]["glitches"] = [(2.2 * NANO, 8), (2.45 * NANO, 8)]
    assert measure(run)["access_ns"] == pytest.approx(2.45, abs=1e-4)


def test_access_counted_from_the_rising_edge(measure):
    run = MacroRun.standard()
    for spec in run.cycles:
        spec["high"] = 4.2 * NANO
    run.cycles[run.first_read[0] + 7]["access"] = 3.1 * NANO
    assert measure(run)["access_ns"] == pytest.approx(3.1, abs=1e-4)


# earliest dout change
@pytest.mark.parametrize("checkerboard, inverse", [(1.4, 1.2), (1.2, 1.4)])
def test_earliest_dout_least_over_halves(measure, checkerboard, inverse):
    run = MacroRun.standard()
    run.cycles[run.first_read[0] + 2]["access"] = checkerboard * NANO
    run.cycles[run.first_read[1] + 9]["access"] = inverse * NANO
    figures = measure(run)
    assert figures["dout_earliest_ns"] == pytest.approx(1.2, abs=1e-4)
    assert figures["access_ns"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("early, late", [(4, 11), (11, 4)])
def test_earliest_dout_bit(measure, early, late):
    run = MacroRun.standard()
    delays = np.full(16, 2.0 * NANO)
    delays[early], delays[late] = 0.9 * NANO, 2.5 * NANO
    run.cycles[run.first_read[1] + 4]["access"] = delays
    figures = measure(run)
    assert figures["dout_earliest_ns"] == pytest.approx(0.9, abs=1e-4)
    assert figures["access_ns"] == pytest.approx(2.5, abs=1e-4)


def test_earliest_dout_counts_search_reads(measure):
    run = MacroRun.standard()
    run.cycles[4]["access"] = 1.1 * NANO
    assert measure(run)["dout_earliest_ns"] == pytest.approx(1.1, abs=1e-4)


def test_earliest_dout_takes_the_first_crossing(measure):
    # dout holds the previous read's word, and one bit pulses early
    run = MacroRun.standard()
    read = run.first_read[0] + 3
    run.cycles[read]["dout"] = pattern_word(0, run.cycles[read - 1]["addr"])
    run.cycles[read]["glitches"] = [(0.8 * NANO, 8), (1.0 * NANO, 8)]
    assert measure(run)["dout_earliest_ns"] == pytest.approx(0.8, abs=1e-4)


def test_earliest_dout_counted_from_the_rising_edge(measure):
    run = MacroRun.standard()
    for spec in run.cycles:
        spec["high"] = 1.5 * NANO
        spec["access"] = 1.3 * NANO
    assert measure(run)["dout_earliest_ns"] == pytest.approx(1.3, abs=1e-4)


# bitline split
@pytest.mark.parametrize("weak, strong", [(3, 9), (9, 3)])
def test_split_worst_column(measure, weak, strong):
    run = MacroRun.standard()
    split = np.full(16, 0.2)
    split[weak], split[strong] = 0.15, 0.18
    run.cycles[run.first_read[0] + 6]["split"] = split
    assert measure(run)["split_mv"] == pytest.approx(150.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.17, 0.12), (0.12, 0.17)])
def test_split_worst_read(measure, first, second):
    run = MacroRun.standard()
    run.cycles[run.first_read[1] + 2]["split"] = first
    run.cycles[run.first_read[1] + 13]["split"] = second
    assert measure(run)["split_mv"] == pytest.approx(120.0, abs=0.01)


@pytest.mark.parametrize("checkerboard, inverse", [(0.16, 0.11), (0.11, 0.16)])
def test_split_least_over_halves(measure, checkerboard, inverse):
    run = MacroRun.standard()
    run.cycles[run.first_read[0] + 8]["split"] = checkerboard
    run.cycles[run.first_read[1] + 1]["split"] = inverse
    assert measure(run)["split_mv"] == pytest.approx(110.0, abs=0.01)


def test_split_taken_at_sense_enable(measure):
    # an earlier SAE in one read sees less split on the same discharge slope
    run = MacroRun.standard()
    run.cycles[run.first_read[1] + 3]["sae"] = 1.0 * NANO
    run.cycles[run.first_read[1] + 3]["split"] = 0.2 * 0.5 / 1.0
    assert measure(run)["split_mv"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.2, 1.8), (1.8, 1.2)])
def test_sense_delay_mean_over_reads(measure, first, second):
    run = MacroRun.standard()
    run.cycles[run.first_read[0] + 2]["sae"] = first * NANO
    run.cycles[run.first_read[1] + 9]["sae"] = second * NANO
    run.cycles[4]["sae"] = 4.0 * NANO
    assert measure(run)["sae_ns"] == pytest.approx(1.5, abs=1e-4)

    run = MacroRun.standard()
    run.cycles[run.first_read[1] + 2]["sae"] = first * NANO
    assert measure(run)["sae_ns"] == pytest.approx(1.5 + (first - 1.5) / 32, abs=1e-4)


def test_split_ignores_reads_before_ready(measure):
    run = MacroRun.standard()
    run.cycles[4]["split"] = 0.05
    assert measure(run)["split_mv"] == pytest.approx(200.0, abs=0.01)


# read energy
def test_energy_average_over_calibrated_reads(measure):
    run = MacroRun.standard()
    first = run.first_read[0]
    run.cycles[first]["current"] = 5e-3
    run.cycles[first + 15]["current"] = 3e-3
    run.cycles[4]["current"] = 20e-3
    run.cycles[run.first_write[0] + 4]["current"] = 20e-3
    run.cycles[run.first_write[1]]["current"] = 20e-3
    expected = np.mean([run.expected_energy(first + read) for read in range(16)])
    assert expected == pytest.approx(4.5e-12 + (4e-3 + 2e-3) * 2 * NANO * 1.8 / 16, rel=1e-12)
    assert measure(run)["energy_pj"] == pytest.approx(expected * 1e12, abs=1e-4)


@pytest.mark.parametrize("checkerboard, inverse", [(5e-3, 3e-3), (3e-3, 5e-3)])
def test_energy_larger_half(measure, checkerboard, inverse):
    # one read at 5 mA raises its half's mean by 4 mA x 2 ns x 1.8 V / 16 = 0.9 pJ
    run = MacroRun.standard()
    run.cycles[run.first_read[0] + 5]["current"] = checkerboard
    run.cycles[run.first_read[1] + 12]["current"] = inverse
    assert measure(run)["energy_pj"] == pytest.approx(5.4, abs=1e-4)


def test_energy_scales_with_supply(measure):
    figures = measure(MacroRun.standard(vdd=1.62))
    assert figures["energy_pj"] == pytest.approx(1.62 * 2.5, abs=1e-4)
    assert figures["errors"] == 0


# replica wordline lead
@pytest.mark.parametrize("first, second", [(30e-12, -20e-12), (-30e-12, 20e-12), (20e-12, -30e-12)])
def test_wordline_lead_largest_magnitude(measure, first, second):
    run = MacroRun.standard()
    run.cycles[run.first_write[0] + 2]["lead"] = first
    run.cycles[run.first_read[1] + 9]["lead"] = second
    run.cycles[3]["lead"] = 100e-12
    assert measure(run)["dt_wl_ps"] == pytest.approx(30.0, abs=0.01)


# errors, each kind
@pytest.mark.parametrize("half", [0, 1])
def test_wrong_read_bits(measure, half):
    run = MacroRun.standard()
    read = run.cycles[run.first_read[half] + 4]
    read["dout"] = pattern_word(half, read["addr"]) ^ 0b1011_0000_0000
    run.cycles[4]["dout"] = 0x1234
    assert measure(run)["errors"] == 3


def test_late_data_bit(measure):
    # one bit arriving after the falling edge plus 0.3 ns is one stray change and sets the access
    run = MacroRun.standard()
    delays = np.full(16, 2.0 * NANO)
    delays[11] = 5.5 * NANO
    run.cycles[run.first_read[0] + 8]["access"] = delays
    figures = measure(run)
    assert figures["errors"] == 1
    assert figures["access_ns"] == pytest.approx(5.5, abs=1e-4)


@pytest.mark.parametrize("half, read", [(0, 2), (0, 15), (1, 0), (1, 15)])
def test_flagged_calibrated_read(measure, half, read):
    run = MacroRun.standard()
    run.cycles[run.first_read[half] + read]["flag"] = True
    run.cycles[5]["flag"] = True
    assert measure(run)["errors"] == 1


@pytest.mark.parametrize(
    "where, offsets, count",
    [
        ("write", (1.0, 1.2), 2),
        ("read", (5.5, 5.7), 2),
        ("read", (5.1, 5.25), 0),
        ("idle", (3.0, 3.5), 2),
        ("inverse write", (1.0, 1.2), 2),
    ],
)
def test_stray_dout_changes(measure, where, offsets, count):
    run = MacroRun.standard()
    index = {
        "write": run.first_write[0] + 3,
        "read": run.first_read[0] + 6,
        "idle": 0,
        "inverse write": run.first_write[1] + 9,
    }[where]
    run.cycles[index]["glitches"] = [(offset * NANO, 5) for offset in offsets]
    assert measure(run)["errors"] == count


def test_fail_counts(measure):
    run = MacroRun.standard()
    run.fail_cycle = run.ready_cycle
    assert measure(run)["errors"] == 1


@pytest.mark.parametrize("wait, count", [(16, 0), (17, 1)])
def test_ready_within_20_cycles(measure, wait, count):
    run = MacroRun.standard(wait=wait)
    assert run.ready_cycle - run.release_cycle == wait + 4
    assert measure(run)["errors"] == count


def test_extra_wordline_in_an_access(measure):
    run = MacroRun.standard()
    run.cycles[run.first_write[1] + 6]["rows"] = [6, 7]
    assert measure(run)["errors"] == 1


def test_missing_wordline_before_ready(measure):
    run = MacroRun.standard()
    run.cycles[3]["rows"] = []
    assert measure(run)["errors"] == 1


def test_wordline_in_a_blocked_cycle(measure):
    run = MacroRun.standard()
    run.cycles[run.ready_cycle]["rows"] = [3]
    assert measure(run)["errors"] == 1


def test_wrong_row_after_ready_fails(signoff_dir):
    run = MacroRun.standard()
    run.cycles[run.first_read[1] + 5]["rows"] = [4]
    run.write(signoff_dir / "macro.raw")
    loaded = waves.load("macro.raw")
    assert macro.wordline_errors(loaded, waves.cycles(loaded)) == 1
    with pytest.raises(waves.WaveformError, match="wordline never rises"):
        macro.main()


def test_stuck_replica_cell(measure):
    run = MacroRun.standard()
    run.stuck_replicas = {3}
    assert measure(run)["errors"] == 2


def test_replica_cell_upset_at_the_end(measure):
    run = MacroRun.standard()
    run.replica_upset = 5
    assert measure(run)["errors"] == 1


@pytest.mark.parametrize("half", [0, 1])
def test_missing_write(measure, half):
    run = MacroRun.standard()
    run.cycles[run.first_write[half] + 5]["kind"] = "idle"
    assert measure(run)["errors"] == 1


@pytest.mark.parametrize("half", [0, 1])
def test_write_of_wrong_data(measure, half):
    run = MacroRun.standard()
    run.cycles[run.first_write[half] + 7]["din"] ^= 0xFFFF
    assert measure(run)["errors"] == 1


def test_inverse_written_as_the_checkerboard(measure):
    # every inverse write carries the wrong word, and the reads that follow return it
    run = MacroRun.standard()
    for row in range(16):
        run.cycles[run.first_write[1] + row]["din"] = pattern_word(0, row)
    assert measure(run)["errors"] == 16


def test_reads_out_of_order(measure):
    run = MacroRun.standard()
    third, fourth = run.cycles[run.first_read[1] + 3], run.cycles[run.first_read[1] + 4]
    third["addr"], fourth["addr"] = 4, 3
    assert measure(run)["errors"] == 1


def test_extra_access_is_not_missing(measure):
    run = MacroRun.standard()
    run.cycles.insert(run.first_read[0] + 8, dict(kind="read", addr=2, din=0))
    figures = measure(run)
    assert figures["errors"] == 0
    assert figures["reads"] == 33


# runs in which a figure cannot be measured
def test_no_calibrated_read_fails(signoff_dir):
    run = MacroRun.standard()
    for half in (0, 1):
        for read in range(16):
            run.cycles[run.first_read[half] + read]["kind"] = "idle"
    fails(signoff_dir, run, "no calibrated read of the checkerboard")


def test_no_read_of_the_inverse_fails(signoff_dir):
    run = MacroRun.standard()
    for read in range(16):
        run.cycles[run.first_read[1] + read]["kind"] = "idle"
    fails(signoff_dir, run, "no calibrated read of the inverse")


def test_plan_not_done_fails(signoff_dir):
    run = MacroRun.standard()
    run.finished = False
    fails(signoff_dir, run, "before its plan was done")


def test_run_cut_in_the_last_read_fails(signoff_dir):
    # the stop time ran out during the last read, before the testbench raised done
    run = MacroRun.standard()
    run.cycles.pop()
    run.finished = False
    run.stop_after = 3 * NANO
    fails(signoff_dir, run, "before its plan was done")


def test_done_fallen_at_the_end_fails(signoff_dir):
    vectors = MacroRun.standard().build()
    done = vectors["v(done)"]
    done[-1] = 0.0
    write_raw(signoff_dir / "macro.raw", vectors)
    with pytest.raises(waves.WaveformError, match="before its plan was done"):
        macro.main()


def test_ready_never_rises_fails(signoff_dir):
    run = MacroRun.standard()
    run.ready_cycle = None
    fails(signoff_dir, run, "no calibrated read")


def test_sense_enable_never_rises_fails(signoff_dir):
    run = MacroRun.standard()
    run.cycles[run.first_read[1] + 12]["sae"] = None
    fails(signoff_dir, run, "SAE never rises")


def test_single_write_fails(signoff_dir):
    run = MacroRun.standard()
    for spec in run.cycles[3:]:
        if spec["kind"] == "write":
            spec["kind"] = "idle"
    fails(signoff_dir, run, "two writes")


@pytest.mark.parametrize(
    "name",
    ["v(xcore.sae)", "i(vcore)", "v(dout7)", "v(din3)", "v(xcore.wl3)", "v(xcore.blb12)",
     "v(xcore.xarray.rq2)", "v(done)", "v(ready)", "v(rst_n)", "v(fail)", "v(flag)", "v(code2)"],
)
def test_missing_vector_fails(signoff_dir, name):
    vectors = MacroRun.standard().build()
    del vectors[name]
    write_raw(signoff_dir / "macro.raw", vectors)
    with pytest.raises(waves.MissingVector, match=name.replace("(", r"\(").replace(")", r"\)")):
        macro.main()


def test_missing_file_fails(signoff_dir):
    with pytest.raises(FileNotFoundError):
        macro.main()


def test_truncated_file_fails(signoff_dir):
    path = MacroRun.standard().write(signoff_dir / "macro.raw")
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(raw.RawFileError):
        macro.main()


def test_garbled_header_fails(signoff_dir):
    path = MacroRun.standard().write(signoff_dir / "macro.raw")
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pointz:", 1))
    with pytest.raises(raw.RawFileError):
        macro.main()


def test_command_line(signoff_dir):
    MacroRun.standard().write(signoff_dir / "macro.raw")
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    done = subprocess.run([sys.executable, "-m", "alsrep.macro"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert list(parse_figures(done.stdout)) == list(NOMINAL)

    (signoff_dir / "macro.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "alsrep.macro"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
