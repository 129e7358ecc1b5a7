import numpy as np
import pytest

from alsrep import raw, row_read, waves
from synthetic import NANO, MacroRun


CHECKERBOARD_ORDER = list(range(1, 16)) + [0]


def read_index(run, half, row):
    """Cycle index of the read of a row in the checkerboard half (0) or the inverse half (1)."""
    order = CHECKERBOARD_ORDER if half == 0 else list(range(16))
    return run.first_read[half] + order.index(row)


def reads_of(tmp_path, run, row=8, column=15):
    path = run.write(tmp_path / "macro.raw")
    return row_read.row_reads(waves.Waves(raw.read(path), path), row, column)


@pytest.mark.parametrize("half, bit", [(0, 0), (1, 1)])
def test_known_read(tmp_path, half, bit):
    run = MacroRun.standard()
    split = np.full(16, 0.3)
    split[15] = 0.13
    index = read_index(run, half, 8)
    run.cycles[index].update(sae=1.2 * NANO, split=split)
    run.cycles[index - 1]["sae"] = 1.8 * NANO
    run.cycles[index + 1]["sae"] = 1.8 * NANO

    found = reads_of(tmp_path, run)
    assert [held for *_, held in found] == [0, 1]
    rise, delay, split_found, held = found[half]
    assert rise == pytest.approx(run.rises()[index], abs=1e-12)
    assert delay == pytest.approx(1.2 * NANO, abs=1e-12)
    assert split_found == pytest.approx(0.13, abs=1e-4)
    assert held == bit


def test_column_chosen(tmp_path):
    run = MacroRun.standard()
    split = np.full(16, 0.2)
    split[3] = 0.07
    run.cycles[read_index(run, 0, 8)]["split"] = split
    assert reads_of(tmp_path, run, column=3)[0][2] == pytest.approx(0.07, abs=1e-4)
    assert reads_of(tmp_path, run, column=15)[0][2] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.1, 1.6), (1.6, 1.1)])
def test_every_read_in_order(tmp_path, first, second):
    run = MacroRun.standard()
    run.cycles[read_index(run, 0, 8)]["sae"] = first * NANO
    run.cycles[read_index(run, 1, 8)]["sae"] = second * NANO
    found = reads_of(tmp_path, run)
    assert [round(delay / NANO, 6) for _, delay, _, _ in found] == [first, second]
    assert [held for *_, held in found] == [0, 1]


def test_reads_before_ready_left_out(tmp_path):
    run = MacroRun.standard()
    run.cycles[5]["sae"] = 0.9 * NANO
    found = reads_of(tmp_path, run, row=15)
    assert len(found) == 2
    assert all(delay == pytest.approx(1.5 * NANO, abs=1e-12) for _, delay, _, _ in found)


def test_row_never_read_fails(tmp_path):
    run = MacroRun.standard()
    run.cycles[read_index(run, 0, 8)]["kind"] = "idle"
    run.cycles[read_index(run, 1, 8)]["kind"] = "idle"
    with pytest.raises(waves.WaveformError, match="no calibrated read of row 8"):
        reads_of(tmp_path, run)


def test_sense_enable_missing_fails(tmp_path):
    run = MacroRun.standard()
    run.cycles[read_index(run, 1, 8)]["sae"] = None
    with pytest.raises(waves.WaveformError, match="SAE never rises"):
        reads_of(tmp_path, run)


def test_printed_figures(tmp_path, capsys):
    path = MacroRun.standard().write(tmp_path / "macro.raw")
    assert row_read.main([str(path), "8", "15"]) == 0
    first, second = capsys.readouterr().out.splitlines()
    assert first.endswith("bit 0, sae_ns = 1.50000, split_mv = 200.00")
    assert second.endswith("bit 1, sae_ns = 1.50000, split_mv = 200.00")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        row_read.main([str(tmp_path / "macro.raw"), "8", "15"])


def test_garbled_file_fails(tmp_path):
    path = MacroRun.standard().write(tmp_path / "macro.raw")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawFileError):
        row_read.main([str(path), "8", "15"])


def test_no_such_cell(tmp_path):
    path = MacroRun.standard().write(tmp_path / "macro.raw")
    with pytest.raises(ValueError, match="no cell"):
        row_read.row_reads(waves.Waves(raw.read(path), path), 16, 15)
