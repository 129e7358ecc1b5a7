"""Reader of ngspice raw files with one real plot, binary or ascii, through spicelib's RawRead."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    pass


SINGLE_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
REPEATED_KEYS = ("command", "option")
NUMBER = re.compile(r"[0-9]+")


def vector_name(name):
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return name


def read(path):
    """Vectors of the file as a dict of float arrays, keyed by lower-case name."""
    path = Path(path)
    blob = path.read_bytes()
    header, variables, body, binary = split_header(path, blob)

    count = parse_count(path, header, "no. variables")
    points = parse_count(path, header, "no. points")
    check_flags(path, header["flags"])
    names = parse_variables(path, variables, count)

    # RawRead reads a file cut in its header as empty, and passes over trailing bytes, a
    # Dimensions line and misnumbered variables, so the header and data size are checked here
    if binary:
        check_binary_size(path, body, count, points)
    else:
        check_ascii_size(path, body, count, points)
    vectors = spicelib_values(path, names, points)
    if not all(np.all(np.isfinite(values)) for values in vectors.values()):
        raise RawFileError(f"{path}: values that are not finite")
    return vectors


def split_header(path, blob):
    header = {}
    variables = None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if variables is not None:
            if line.lower() in ("binary:", "values:"):
                return header, variables, blob[position:], line.lower() == "binary:"
            variables.append(line)
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: not a header line: {line[:60]!r}")
        if key == "variables":
            missing = [name for name in SINGLE_KEYS[2:] if name not in header]
            if missing:
                raise RawFileError(f"{path}: no {', '.join(missing)} before the variables")
            variables = [value] if value.strip() else []
        elif key in ("binary", "values"):
            raise RawFileError(f"{path}: data before the variable list")
        elif key == "dimensions":
            raise RawFileError(f"{path}: multi-dimensional plots are not read")
        elif key in REPEATED_KEYS:
            pass
        elif key not in SINGLE_KEYS:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        elif key in header:
            raise RawFileError(f"{path}: second {key!r} line, only one plot is read")
        else:
            header[key] = value.strip()


def parse_count(path, header, key):
    text = header[key]
    if not NUMBER.fullmatch(text):
        raise RawFileError(f"{path}: {key} is not a count: {text!r}")
    count = int(text)
    if count < 1:
        raise RawFileError(f"{path}: {key} is zero")
    return count


def check_flags(path, text):
    flags = text.lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex plots are not read")
    unknown = set(flags) - {"real", "padded", "unpadded"}
    if "real" not in flags or unknown:
        raise RawFileError(f"{path}: unexpected flags {text!r}")


def parse_variables(path, lines, count):
    if len(lines) != count:
        raise RawFileError(f"{path}: {len(lines)} variables listed, header says {count}")
    names = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        if any("=" not in word or word.startswith("dims=") for word in words[3:]):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(vector_name(words[1]))
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable is listed twice")
    return names


def check_binary_size(path, body, count, points):
    expected = 8 * count * points
    if len(body) != expected:
        raise RawFileError(f"{path}: {len(body)} data bytes, header needs {expected}")


def check_ascii_size(path, body, count, points):
    words = len(body.split())
    if words != points * (count + 1):
        raise RawFileError(f"{path}: {words} data words, header needs {points * (count + 1)}")


def spicelib_values(path, names, points):
    try:
        plots = RawRead(path, dialect="ngspice", verbose=False)
        traces = plots.get_trace_names()
        plot_count = plots.get_nr_plots()
        values = [np.array(plots.get_trace(trace).get_wave(0), dtype=float) for trace in traces]
    except Exception as error:
        # spicelib raises its own exception, ValueError, KeyError or IndexError on a bad file
        raise RawFileError(f"{path}: spicelib: {type(error).__name__}: {error}") from error
    if plot_count != 1 or [vector_name(trace) for trace in traces] != names:
        raise RawFileError(f"{path}: spicelib read {plot_count} plots of {len(traces)} vectors")
    if any(len(vector) != points for vector in values):
        raise RawFileError(f"{path}: spicelib read a vector of other than {points} points")
    return dict(zip(names, values))
