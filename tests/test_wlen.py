import numpy as np
import pytest

from alsrep import raw, waves, wlen
from synthetic import NANO, Trace, parse_figures, sample, write_raw

VDD = 1.8
PERIOD = 10 * NANO
FIRST_RISE = 5 * NANO


def preset(column, row):
    return (row + column) % 2 == 1


class WlenRun:
    """Core with code tied: blocked writes, then one enabled write, with cell upsets on request."""

    def __init__(self):
        self.cycles = []
        self.upsets = []

    def add(self, wl_en, row, data=None, **options):
        self.cycles.append(dict(wl_en=wl_en, row=row, data=data, **options))

    @classmethod
    def standard(cls, final_row=5, final_data=None):
        run = cls()
        run.add(False, 0)
        for row in (1, 6, 9, 14):
            run.add(False, row)
        for delay in (0, 50e-12, 100e-12):
            run.add(False, 3, pulse=delay)
        run.add(True, final_row, final_data)
        run.add(False, 0)
        return run

    def rise(self, index):
        return FIRST_RISE + index * PERIOD

    def build(self):
        names = ["v(clk)", "v(we)", "v(wl_en)"] + [f"v(addr{bit})" for bit in range(4)]
        names += wlen.ROW_WORDLINES + wlen.REPLICA_WORDLINES
        traces = {name: Trace(0.0) for name in names}
        traces["v(vdd)"] = Trace(VDD)
        state = {}
        for column in range(16):
            for row in range(16):
                state[column, row] = preset(column, row)
                traces[wlen.storage_node(column, row)] = Trace(VDD * state[column, row])

        changes = []
        pulse_end = 0.0
        for index, spec in enumerate(self.cycles):
            rise = self.rise(index)
            fall = rise + PERIOD / 2
            traces["v(clk)"].step(rise, VDD, 20e-12)
            traces["v(clk)"].step(fall, 0.0, 20e-12)

            # pins move after the previous edge, wl_en only once a late pulse is over
            launch = max(rise - spec.get("setup", PERIOD - 0.1 * NANO), 1 * NANO)
            pins = {"v(we)": True, "v(wl_en)": spec["wl_en"]}
            pins.update({f"v(addr{bit})": spec["row"] >> bit & 1 for bit in range(4)})
            for name, value in pins.items():
                if (traces[name].level > VDD / 2) != bool(value):
                    when = max(launch, pulse_end) if name == "v(wl_en)" else launch
                    traces[name].step(when, VDD * bool(value))
            if "pulse" in spec:
                pulse_end = rise + PERIOD - 1 * NANO
                traces["v(wl_en)"].step(fall + spec["pulse"], VDD)
                traces["v(wl_en)"].step(pulse_end, 0.0)
                pulse_end += 0.1 * NANO

            # wordlines, with stray ones raised to a given share of the supply
            lines = {name: share for name, share in spec.get("stray", {}).items()}
            if spec["wl_en"]:
                lines[wlen.ROW_WORDLINES[spec["row"]]] = 1.0
                lines.update({name: 1.0 for name in wlen.REPLICA_WORDLINES})
            for name, share in lines.items():
                traces[name].step(rise + 0.5 * NANO, VDD * share)
                traces[name].step(fall + 0.2 * NANO, 0.0)

            if spec["wl_en"]:
                data = spec["data"]
                for column in range(16):
                    value = not preset(column, spec["row"]) if data is None else bool(data >> column & 1)
                    changes.append((rise + 1 * NANO, column, spec["row"], value))
        for time, column, row in self.upsets:
            changes.append((time, column, row, None))

        for time, column, row, value in sorted(changes):
            value = not state[column, row] if value is None else value
            if value != state[column, row]:
                state[column, row] = value
                traces[wlen.storage_node(column, row)].step(time, VDD * value, 0.1 * NANO)
        return sample(traces, self.rise(len(self.cycles)))

    def write(self, path):
        return write_raw(path, self.build())


@pytest.fixture
def measure(signoff_dir, capsys):
    def run_module(run):
        run.write(signoff_dir / "wlen.raw")
        assert wlen.main() == 0
        figures = parse_figures(capsys.readouterr().out)
        assert list(figures) == ["flips", "written", "risen_wordlines"]
        return figures["flips"], figures["written"], figures["risen_wordlines"]

    return run_module


def test_blocked_writes_flip_nothing(measure, signoff_dir):
    assert measure(WlenRun.standard()) == (0, 16, 0)
    run = waves.load("wlen.raw")
    assert len(run.crossings("v(wl_en)", "rise")) == 4
    assert [cycle.wl_en for cycle in waves.cycles(run)] == [False] * 8 + [True, False]


def test_run_that_ends_with_the_enabled_write(measure):
    run = WlenRun.standard()
    run.cycles.pop()
    assert measure(run) == (0, 16, 0)


def test_partial_write_counts_changed_cells(measure):
    # row 5 holds 0x5555, so 0x55AA changes the eight low bits
    assert measure(WlenRun.standard(final_data=0x55AA)) == (0, 8, 0)


