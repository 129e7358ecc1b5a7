import shutil
import subprocess
from pathlib import Path

import pytest

from alsrep import reset

FAULTS = Path(__file__).parent / "faults"


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    return reset.run(tmp_path_factory.mktemp("reset"))


def test_no_unknown_output(searches):
    assert [search.unknown_bits for search in searches] == [0] * len(reset.PASSING_CODES)


def test_code_register_resets_to_seven(searches):
    assert {search.release_code for search in searches} == {"7"}


# the stand-in must walk the search to the code asked, or the test covers only its first trial
@pytest.mark.parametrize(
    "passing_code, code, fail, ready_cycles",
    [(7, "6", "0", 6), (4, "3", "0", 12), (0, "0", "0", 20), (-1, "0", "1", 20)],
)
def test_search_reaches_the_code(searches, passing_code, code, fail, ready_cycles):
    search = searches[reset.PASSING_CODES.index(passing_code)]
    assert (search.code, search.fail, search.ready_cycles) == (code, fail, ready_cycles)


def test_main_prints_one_figure(signoff_dir, capsys):
    assert reset.main() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["unknown_outputs = 0"]
    assert (signoff_dir / "reset_tb.vvp").is_file()


def test_planted_code_reset_is_counted(tmp_path):
    shutil.copytree(reset.DESIGN.parent, tmp_path / "rtl")
    subprocess.run(
        ["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "code_reset.patch")],
        check=True,
        capture_output=True,
    )
    searches = reset.run(tmp_path / "run", tmp_path / "rtl" / "alsrep_cal.sv")
    assert all(search.unknown_bits == 3 for search in searches)
    assert "code[0] unknown at 1.500 ns" in searches[0].transcript


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "alsrep_cal.sv"
    broken.write_text(reset.DESIGN.read_text().replace("endmodule", ""))
    monkeypatch.setattr(reset, "DESIGN", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert reset.main() == 1
    captured = capsys.readouterr()
    assert "unknown_outputs" not in captured.out
    assert "iverilog failed" in captured.err


@pytest.mark.parametrize(
    "body",
    ['initial $fatal(1, "stopped");', "initial #5 $stop;", 'initial $display("reset_tb: 0 unknown output bits");'],
)
def test_missing_result_fails(tmp_path, body):
    source = tmp_path / "stub.sv"
    source.write_text(f"module reset_tb;\n{body}\nendmodule\n")
    image = tmp_path / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    with pytest.raises(reset.ResetTestError):
        reset.simulate(image, 7)
