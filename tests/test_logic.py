import shutil
import subprocess
from pathlib import Path

import pytest

from alsrep import logic

FAULTS = Path(__file__).parent.parent / "faults"
NAMES = [name for name, _ in logic.CASES]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return logic.compile_bench(tmp_path_factory.mktemp("logic"))


@pytest.fixture(scope="module")
def cases(image):
    return {name: logic.simulate(image, name, params) for name, params in logic.CASES}


def test_no_failure_in_any_case(cases):
    assert {name: case.failures for name, case in cases.items()} == dict.fromkeys(NAMES, 0)


# each die must drive the search to the end that its case is named for
@pytest.mark.parametrize(
    "name, code, fail, ready_edges, trials",
    [
        ("first_pass", "6", "0", 6, 1),
        ("code_zero", "0", "0", 20, 8),
        ("no_pass", "0", "1", 20, 8),
        ("flag_only", "5", "0", 8, 2),
        ("data_only", "5", "0", 8, 2),
        ("reset_midway", "6", "0", 6, 1),
    ],
)
def test_search_ends_as_expected(cases, name, code, fail, ready_edges, trials):
    case = cases[name]
    assert (case.code, case.fail, case.ready_edges, case.trials) == (code, fail, ready_edges, trials)


def test_main_prints_one_figure(signoff_dir, capsys):
    assert logic.main() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert figures == ["failures = 0"]
    assert (signoff_dir / "logic_tb.vvp").is_file()


def test_planted_guard_missing_is_counted(tmp_path):
    shutil.copytree(logic.DESIGN.parent, tmp_path / "rtl")
    subprocess.run(
        ["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "guard_missing.patch")],
        check=True,
        capture_output=True,
    )
    cases = logic.run(tmp_path / "run", tmp_path / "rtl" / "alsrep_cal.sv")
    # the searches that end at code 0 have no guard step to leave out
    assert [case.failures for case in cases] == [2, 0, 0, 2, 2, 2]
    assert [case.code for case in cases] == ["7", "0", "0", "6", "6", "7"]


def test_wrong_die_is_counted(image):
    case = logic.simulate(image, "code_zero", logic.TYPICAL)
    assert case.failures == 2
    assert "trial at code 7 decided the search, expected 0" in case.transcript


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "alsrep_cal.sv"
    broken.write_text(logic.DESIGN.read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic, "DESIGN", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "iverilog failed" in captured.err


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.simulate(image, "first_pass", tmp_path / "absent.params")


def test_unknown_case_fails(image):
    with pytest.raises(logic.LogicBenchError):
        logic.simulate(image, "half_pass", logic.TYPICAL)


SUMMARY = "logic_tb: case first_pass, code 6, fail 0, ready 6 edges after release, 1 trials, 0 failures"


@pytest.mark.parametrize(
    "body",
    [
        'initial $fatal(1, "stopped");',
        "initial #5 $stop;",
        'initial $display("failures = 0");',
        f'initial $display("{SUMMARY.replace("first_pass", "no_pass")}");',
        f'initial begin $display("{SUMMARY}"); $display("{SUMMARY}"); end',
        f'initial $display("{SUMMARY.replace("0 failures", "no failures")}");',
        f'initial $display("{SUMMARY.replace(", 0 failures", "")}");',
    ],
)
def test_missing_or_garbled_result_fails(tmp_path, body):
    source = tmp_path / "stub.sv"
    source.write_text(f"module logic_tb;\n{body}\nendmodule\n")
    image = tmp_path / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    with pytest.raises(logic.LogicBenchError):
        logic.simulate(image, "first_pass", logic.TYPICAL)


def test_summary_is_read():
    case = logic.parse("first_pass", f"noise\n{SUMMARY}\n")
    assert (case.code, case.fail, case.ready_edges, case.trials, case.failures) == ("6", "0", 6, 1, 0)