@pytest.mark.parametrize("row", [6, 14])
def test_flip_during_a_blocked_write(measure, row):
    run = WlenRun.standard()
    blocked = [spec["row"] for spec in run.cycles].index(row)
    run.upsets.append((run.rise(blocked) + 1 * NANO, 3, row))
    assert measure(run) == (1, 16, 0)


def test_flip_and_recovery_is_not_a_flip(measure):
    run = WlenRun.standard()
    run.upsets += [(run.rise(2) + 1 * NANO, 7, 6), (run.rise(4) + 1 * NANO, 7, 6)]
    assert measure(run) == (0, 16, 0)


def test_settling_in_the_first_nanosecond_ignored(measure):
    run = WlenRun.standard()
    run.upsets.append((0.3 * NANO, 2, 9))
    assert measure(run) == (0, 16, 0)


def test_changes_after_the_enabled_write_not_counted_as_flips(measure):
    run = WlenRun.standard()
    final = len(run.cycles) - 2
    run.upsets += [(run.rise(final) + 2 * NANO, 4, 11), (run.rise(final) + 2 * NANO, 4, 5)]
    assert measure(run) == (0, 15, 0)


def test_last_enabled_write_is_the_one_measured(measure):
    run = WlenRun()
    run.add(False, 0)
    run.add(True, 2)
    run.add(False, 6)
    run.add(True, 5, 0x5557)
    run.add(False, 9)
    run.add(False, 0)
    assert measure(run) == (16, 1, 0)


@pytest.mark.parametrize("setup, enabled", [(70e-12, True), (30e-12, False)])
def test_enabled_write_found_from_pins_before_the_edge(signoff_dir, capsys, setup, enabled):
    run = WlenRun.standard()
    run.cycles[-2]["setup"] = setup
    run.write(signoff_dir / "wlen.raw")
    if enabled:
        assert wlen.main() == 0
        assert parse_figures(capsys.readouterr().out) == {"flips": 0, "written": 16, "risen_wordlines": 0}
    else:
        with pytest.raises(waves.WaveformError, match="no enabled write"):
            wlen.main()


@pytest.mark.parametrize(
    "name", ["v(xcore.xarray.c15q0)", "v(xcore.xarray.c0q15)", "v(xcore.xarray.c7q5)", "v(we)", "v(xcore.wl15)", "v(xcore.rwl7)"]
)
def test_missing_vector_fails(signoff_dir, name):
    vectors = WlenRun.standard().build()
    del vectors[name]
    write_raw(signoff_dir / "wlen.raw", vectors)
    with pytest.raises(waves.MissingVector):
        wlen.main()


def test_truncated_and_missing_files_fail(signoff_dir):
    with pytest.raises(FileNotFoundError):
        wlen.main()
    path = WlenRun.standard().write(signoff_dir / "wlen.raw")
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawFileError):
        wlen.main()


def blocked_with(run, row, stray):
    index = [spec["row"] for spec in run.cycles].index(row)
    assert not run.cycles[index]["wl_en"]
    run.cycles[index]["stray"] = stray


@pytest.mark.parametrize(
    "strays, risen",
    [
        ({9: {"v(xcore.wl9)": 0.4}}, 1),
        ({14: {"v(xcore.rwl3)": 1.0}}, 1),
        ({6: {"v(xcore.wl6)": 1.0, "v(xcore.rwl0)": 1.0}, 9: {"v(xcore.wl6)": 1.0}}, 2),
        ({1: {"v(xcore.wl1)": 0.08}}, 0),
    ],
    ids=["row", "replica", "risen_twice_counts_once", "under_a_tenth"],
)
def test_stray_wordlines_in_blocked_writes(measure, strays, risen):
    run = WlenRun.standard()
    for row, stray in strays.items():
        blocked_with(run, row, stray)
    assert measure(run) == (0, 16, risen)


@pytest.mark.parametrize("name", ["v(xcore.wl5)", "v(xcore.rwl0)", "v(xcore.rwl7)"])
def test_dead_wordline_probe_fails(signoff_dir, name):
    vectors = WlenRun.standard().build()
    vectors[name] = np.zeros_like(vectors["time"])
    write_raw(signoff_dir / "wlen.raw", vectors)
    with pytest.raises(waves.WaveformError, match="does not rise in the enabled write"):
        wlen.main()


def test_missing_supply_fails(signoff_dir):
    vectors = WlenRun.standard().build()
    vectors["v(vdd)"] = np.zeros_like(vectors["time"])
    write_raw(signoff_dir / "wlen.raw", vectors)
    with pytest.raises(waves.WaveformError):
        wlen.main()


def test_run_without_a_blocked_access_fails(signoff_dir):
    run = WlenRun()
    run.add(True, 2)
    run.add(True, 5)
    run.write(signoff_dir / "wlen.raw")
    with pytest.raises(waves.WaveformError, match="no access with wl_en low"):
        wlen.main()
