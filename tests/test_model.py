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


# knee at 0.9 ns and a time constant of 0.9 ns below it
KNEE_AT_HALF = {"vdd_v": 1.8, "v_sat_v": 0.9, "c_bl_ff": 100.0, "i_cell_ua": 100.0}


def test_lead_for_a_split_in_saturation():
    assert model.split_lead_ns(KNEE_AT_HALF, 0.5) == pytest.approx(0.5)
    assert model.split_lead_ns(KNEE_AT_HALF, 0.1) == pytest.approx(0.1)


def test_lead_for_a_split_below_the_knee():
    assert model.split_lead_ns(KNEE_AT_HALF, 1.8 - 0.9 * math.exp(-1)) == pytest.approx(1.8)
    assert model.split_lead_ns(KNEE_AT_HALF, 1.8 - 0.9 * math.exp(-2)) == pytest.approx(2.7)


@pytest.mark.parametrize("split", [0.0, -0.1, 1.8, 2.0])
def test_lead_for_an_unreachable_split_fails(split):
    with pytest.raises(model.ModelError):
        model.split_lead_ns(KNEE_AT_HALF, split)


def test_fill_capacitor():
    assert model.fill_ff(17.8, 3.6, "c_bl") == pytest.approx(14.2)
    with pytest.raises(model.ModelError):
        model.fill_ff(3.6, 17.8, "c_bl")
    with pytest.raises(model.ModelError):
        model.fill_ff(7.7, 7.7, "c_rbl")


def steps_around(flip, count=model.GUARD_STEPS, low=0.5, window=1.024):
    """The bisection that the sense deck runs, on a gate that flags below flip."""
    steps = []
    lo, hi = low, low + window
    for number in range(1, count + 1):
        at = lo if number == 1 else hi if number == 2 else 0.5 * (lo + hi)
        flagged = at < flip
        steps.append((number, at, flagged))
        if number > 2:
            if flagged:
                lo = at
            else:
                hi = at
    return steps


@pytest.mark.parametrize("flip", [0.5123, 0.7492, 1.1513, 1.4987])
def test_guard_from_a_bisection(flip):
    guard, bracket = model.guard_from_steps(steps_around(flip))
    assert guard == pytest.approx(flip, abs=0.0006)
    assert 0 < bracket <= 0.0011


def test_guard_takes_the_highest_flagged_and_lowest_clean_offsets():
    steps = [(1, 0.50, True), (2, 1.00, False), (3, 0.7500, True), (4, 0.7510, False), (5, 0.7405, True),
             (6, 0.7515, False)]
    guard, bracket = model.guard_from_steps(steps, count=6)
    assert guard == pytest.approx(0.7505)
    assert bracket == pytest.approx(0.001)
    steps = [(1, 0.50, True), (2, 1.00, False), (3, 0.7510, False), (4, 0.7500, True), (5, 0.7515, False),
             (6, 0.7405, True)]
    assert model.guard_from_steps(steps, count=6)[0] == pytest.approx(0.7505)


def test_guard_steps_are_read_from_the_log():
    text = "noise\nguard_step 1 0.533575 1\nguard_step 2 1.04558 0\nt_out_ns = 0.48\n  guard_step 3 0.789554 0\n"
    assert model.parse_guard_steps(text) == [(1, 0.533575, True), (2, 1.04558, False), (3, 0.789554, False)]
    with pytest.raises(model.ModelError):
        model.parse_guard_steps("guard_step 1 abc 1\n")


def test_guard_bisection_that_went_wrong_fails():
    good = steps_around(0.7492)
    cases = [
        good[:-1],
        good[1:],
        [good[1], good[0]] + good[2:],
        [(1, good[0][1], False)] + good[1:],
        good[:1] + [(2, good[1][1], True)] + good[2:],
        good[:5] + [(6, -1.0, good[5][2])] + good[6:],
        good[:5] + [(6, good[5][1], not good[5][2])] + good[6:],
    ]
    for steps in cases:
        with pytest.raises(model.ModelError):
            model.guard_from_steps(steps)
    with pytest.raises(model.ModelError):
        model.guard_from_steps(steps_around(0.7492, count=9), count=9)


SENSE = {
    "t_buffer_1_ns": 0.28, "t_buffer_8_ns": 0.23, "t_out_low_ns": 0.48, "t_out_mid_ns": 0.479,
    "t_out_high_ns": 0.481, "split_low_v": 0.028, "split_mid_v": 0.56, "split_high_v": 1.77,
    "flag_first_v": 0.0, "guard_lag_ns": 0.53,
}


def test_sense_figures_are_checked():
    model.check_sense(SENSE, 1.8)
    for change in ({"t_out_mid_ns": -1.0}, {"t_buffer_1_ns": -1.0}, {"split_mid_v": 1.9},
                   {"split_low_v": 0.6}, {"split_low_v": -1.0}, {"flag_first_v": 1.7}):
        with pytest.raises(model.ModelError):
            model.check_sense(dict(SENSE, **change), 1.8)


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
    text = corner.deck(name, {"code": 6}, {"V_TRIP": 0.8, "LEAD_MID": "0.1e-9", "LEAD_LOW": "0.01e-9", "GUARD_STEPS": 12}).read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert "/kit/header.spice" in includes and "/run/cells.spice" in includes
    assert all("/" in path for path in includes)
    assert "@" not in text.replace("@vsupply", "").replace("@vcore", "")
