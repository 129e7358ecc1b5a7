import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alsrep import raw
from synthetic import write_raw

CASES = Path(__file__).parent / "cases"


def small_vectors():
    time = np.linspace(0.0, 1e-9, 7)
    return {
        "time": time,
        "v(out)": np.sin(time * 3e9),
        "i(vcore)": -1e-3 * np.arange(7),
    }


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    vectors = small_vectors()
    result = raw.read(write_raw(tmp_path / "run.raw", vectors, binary))
    assert list(result) == list(vectors)
    for name, values in vectors.items():
        np.testing.assert_allclose(result[name], values, rtol=1e-14, atol=0)


def test_names_are_lower_case_and_branches_become_currents(tmp_path):
    vectors = {"time": [0.0, 1.0], "V(XCORE.SAE)": [0.0, 1.8], "vcore#branch": [-1e-3, -2e-3]}
    result = raw.read(write_raw(tmp_path / "run.raw", vectors))
    assert list(result) == ["time", "v(xcore.sae)", "i(vcore)"]
    np.testing.assert_array_equal(result["i(vcore)"], [-1e-3, -2e-3])


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_data_raises(tmp_path, binary):
    path = write_raw(tmp_path / "run.raw", small_vectors(), binary)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 30])
    with pytest.raises(raw.RawFileError):
        raw.read(path)


def test_extra_data_raises(tmp_path):
    path = write_raw(tmp_path / "run.raw", small_vectors())
    path.write_bytes(path.read_bytes() + bytes(24))
    with pytest.raises(raw.RawFileError, match="data bytes"):
        raw.read(path)


def test_file_cut_inside_the_header_raises(tmp_path):
    path = write_raw(tmp_path / "run.raw", small_vectors())
    path.write_bytes(path.read_bytes()[:120])
    with pytest.raises(raw.RawFileError):
        raw.read(path)


GARBLED = [
    ("No. Variables: 3", "No. Variables: 4"),
    ("No. Variables: 3", "No. Variables: three"),
    ("No. Points: 7", "No. Points: 8"),
    ("No. Points: 7", "No. Points: 0"),
    ("Flags: real\n", ""),
    ("Flags: real", "Flags: complex"),
    ("Flags: real", "Flags: real stepped"),
    ("Plotname: Transient Analysis", "Plotname: Transient Analysis\nPlotname: AC Analysis"),
    ("Plotname: Transient Analysis", "Plotname: Transient Analysis\nDimensions: 7,1"),
    ("Plotname: Transient Analysis", "Plotname: Transient Analysis\nnonsense"),
    ("\t1\tv(out)\tvoltage", "\t2\tv(out)\tvoltage"),
    ("\t1\tv(out)\tvoltage", "\t1\tv(out)"),
    ("\t1\tv(out)\tvoltage", "\t1\ti(vcore)\tcurrent"),
]


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("old, new", GARBLED)
def test_garbled_header_raises(tmp_path, binary, old, new):
    path = write_raw(tmp_path / "run.raw", small_vectors(), binary)
    blob = path.read_bytes()
    assert old.encode() in blob
    path.write_bytes(blob.replace(old.encode(), new.encode(), 1))
    with pytest.raises(raw.RawFileError):
        raw.read(path)


@pytest.mark.parametrize("word", ["1.0e-9,0.0", "abc", "nan"])
def test_garbled_ascii_value_raises(tmp_path, word):
    path = write_raw(tmp_path / "run.raw", small_vectors(), binary=False)
    lines = path.read_text().splitlines()
    index = lines.index("Values:") + 3
    lines[index] = "\t" + word
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawFileError):
        raw.read(path)


def test_ascii_point_numbers_in_sequence(tmp_path):
    path = write_raw(tmp_path / "run.raw", small_vectors(), binary=False)
    path.write_text(path.read_text().replace("\n 3\t", "\n 4\t", 1))
    with pytest.raises(raw.RawFileError, match="sequence"):
        raw.read(path)


def test_binary_infinity_raises(tmp_path):
    vectors = small_vectors()
    vectors["v(out)"][3] = np.inf
    with pytest.raises(raw.RawFileError, match="finite"):
        raw.read(write_raw(tmp_path / "run.raw", vectors))


def test_ngspice_rc_step(tmp_path):
    ngspice = shutil.which("ngspice") or "/usr/local/bin/ngspice"
    subprocess.run(
        [ngspice, "-b", str(CASES / "rc_step.sp")], cwd=tmp_path, check=True, capture_output=True, timeout=60
    )
    binary = raw.read(tmp_path / "rc_step.raw")
    text = raw.read(tmp_path / "rc_step_ascii.raw")

    assert list(binary) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert list(text) == list(binary)
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-12, atol=1e-30)

    # time constant from the 63.2% point of the step at 1 ns
    time, out = binary["time"], binary["v(out)"]
    level = 1 - np.exp(-1)
    after = np.flatnonzero(out >= level)[0]
    crossing = np.interp(level, out[after - 1 : after + 1], time[after - 1 : after + 1])
    assert crossing - 1.0005e-9 == pytest.approx(1e-9, rel=0.01)

    # source current flows out of the positive terminal
    late = time > 1.2e-9
    resistor = (binary["v(in)"] - out) / 1e3
    np.testing.assert_allclose(binary["i(vin)"][late], -resistor[late], rtol=1e-6, atol=1e-9)
