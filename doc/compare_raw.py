"""Compares spicelib's reading of binary raw files with a direct read of their data, vector by vector."""

import sys
from importlib.metadata import version
from pathlib import Path

import numpy as np

from alsrep import raw


def direct(path):
    blob = Path(path).read_bytes()
    header, variables, body, binary = raw.split_header(path, blob)
    if not binary:
        raise raw.RawFileError(f"{path}: not a binary file")
    count = raw.parse_count(path, header, "no. variables")
    points = raw.parse_count(path, header, "no. points")
    names = raw.parse_variables(path, variables, count)
    raw.check_binary_size(path, body, count, points)
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}


def differences(path):
    expected = direct(path)
    found = raw.read(path)
    if list(found) != list(expected):
        return expected, [f"names differ: {sorted(set(found) ^ set(expected))}"]
    problems = []
    for name, values in expected.items():
        if found[name].dtype != values.dtype or len(found[name]) != len(values):
            problems.append(f"{name}: {found[name].dtype} x {len(found[name])} against {values.dtype} x {len(values)}")
        elif not np.array_equal(found[name], values):
            problems.append(f"{name}: {np.count_nonzero(found[name] != values)} values differ")
    return expected, problems


def main(folders):
    paths = sorted(path for folder in folders for path in Path(folder).glob("*/spec/*/*/*.raw"))
    print(f"spicelib {version('spicelib')}, {len(paths)} raw files")
    failed = 0
    for path in paths:
        expected, problems = differences(path)
        points = len(next(iter(expected.values())))
        print(f"{path}: {len(expected)} vectors of {points} points, {'identical' if not problems else 'DIFFERENT'}")
        for problem in problems:
            print(f"    {problem}")
        failed += bool(problems)
    print(f"{len(paths) - failed} of {len(paths)} files identical")
    return 1 if failed or not paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/signoff"]))
