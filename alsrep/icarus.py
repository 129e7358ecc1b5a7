"""Compile and run of the Icarus testbenches behind the reset and logic benches."""

import subprocess
from pathlib import Path

TIMEOUT_S = 60


class IcarusError(RuntimeError):
    pass


def compile_image(folder, top, sources, error=IcarusError):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *(str(source) for source in sources)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0 or not image.is_file():
        raise error(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def run_image(image, plusargs, what, error=IcarusError):
    """stdout and the whole transcript of one vvp run; `what` names the run in an error."""
    command = ["vvp", "-n", str(image), *plusargs]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=Path(image).parent)
    transcript = done.stdout + done.stderr
    if done.returncode != 0:
        raise error(f"vvp failed ({done.returncode}) {what}:\n{transcript}")
    # vvp reports some run-time errors on stderr and still exits 0
    if "error" in done.stderr.lower():
        raise error(f"vvp reported an error {what}:\n{transcript}")
    return done.stdout, transcript
