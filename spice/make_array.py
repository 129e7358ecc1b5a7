"""Types the column tile, the replica column and the array of them with its edge columns."""

from pathlib import Path

ROWS = 16
COLUMNS = 16
SWITCHED = 8
HERE = Path(__file__).resolve().parent
TYPED = "* typed by spice/make_array.py; edit the script, not this file"

# access width of the cell, for the replica word line loads
ACCESS_W = 0.42


def words(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def nfet(name, drain, gate, source, width):
    return (f"{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def dummies(bitline, complement, count):
    # edge cells: word line and q tied to vss, so qb settles at vdd with no preset
    return [f"xd{index} {bitline} {complement} vss vss dqb{index} vdd vss alsrep_bitcell"
            for index in range(count)]


def column():
    lines = [
        TYPED,
        "* column tile: sixteen cells and two edge cells on one bitline pair, with its precharge",
        "* the storage nodes are ports, so that benches reach them by the array's own net names",
        f".subckt alsrep_column bl blb {words('wl', ROWS)} {words('q', ROWS)} {words('qb', ROWS)} pch_b vdd vss",
    ]
    lines += [f"xr{row} bl blb wl{row} q{row} qb{row} vdd vss alsrep_bitcell" for row in range(ROWS)]
    lines += dummies("bl", "blb", 2)
    lines += [
        "xpch bl blb pch_b vdd alsrep_precharge",
        ".ends alsrep_column",
    ]
    return lines


def replica_column():
    lines = [
        TYPED,
        "* replica column: eight cells switched by rwl0 to rwl7 and eight tied cells holding 0,",
        "* so rbl carries a bitline's load with the worst leakage. blb is held at vdd, so the",
        "* dummy driver can write 0 into every switched cell.",
        f".subckt alsrep_replica_column rbl {words('rwl', SWITCHED)} {words('q', SWITCHED)} {words('qb', SWITCHED)} pch_b vdd vss",
    ]
    lines += [f"xr{row} rbl vdd rwl{row} q{row} qb{row} vdd vss alsrep_bitcell" for row in range(SWITCHED)]
    lines += dummies("rbl", "vdd", ROWS - SWITCHED + 2)
    lines += [
        "xpch rbl vdd pch_b vdd alsrep_precharge",
        ".ends alsrep_replica_column",
    ]
    return lines


def dummy_column():
    lines = [
        TYPED,
        "* edge column, bitlines at vdd, one cell for each row and for each dummy row",
        ".subckt alsrep_dummy_column vdd vss",
    ]
    lines += dummies("vdd", "vdd", ROWS + 2)
    lines.append(".ends alsrep_dummy_column")
    return lines


def array():
    ports = f"{words('bl', COLUMNS)} {words('blb', COLUMNS)} rbl {words('wl', ROWS)} {words('rwl', SWITCHED)} pch_b vdd vss"
    lines = [
        "* sixteen column tiles and the replica column on the far side from the decoder.",
        "* Storage nodes are named here (c3q5 is column 3, row 5; rq5 a replica cell), so a",
        "* probe reaches the same net on the schematic and on the flat extraction.",
        f".subckt alsrep_array {ports}",
    ]
    for index in range(COLUMNS):
        storage = f"{words(f'c{index}q', ROWS)} {words(f'c{index}qb', ROWS)}"
        lines.append(f"xcol{index} bl{index} blb{index} {words('wl', ROWS)} {storage} pch_b vdd vss alsrep_column")
    lines.append(f"xrep rbl {words('rwl', SWITCHED)} {words('rq', SWITCHED)} {words('rqb', SWITCHED)} pch_b vdd vss alsrep_replica_column")
    lines.append("xdummy_left vdd vss alsrep_dummy_column")
    lines.append("xdummy_right vdd vss alsrep_dummy_column")

    # A replica word line reaches one replica cell and two access devices, one with
    # its channel on (the side storing 0) and one held off (the side storing 1). Its
    # driver is scaled down with this load in alsrep_replica_select.
    lines.append("* replica word lines, each with a scaled load")
    dummy = round(ACCESS_W, 4)
    for line in range(SWITCHED):
        lines.append(nfet(f"xload_on{line}", "vss", f"rwl{line}", "vss", dummy))
        lines.append(nfet(f"xload_off{line}", "vdd", f"rwl{line}", "vdd", dummy))
    lines.append(".ends alsrep_array")
    return lines


def main():
    # The array's file names the tiles without including them, because signoff supplies
    # every listed cell from its own file.
    files = {
        "alsrep_column.spice": column(),
        "alsrep_replica_column.spice": replica_column(),
        "alsrep_array.spice": dummy_column() + [""] + array(),
    }
    for name, lines in files.items():
        (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
