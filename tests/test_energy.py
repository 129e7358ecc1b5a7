import numpy as np
import pytest

from alsrep import energy
from alsrep.waves import MissingVector, WaveformError
from synthetic import NANO, parse_figures, write_raw

VDD = 1.8
PERIOD = 10 * NANO
STEP = 0.05 * NANO


def energy_run(reads=5, currents=None, drop=None):
    """Clock from 5 ns, an idle cycle and then reads, each group drawing a constant current."""
    currents = currents or {group: (index + 1) * 1e-6 for index, group in enumerate(energy.GROUPS)}
    stop = 5 * NANO + (reads + 1) * PERIOD + 1 * NANO
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = (time - 5 * NANO) % PERIOD
    clk = np.where((time >= 5 * NANO) & (phase < PERIOD / 2), VDD, 0.0)
    sae = np.where((time >= 5 * NANO) & (phase > 1 * NANO) & (phase < PERIOD / 2), VDD, 0.0)
    wl_en = np.where(time > 5.5 * NANO, VDD, 0.0)
    vectors = {
        "time": time,
        "v(clk)": clk,
        "v(vdd)": np.full_like(time, VDD),
        "v(we)": np.zeros_like(time),
        "v(wl_en)": wl_en,
        "v(xcore.sae)": sae,
    }
    for bit in range(4):
        vectors[f"v(addr{bit})"] = np.zeros_like(time)
    for bit in range(16):
        vectors[f"v(xcore.bl{bit})"] = np.full_like(time, VDD)
        vectors[f"v(xcore.blb{bit})"] = np.full_like(time, 0.3)
    total = 0.0
    for group, current in currents.items():
        vectors[energy.meter(group)] = np.full_like(time, current)
        total += current
    vectors["i(vcore)"] = np.full_like(time, -total)
    if drop:
        del vectors[drop]
    return vectors


@pytest.fixture
def measure(signoff_dir, capsys):
    def run_module(vectors):
        write_raw(signoff_dir / "energy.raw", vectors)
        assert energy.main() == 0
        return parse_figures(capsys.readouterr().out)

    return run_module


def test_group_energy(measure):
    figures = measure(energy_run())
    for index, group in enumerate(energy.GROUPS):
        assert figures[f"{group}_pj"] == pytest.approx((index + 1) * 1e-6 * VDD * PERIOD * 1e12, rel=1e-3)
    assert figures["energy_pj"] == pytest.approx(figures["groups_pj"], rel=1e-4)
    assert figures["split_mv"] == pytest.approx(1500, abs=0.1)
    assert figures["reads"] == 4


@pytest.mark.parametrize("low, high", [("array", "sense"), ("sense", "array")])
def test_groups_kept_apart(measure, low, high):
    currents = {group: 1e-6 for group in energy.GROUPS}
    currents[high] = 5e-6
    figures = measure(energy_run(currents=currents))
    assert figures[f"{high}_pj"] == pytest.approx(5 * figures[f"{low}_pj"], rel=1e-3)


def test_first_read_left_out(signoff_dir):
    write_raw(signoff_dir / "energy.raw", energy_run(reads=2))
    with pytest.raises(WaveformError):
        energy.main()


def test_missing_meter(signoff_dir):
    write_raw(signoff_dir / "energy.raw", energy_run(drop=energy.meter("output")))
    with pytest.raises(MissingVector):
        energy.main()
