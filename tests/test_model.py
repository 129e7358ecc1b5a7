import math
import subprocess

import pytest

from alsrep import model

SOURCES = ["model/alsrep_model_tb.sv", "model/alsrep_model.sv", "rtl/alsrep_cal.sv"]

# every delay in the replica path in saturation, so the access is easy to work by hand
ROUND_NUMBERS = {
    "vdd_v": 1.8, "i_cell_ua": 100, "v_sat_v": 0.1, "c_bl_ff": 100, "c_rbl_ff": 100, "v_trip_v": 0.8,
    "t_wl_ns": 0.5, "dt_wl_ns": 0.0, "t_buffer_1_ns": 0.3, "t_buffer_8_ns": 0.3,
    "split_low_v": 0.1, "t_out_low_ns": 0.6, "split_mid_v": 0.9, "t_out_mid_ns": 0.4,
    "split_high_v": 1.8, "t_out_high_ns": 0.3, "t_guard_ns": 0.1,
}


def test_figures_are_read_by_name():
    text = "noise\nc_bl_ff = 17.5\nother = 3\nc_bl_ff = 18.0\n"
    assert model.parse_figures(text, ["c_bl_ff"]) == {"c_bl_ff": 18.0}


@pytest.mark.parametrize("text", ["c_bl_ff = \n", "c_bl_ff = abc\n", "c_bl_ff = nan\n", "c_rbl_ff = 1\n", ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_figures(text, ["c_bl_ff"])


def linear_below_one_volt(descending):
    volts = [round(0.01 * step, 2) for step in range(181)]
    currents = [100.0 * min(1.0, volt) for volt in volts]
    if descending:
        volts.reverse()
        currents.reverse()
    return volts, currents


@pytest.mark.parametrize("descending", [False, True])
def test_knee_of_a_known_curve(descending):
    i_cell, v_sat = model.saturation_knee(*linear_below_one_volt(descending))
    assert i_cell == pytest.approx(100.0)
    assert v_sat == pytest.approx(0.9)


def test_knee_needs_a_falling_positive_current():
    with pytest.raises(model.ModelError):
        model.saturation_knee([1.8, 0.9, 0.0], [100.0, 100.0, 100.0])
    with pytest.raises(model.ModelError):
        model.saturation_knee([1.8, 0.0], [-5.0, 0.0])
    with pytest.raises(model.ModelError):
        model.saturation_knee([1.8], [100.0])


def test_replica_fall_time():
    parameters = {"c_rbl_ff": 18.0, "vdd_v": 1.8, "i_cell_ua": 145.0}
    assert model.replica_fall_ns(parameters, 8) == pytest.approx(18.0 * 1.8 / (8 * 145.0))
    assert model.replica_fall_ns(parameters, 1) == pytest.approx(8 * model.replica_fall_ns(parameters, 8))


def test_error_against_the_transistors():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 1.25) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


def test_parameter_file_lists_every_name(tmp_path):
    path = tmp_path / "corner.params"
    model.write_parameters(path, ROUND_NUMBERS)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(model.PARAMETER_NAMES)
    missing = dict(ROUND_NUMBERS)
    del missing["t_guard_ns"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "short.params", missing)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "alsrep_model_tb", "-o", str(path)] + SOURCES,
                   cwd=model.ROOT, check=True)
    return path


def run_model(image, parameter_path):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameter_path}"], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_model_access_worked_by_hand(image, tmp_path):
    path = tmp_path / "round.params"
    model.write_parameters(path, ROUND_NUMBERS)
    code, output = run_model(image, path)
    assert code == 0
    figures = model.parse_figures(output, ["code", "errors", "access_ns", "split_mv", "flagged_cuts"])

    # code 6 enables seven cells
    sense = 0.5 + 100 * (1.8 - 0.8) / (7 * 100) + 0.3
    split = 100 * (sense - 0.5) / 100
    access = sense + 0.4 + 0.2 * math.log(0.9 / split) / math.log(0.9 / 0.1)
    assert figures["code"] == 6
    assert figures["errors"] == 0
    assert figures["flagged_cuts"] == 1
    assert figures["split_mv"] == pytest.approx(1e3 * split, abs=0.1)
    assert figures["access_ns"] == pytest.approx(access, abs=1e-4)


def test_typical_parameters_pass_the_self_check(image):
    code, output = run_model(image, model.ROOT / "model" / "typical.params")
    assert code == 0
    figures = model.parse_figures(output, ["code", "errors", "access_ns"])
    assert figures["errors"] == 0
    assert figures["code"] == 6
    assert 1.0 < figures["access_ns"] < 2.0


def test_model_stops_on_a_short_parameter_file(image, tmp_path):
    path = tmp_path / "short.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in ROUND_NUMBERS.items() if name != "c_bl_ff"))
    code, output = run_model(image, path)
    assert code != 0
    assert "access_ns" not in output


def test_search_fails_when_every_read_is_flagged(image, tmp_path):
    path = tmp_path / "late.params"
    model.write_parameters(path, dict(ROUND_NUMBERS, t_guard_ns=10.0))
    code, output = run_model(image, path)
    figures = model.parse_figures(output, ["code", "fail", "errors"])
    assert figures["fail"] == 1
    assert figures["code"] == 0
    assert figures["errors"] > 0


@pytest.mark.parametrize("name", ["cell", "load", "wordline", "sense", "read"])
def test_decks_keep_no_placeholder(tmp_path, name):
    corner = model.Corner(tmp_path, "/kit/header.spice", "/run/cells.spice")
    text = corner.deck(name, {"code": 6}, {"V_TRIP": 0.8}).read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert "/kit/header.spice" in includes and "/run/cells.spice" in includes
    assert all("/" in path for path in includes)
    assert "@" not in text.replace("@vsupply", "").replace("@vcore", "")
