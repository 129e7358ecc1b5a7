"""Types benches/preset.inc and leak_preset.inc, the power-up states of the array, and wlen_save.inc."""

import sys

ROWS = 16
COLUMNS = 16
SWITCHED_REPLICAS = 8


def storage_saves():
    lines = [
        "* typed by benches/make_preset.py; edit the script, not this file",
        ".save v(clk) v(vdd) v(addr0) v(addr1) v(addr2) v(addr3) v(we) v(wl_en) v(xcore.sae)",
        ".save " + " ".join(f"v(xcore.wl{row})" for row in range(ROWS)),
    ]
    for column in range(COLUMNS):
        lines.append(".save " + " ".join(f"v(xcore.xarray.c{column}q{row})" for row in range(ROWS)))
    return lines


def alone_preset():
    lines = [
        "* typed by benches/make_preset.py; edit the script, not this file",
        "* the array alone in the leak bench, holding a checkerboard and its replica cells at 0",
    ]
    for column in range(COLUMNS):
        for row in range(ROWS):
            level = "vdd" if (column + row) % 2 else "0"
            inverse = "0" if (column + row) % 2 else "vdd"
            node = f"xarray.c{column}"
            lines.append(f".ic v({node}q{row})={{{level}}} v({node}qb{row})={{{inverse}}}")
    for row in range(SWITCHED_REPLICAS):
        lines.append(f".ic v(xarray.rq{row})={{0}} v(xarray.rqb{row})={{vdd}}")
    return lines


def main(path):
    lines = [
        "* typed by benches/make_preset.py; edit the script, not this file",
        "* array at the inverse of the pattern that a bench writes first, so every write flips its cells",
        "* (pattern 0: the checkerboard of 0x5555 on even rows)",
    ]
    for column in range(COLUMNS):
        for row in range(ROWS):
            # pattern 0 writes 0x5555 to even rows; this is the inverse bit
            level = "(1-pattern)" if (column + row) % 2 else "pattern"
            node = f"xcore.xarray.c{column}"
            lines.append(f".ic v({node}q{row})={{vdd*{level}}} v({node}qb{row})={{vdd*(1-{level})}}")

    lines.append("* switched replica cells at replica_start, 1 unless a run sets it, so the dummy driver")
    lines.append("* must overwrite them")
    for row in range(SWITCHED_REPLICAS):
        lines.append(f".ic v(xcore.xarray.rq{row})={{vdd*replica_start}} v(xcore.xarray.rqb{row})={{vdd*(1-replica_start)}}")

    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")
    with open(path.replace("preset.inc", "leak_preset.inc"), "w") as output:
        output.write("\n".join(alone_preset()) + "\n")
    with open(path.replace("preset.inc", "wlen_save.inc"), "w") as output:
        output.write("\n".join(storage_saves()) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/preset.inc")
