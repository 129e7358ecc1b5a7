import numpy as np
import pytest

from alsrep import snm
from synthetic import parse_figures


def step_curves(vdd, left_trip, right_trip, points=901):
    """Ideal inverters: each output is vdd below its trip point and 0 above it."""
    sweep = np.linspace(0.0, vdd, points)
    return sweep, np.where(sweep < left_trip, vdd, 0.0), np.where(sweep < right_trip, vdd, 0.0)


def write_curves(path, sweep, left, right):
    rows = [f" {x:.8e}  {y:.8e}  {x:.8e}  {z:.8e}" for x, y, z in zip(sweep, left, right)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_ideal_butterfly_gives_half_the_supply(signoff_dir, capsys, vdd):
    write_curves(signoff_dir / "snm_curves.txt", *step_curves(vdd, vdd / 2, vdd / 2))
    assert snm.main() == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures == {"read_snm_mv": pytest.approx(500 * vdd, abs=5)}


@pytest.mark.parametrize("left_trip, lobes", [(0.7, (0.9, 0.7)), (1.1, (0.7, 0.9))])
def test_asymmetric_pair_gives_the_smaller_lobe(left_trip, lobes):
    # lobes are the rectangles left_trip by 0.9 V and (1.8 - left_trip) by 0.9 V
    curves = step_curves(1.8, left_trip, 0.9)
    assert snm.lobe_widths(*curves) == pytest.approx(lobes, abs=0.005)
    assert snm.read_snm(*curves) == pytest.approx(0.7, abs=0.005)


def test_monostable_pair_has_no_margin():
    sweep = np.linspace(0.0, 1.8, 901)
    stuck = np.full_like(sweep, 1.8)
    assert snm.read_snm(sweep, stuck, np.where(sweep < 0.9, 1.8, 0.0)) == pytest.approx(0.0, abs=1e-9)


def test_curves_read_back_from_file(tmp_path):
    curves = step_curves(1.8, 0.8, 1.0)
    sweep, left, right = snm.read_curves(write_curves(tmp_path / "curves.txt", *curves))
    for read, written in zip((sweep, left, right), curves):
        np.testing.assert_allclose(read, written, rtol=1e-7, atol=1e-12)


def garble(lines, kind):
    if kind == "text":
        lines[40] = " 1.0e-1  high  1.0e-1  0.0"
    elif kind == "columns":
        lines[40] = " ".join(lines[40].split()[:3])
    elif kind == "sweeps":
        words = lines[40].split()
        words[2] = "1.5"
        lines[40] = " ".join(words)
    elif kind == "short":
        del lines[8:]
    return lines


@pytest.mark.parametrize("kind", ["text", "columns", "sweeps", "short"])
def test_garbled_curves_raise(signoff_dir, kind):
    path = write_curves(signoff_dir / "snm_curves.txt", *step_curves(1.8, 0.9, 0.9))
    path.write_text("\n".join(garble(path.read_text().splitlines(), kind)) + "\n")
    with pytest.raises(ValueError):
        snm.main()


def test_not_a_number_raises(signoff_dir):
    path = write_curves(signoff_dir / "snm_curves.txt", *step_curves(1.8, 0.9, 0.9))
    lines = path.read_text().splitlines()
    words = lines[600].split()
    words[1] = "nan"
    lines[600] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        snm.main()


def test_missing_curves_raise(signoff_dir):
    with pytest.raises(FileNotFoundError):
        snm.main()
