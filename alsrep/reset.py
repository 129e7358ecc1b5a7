"""Reset test of alsrep_cal in Icarus: output bits unknown after reset, over four searches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from alsrep.icarus import IcarusError, compile_image, run_image

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_tb.sv"
DESIGN = ROOT / "rtl" / "alsrep_cal.sv"

# first trial passes, a search down to code 4, down to code 0, and one that ends in fail
PASSING_CODES = (7, 4, 0, -1)

SUMMARY = re.compile(
    r"^reset_tb: passing code (-?\d+), code (\S+) at release, ready (-?\d+) cycles after release, "
    r"code (\S+), fail (\S+)$",
    re.M,
)
RESULT = re.compile(r"^reset_tb: (\d+) unknown output bits$", re.M)


class ResetTestError(IcarusError):
    pass


@dataclass
class Search:
    passing_code: int
    release_code: str
    ready_cycles: int
    code: str
    fail: str
    unknown_bits: int
    transcript: str


def compile_bench(folder, design=None):
    return compile_image(folder, "reset_tb", [BENCH, design or DESIGN], ResetTestError)


def simulate(image, passing_code):
    stdout, transcript = run_image(image, [f"+passing_code={passing_code}"], f"at passing code {passing_code}", ResetTestError)
    summaries = SUMMARY.findall(stdout)
    results = RESULT.findall(stdout)
    if len(summaries) != 1 or len(results) != 1:
        raise ResetTestError(f"no single result at passing code {passing_code}:\n{transcript}")
    passing, release_code, ready_cycles, code, fail = summaries[0]
    if int(passing) != passing_code:
        raise ResetTestError(f"bench ran passing code {passing}, not {passing_code}")
    return Search(passing_code, release_code, int(ready_cycles), code, fail, int(results[0]), transcript)


def run(folder, design=None):
    image = compile_bench(folder, design)
    return [simulate(image, passing_code) for passing_code in PASSING_CODES]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset_tb"))
    try:
        searches = run(folder)
    except (IcarusError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1

    for search in searches:
        print(search.transcript, end="")
    print(f"unknown_outputs = {sum(search.unknown_bits for search in searches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
