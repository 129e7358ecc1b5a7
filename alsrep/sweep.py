"""Table of the read bench over the replica codes, from the run folders of make code_sweep."""

import sys
from pathlib import Path

COLUMNS = ("sae_after_wl_ps", "split_mv", "access_ns")


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    missing = [name for name in COLUMNS + ("code",) if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def table(folder):
    logs = sorted(Path(folder).glob("spec/read/*/post.log"))
    if not logs:
        raise FileNotFoundError(f"{folder}: no runs of the read bench")
    rows = sorted((figures(path) for path in logs), key=lambda values: values["code"])
    codes = [int(values["code"]) for values in rows]
    if codes != list(range(8)):
        raise ValueError(f"{folder}: codes {codes}, not 0 to 7")
    return rows


def main(folders):
    print("corner   code  SAE after WL (ps)  split (mV)  access (ns)")
    for folder in folders:
        corner = Path(folder).name.removeprefix("code_sweep_")
        for values in table(folder):
            print(
                f"{corner:8} {int(values['code']):4}  {values['sae_after_wl_ps']:17.1f}"
                f"  {values['split_mv']:10.1f}  {values['access_ns']:11.4f}"
            )
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
