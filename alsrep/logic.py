"""Self-checking bench of alsrep_cal around the real-number model, in Icarus."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from alsrep.icarus import IcarusError, compile_image, run_image

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_tb.sv"
MODEL = ROOT / "model" / "alsrep_model.sv"
DESIGN = ROOT / "rtl" / "alsrep_cal.sv"
TYPICAL = ROOT / "model" / "typical.params"
ONE_CELL = ROOT / "benches" / "logic_one_cell.params"
SLOW_WORDLINE = ROOT / "benches" / "logic_slow_wordline.params"

# case name and the model parameters of its die
CASES = (
    ("first_pass", TYPICAL),
    ("code_zero", ONE_CELL),
    ("no_pass", SLOW_WORDLINE),
    ("flag_only", TYPICAL),
    ("data_only", TYPICAL),
    ("reset_midway", TYPICAL),
)

SUMMARY = re.compile(
    r"^logic_tb: case (\w+), code (\S+), fail (\S+), ready (-?\d+) edges after release, "
    r"(\d+) trials, (\d+) failures$",
    re.M,
)


class LogicBenchError(IcarusError):
    pass


@dataclass
class Case:
    name: str
    code: str
    fail: str
    ready_edges: int
    trials: int
    failures: int
    transcript: str


def compile_bench(folder, design=None):
    return compile_image(folder, "logic_tb", [BENCH, MODEL, design or DESIGN], LogicBenchError)


def parse(name, text):
    """The one summary line of a case, which must name that case."""
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicBenchError(f"no single result for case {name}:\n{text}")
    found, code, fail, ready_edges, trials, failures = summaries[0]
    if found != name:
        raise LogicBenchError(f"bench ran case {found}, not {name}")
    return Case(name, code, fail, int(ready_edges), int(trials), int(failures), text)


def simulate(image, name, params):
    stdout, _ = run_image(image, [f"+case={name}", f"+params={params}"], f"in case {name}", LogicBenchError)
    return parse(name, stdout)


def run(folder, design=None):
    image = compile_bench(folder, design)
    return [simulate(image, name, params) for name, params in CASES]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_tb"))
    try:
        cases = run(folder)
    except (IcarusError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for case in cases:
        print(case.transcript, end="")
    print(f"failures = {sum(case.failures for case in cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
