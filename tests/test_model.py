import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import calibration, linearity, offset, records
from model.__main__ import main
from model.noise import output_noise, output_noise_density, thermal_noise
from model.parameters import REQUIRED, ParameterError, load
from model.transfer import (
    effective_load,
    input_step,
    noise_gain,
    row_time,
    settle,
    settled_fraction,
    settling,
    specification_case,
    specification_ratio,
    time_constant,
)

# typical figures of the design budgets, not the result of a simulation
EXAMPLE = Path(__file__).parent / "cases" / "model_params_tt.json"
STEP = 2.4e-3


@pytest.fixture
def params():
    return load(EXAMPLE)


# settling

@pytest.mark.parametrize("ratio, expected", [(10, 10.40e-6), (40, 41.59e-6)])
def test_specification_known_answers(params, ratio, expected):
    case = specification_case(ratio, 6e4, 100.0, params)
    assert specification_ratio(case) == pytest.approx(ratio)
    assert noise_gain(case) == pytest.approx(ratio)
    assert row_time(case, slewing=False) == pytest.approx(expected, abs=0.01e-6)


def test_specification_cases_do_not_slew(params):
    case = specification_case(40, 6e4, 100.0, params)
    assert not settling(case).slewed
    assert row_time(case) == row_time(case, slewing=False)


def test_slewing_row_worked_by_hand():
    # swing 0.5 V, SR 1 V/us, tau 100 ns: the linear slope would be 5 V/us, so it slews
    # 0.5/1 - 0.1 = 0.4 us, then 0.1 ln(512 * 1 * 0.1 / 0.5) = 0.1 ln(102.4) = 0.46291 us
    result = settle(0.5, 100e-9, 1e6)
    assert result.slewed
    assert result.slew_time == pytest.approx(0.4e-6, rel=1e-9)
    assert result.linear_time == pytest.approx(0.46291e-6, rel=1e-4)
    assert result.total == pytest.approx(0.86291e-6, rel=1e-4)


def test_slewing_row_from_parameters(params):
    load_capacitance = effective_load(params)
    slow = dataclasses.replace(
        params,
        gm_s=noise_gain(params) * load_capacitance / 100e-9,
        slew_current_a=1e6 * load_capacitance,
    )
    assert time_constant(slow) == pytest.approx(100e-9, rel=1e-9)
    assert row_time(slow) == pytest.approx(0.86291e-6, rel=1e-4)
    assert row_time(slow, slewing=False) == pytest.approx(100e-9 * math.log(512), rel=1e-9)


def test_boundary_of_slewing():
    # the linear slope is 5 V/us, a rate just above it never slews and one just below
    # slews for 1 ns and ends only 0.01 ns later
    linear = 100e-9 * math.log(512)
    above = settle(0.5, 100e-9, 5.05e6)
    below = settle(0.5, 100e-9, 4.95e6)
    assert not above.slewed
    assert above.total == pytest.approx(linear, rel=1e-12)
    assert below.slewed
    assert below.slew_time == pytest.approx(1.0101e-9, rel=1e-3)
    assert 0 < below.total - linear < 0.1e-9


def test_typical_row_by_hand(params):
    # summing node 665.6 + 20 + 25 = 710.6 fF, noise gain 730.6/20 = 36.53
    # C_Leff = 2.5 pF + 20 * 710.6/730.6 fF = 2.51945 pF, tau = 36.53 * 2.51945 pF/420 uS = 219.13 ns
    assert noise_gain(params) == pytest.approx(36.53, rel=1e-9)
    assert specification_ratio(params) == pytest.approx(35.28, rel=1e-9)
    assert effective_load(params) == pytest.approx(2.51945e-12, rel=1e-5)
    assert time_constant(params) == pytest.approx(219.13e-9, rel=1e-4)
    assert not settling(params).slewed
    assert row_time(params) == pytest.approx(219.13e-9 * math.log(512), rel=1e-4)


def test_charge_sharing_step(params):
    # 10 fC over 710.6 fF and 20 fF in series with 2.5 pF (19.84 fF): 13.690 mV
    assert input_step(params) == pytest.approx(10e-15 / 730.44e-15, rel=1e-4)


def test_static_gain_error(params):
    assert settled_fraction(params) == pytest.approx(1 / 1.003653, rel=1e-9)
    lower = dataclasses.replace(params, gain=5e3)
    assert 1 - settled_fraction(lower) == pytest.approx(2 * (1 - settled_fraction(params)), rel=0.01)


# noise

def test_thermal_noise_by_hand():
    # sqrt(1.380649e-23 * 300 / 1e-12) = 64.36 uV
    assert thermal_noise(1, 1, 1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)
    assert thermal_noise(4, 1, 1e-12, 300) == pytest.approx(2 * 64.36e-6, rel=1e-3)
    assert thermal_noise(1, 1, 4e-12, 300) == pytest.approx(64.36e-6 / 2, rel=1e-3)


def test_density_integrates_to_the_total(params):
    frequency = np.geomspace(1.0, 1e14, 200001)
    power = np.trapezoid(output_noise_density(params, frequency) ** 2, frequency)
    assert math.sqrt(power) == pytest.approx(output_noise(params), rel=1e-3)


# calibration search

@pytest.mark.parametrize("code", range(32))
def test_search_lands_on_each_code(code):
    untrimmed = -(code - offset.TRIM_MIDDLE) * STEP - STEP / 2
    assert offset.search(untrimmed, STEP) == (code, code in (0, 31))


def test_search_beyond_the_range():
    assert offset.search(0.1, STEP) == (0, True)
    assert offset.search(-0.1, STEP) == (31, True)


def test_level_below_the_reference_needs_a_higher_code():
    assert offset.search(-2.5 * STEP, STEP)[0] == 18
    assert offset.search(2.5 * STEP, STEP)[0] == 13


def test_level_on_the_reference_is_not_above_it():
    assert offset.search(0.0, STEP) == (16, False)


def test_comparator_offset_moves_the_code():
    assert offset.search(-0.5 * STEP, STEP)[0] == 16
    assert offset.search(-0.5 * STEP, STEP, comparator_offset=STEP)[0] == 15
    assert offset.search(-0.5 * STEP, STEP, comparator_offset=-STEP)[0] == 17


def test_trimmed_level_lies_within_a_step_below_the_reference():
    untrimmed = np.linspace(-15 * STEP, 15.9 * STEP, 3001)
    codes, cal_error = offset.search(untrimmed, STEP)
    level = offset.residual(untrimmed, codes, STEP, switch_charge=0.0)
    assert np.all(level <= 0)
    assert np.all(level > -STEP)
    assert not np.any(cal_error[(codes > 0) & (codes < 31)])


def test_release_charge_is_added_after_the_search(params):
    shifted = dataclasses.replace(params, switch_charge_v=5e-3, mean_offset_v=1e-3)
    plain = offset.column(params, ota_offset=-0.3 * STEP)
    moved = offset.column(shifted, ota_offset=-0.3 * STEP)
    assert moved[0] == plain[0]
    assert moved[2] - plain[2] == pytest.approx(5e-3, rel=1e-9)


# spread over many columns

def quiet(params, **sigmas):
    figures = dict(ota_offset_sigma_v=3e-3, comparator_offset_sigma_v=0.0, switch_charge_sigma_v=0.0, follower_sigma_v=0.0)
    figures.update(sigmas)
    return dataclasses.replace(params, **figures)


def test_step_alone_gives_its_quantisation(params):
    # the OTA's spread only places the columns across the step, its size drops out
    for ota in (3e-3, 6e-3):
        run = offset.monte_carlo(quiet(params, ota_offset_sigma_v=ota), columns=2000, seed=1)
        spread = offset.spread_of(run.hold)
        assert spread.sigma == pytest.approx(STEP / math.sqrt(12), rel=0.03)
        assert spread.mean == pytest.approx(params.switch_charge_v - STEP / 2, abs=0.05e-3)
        assert offset.expected_at_hold(params).mean == pytest.approx(params.switch_charge_v - STEP / 2, rel=1e-9)
        assert np.array_equal(run.bus, run.hold)


def test_comparator_spread_adds_to_the_step(params):
    narrow = offset.spread_of(offset.monte_carlo(quiet(params, comparator_offset_sigma_v=1.2e-3)).hold)
    wide = offset.spread_of(offset.monte_carlo(quiet(params, comparator_offset_sigma_v=2.4e-3)).hold)
    assert wide.sigma > 1.3 * narrow.sigma
    assert narrow.sigma == pytest.approx(math.hypot(1.2e-3, STEP / math.sqrt(12)), rel=0.05)
    assert wide.sigma == pytest.approx(math.hypot(2.4e-3, STEP / math.sqrt(12)), rel=0.05)


def test_analytic_spread_matches_the_columns(params):
    run = offset.monte_carlo(params, columns=4000, seed=2)
    assert offset.spread_of(run.hold).sigma == pytest.approx(offset.expected_at_hold(params).sigma, rel=0.05)
    assert offset.spread_of(run.bus).sigma == pytest.approx(offset.expected_at_bus(params).sigma, rel=0.05)
    assert offset.expected_at_bus(params).sigma == pytest.approx(math.hypot(offset.expected_at_hold(params).sigma, 0.6e-3))


def test_release_charge_spread_reaches_the_hold(params):
    scattered = dataclasses.replace(params, switch_charge_sigma_v=2e-3)
    run = offset.monte_carlo(scattered, columns=4000, seed=3)
    expected = math.sqrt(1.2e-3**2 + STEP**2 / 12 + 2e-3**2)
    assert offset.expected_at_hold(scattered).sigma == pytest.approx(expected, rel=1e-9)
    assert offset.spread_of(run.hold).sigma == pytest.approx(expected, rel=0.05)


def test_wide_untrimmed_spread_counts_cal_errors(params):
    run = offset.monte_carlo(dataclasses.replace(params, ota_offset_sigma_v=20e-3), columns=2000, seed=1)
    assert 0 < run.errors == np.count_nonzero((run.codes == 0) | (run.codes == 31))
    assert offset.monte_carlo(params).errors == 0


def test_seed_fixes_the_columns(params):
    first = offset.monte_carlo(params, seed=1)
    assert np.array_equal(first.hold, offset.monte_carlo(params, seed=1).hold)
    assert not np.array_equal(first.hold, offset.monte_carlo(params, seed=2).hold)


def test_too_few_columns_fail(params):
    with pytest.raises(ValueError):
        offset.monte_carlo(params, columns=999)


# calibration timing

def test_calibration_takes_31_clocks(params):
    run = calibration.calibrate(params, 1e-6)
    assert run.supply_valid == pytest.approx(0.95e-6)
    assert run.done_after_valid == pytest.approx(6.2e-6)
    assert run.done == pytest.approx(7.15e-6)
    assert run.bias_ready == pytest.approx(1.45e-6)
    faster = calibration.calibrate(dataclasses.replace(params, clock_hz=10e6), 1e-6)
    assert faster.done_after_valid == pytest.approx(3.1e-6)


def test_bias_must_settle_before_the_bypass_opens(params):
    assert calibration.calibrate(dataclasses.replace(params, startup_s=2.0e-6), 1e-6).bias_settled
    assert not calibration.calibrate(dataclasses.replace(params, startup_s=2.1e-6), 1e-6).bias_settled


def test_sweep_covers_the_ramps(params):
    runs = calibration.sweep(params)
    assert [run.ramp for run in runs] == [1e-6, 1e-5, 1e-4, 1e-3, 1e-2]
    assert runs[-1].supply_valid == pytest.approx(9.5e-3)
    with pytest.raises(ValueError):
        calibration.calibrate(params, 0.0)


# linearity

def with_gain(params, *points):
    return dataclasses.replace(params, gain_over_swing=tuple(points))


def test_constant_gain_is_linear(params):
    flat = with_gain(params, (0.0, 1e4), (0.25, 1e4), (0.5, 1e4))
    assert linearity.integral_nonlinearity(flat).inl_pct == pytest.approx(0.0, abs=1e-9)


def test_falling_gain_bows_the_transfer(params):
    # A = A0 (1 - k v) gives v = u - g u^2 (1 - 3 g) - g k u^3 per unit k, with g = NG/A0 = 3.653e-3.
    # Over 256 even points from 0 to S the least-squares line leaves S^2 (1/4 - 257/(12 255)) =
    # 0.16601 S^2 of u^2 and about 0.3 S^3 of u^3 at the top, so INL = 100 g (k S) 0.16601
    # (1 - 3 g + 1.8 k S) % of the swing: 6.064e-4 % for a 1% fall at first order, 6.107e-4 % in
    # all. A gain that rises by 1% bows the other way and peaks at the bottom, 1 - 3 g - 1.2 k S,
    # 5.925e-4 %. A 2% fall gives 2 * 6.064e-4 (1 - 3 g + 0.036) = 1.2433e-3 %.
    falling = with_gain(params, (0.0, 1e4), (0.25, 0.995e4), (0.5, 0.99e4))
    rising = with_gain(params, (0.0, 1e4), (0.25, 1.005e4), (0.5, 1.01e4))
    steeper = with_gain(params, (0.0, 1e4), (0.25, 0.99e4), (0.5, 0.98e4))
    assert linearity.integral_nonlinearity(falling).inl_pct == pytest.approx(6.107e-4, rel=0.003)
    assert linearity.integral_nonlinearity(rising).inl_pct == pytest.approx(5.925e-4, rel=0.003)
    assert linearity.integral_nonlinearity(steeper).inl_pct == pytest.approx(1.2433e-3, rel=0.003)


def test_output_satisfies_the_loop(params):
    result = linearity.integral_nonlinearity(params)
    loop = result.levels * (1 + noise_gain(params) / linearity.gain_at(params.gain_over_swing, result.levels))
    assert loop == pytest.approx(result.ideal, abs=1e-14)


def test_larger_deviation_wins_in_either_order():
    ideal = np.linspace(0.0, 0.5, 9)
    first = ideal.copy()
    first[2] += 1e-3
    first[6] -= 3e-3
    second = ideal.copy()
    second[2] -= 3e-3
    second[6] += 1e-3
    forward = linearity.inl_percent(ideal, first, 0.5)
    assert forward == pytest.approx(linearity.inl_percent(ideal[::-1], first[::-1], 0.5))
    assert forward == pytest.approx(linearity.inl_percent(ideal, second, 0.5), rel=0.05)
    assert forward > 100 * 2e-3 / 0.5


def test_gain_table_must_cover_the_swing(params):
    with pytest.raises(ParameterError):
        linearity.integral_nonlinearity(with_gain(params, (0.0, 1e4), (0.2, 1e4), (0.4, 1e4)))
    with pytest.raises(ParameterError):
        linearity.integral_nonlinearity(with_gain(params, (0.1, 1e4), (0.3, 1e4), (0.5, 1e4)))
    with pytest.raises(ParameterError):
        linearity.integral_nonlinearity(dataclasses.replace(params, gain_over_swing=()))
    with pytest.raises(ValueError):
        linearity.inl_percent([0.0, 1.0], [0.0, 1.0], 1.0)


# parameters

def figures():
    return json.loads(EXAMPLE.read_text())


def write(tmp_path, content):
    path = tmp_path / "params.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_example_loads(params):
    assert params.corner == "tt"
    assert params.c_bitline_f == pytest.approx(665.6e-15)
    assert len(params.gain_over_swing) == 5


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_figure_fails(tmp_path, name):
    content = figures()
    del content[name]
    with pytest.raises(ParameterError, match=name):
        load(write(tmp_path, content))


def test_unknown_figure_fails(tmp_path):
    content = figures()
    content["c_load_pf"] = 2.5
    with pytest.raises(ParameterError, match="c_load_pf"):
        load(write(tmp_path, content))


@pytest.mark.parametrize(
    "name, value",
    [
        ("gm_s", "420e-6"),
        ("gain", None),
        ("gain", True),
        ("c_load_f", -2.5e-12),
        ("c_feedback_f", 0),
        ("trim_step_v", 0.0),
        ("follower_sigma_v", -1e-4),
        ("switch_charge_v", [1e-3]),
        ("corner", 27),
        ("gain_over_swing", [[0.0, 1e4], [0.5, 9e3]]),
        ("gain_over_swing", [[0.0, 1e4], [0.5, 9e3], [0.25, 9.5e3]]),
        ("gain_over_swing", [[0.0, 1e4], [0.25, -9.5e3], [0.5, 9e3]]),
        ("gain_over_swing", [[0.0, 1e4], [0.25], [0.5, 9e3]]),
        ("gain_over_swing", "flat"),
    ],
)
def test_garbled_figure_fails(tmp_path, name, value):
    content = figures()
    content[name] = value
    with pytest.raises(ParameterError):
        load(write(tmp_path, content))


@pytest.mark.parametrize("literal", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_figure_fails(tmp_path, literal):
    text = EXAMPLE.read_text().replace('"gm_s": 420e-6', f'"gm_s": {literal}')
    assert literal in text
    with pytest.raises(ParameterError, match="gm_s"):
        load(write(tmp_path, text))


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.json")
    with pytest.raises(ParameterError):
        load(write(tmp_path, "{ gm_s: 1 }"))
    with pytest.raises(ParameterError):
        load(write(tmp_path, "[1, 2]"))


def test_replaced_figures_are_checked(params):
    with pytest.raises(ParameterError):
        dataclasses.replace(params, gm_s=-1.0)


# command lines

def test_row_time_prints_its_figures(capsys):
    main(["row-time", str(EXAMPLE)])
    lines = capsys.readouterr().out.splitlines()
    name, value = lines[0].split(" = ")
    assert name == "model_row_time_us"
    assert float(value) == pytest.approx(219.13e-3 * math.log(512), rel=1e-4)
    assert any(line.startswith("tau_ns = ") for line in lines)


def test_bad_parameters_exit_with_a_message(tmp_path):
    content = figures()
    del content["gm_s"]
    with pytest.raises(SystemExit) as stop:
        main(["row-time", str(write(tmp_path, content))])
    assert "gm_s" in str(stop.value.code)


def test_records_name_their_source(capsys):
    for kind in ("inl", "offset", "calibration"):
        main(["records", kind, str(EXAMPLE)])
        text = capsys.readouterr().out
        assert "Python model" in text
        assert str(EXAMPLE) in text
        assert "corner tt" in text
        assert f"python3 -m model records {kind}" in text


def test_offset_record_reports_cal_errors_and_the_limit(params):
    command = "python3 -m model records offset spread.json"
    wide = dataclasses.replace(params, ota_offset_sigma_v=20e-3)
    assert "columns ended at code 0 or 31 and raised cal_error" in records.offset_record(wide, "spread.json", command, 2000, 1)
    text = records.offset_record(params, "spread.json", command, 2000, 1)
    assert "No column raised cal_error" in text
    assert "inside the limit" in text
    noisy = dataclasses.replace(params, comparator_offset_sigma_v=4e-3)
    assert "miss the limit" in records.offset_record(noisy, "spread.json", command, 2000, 1)


def test_calibration_record_reports_a_slow_bias(params):
    slow = dataclasses.replace(params, startup_s=9e-6, clock_hz=2e6)
    text = records.calibration_record(slow, "slow.json", "python3 -m model records calibration slow.json")
    assert "unsettled bias" in text
    assert "misses the 10 us limit" in text


@pytest.mark.parametrize("name", ["ota_offset_sigma_v", "follower_sigma_v", "switch_charge_v", "startup_s"])
def test_spread_figure_is_needed_only_where_used(tmp_path, params, name):
    content = figures()
    del content[name]
    partial = load(write(tmp_path, content))
    assert row_time(partial) == row_time(params)
    with pytest.raises(ParameterError, match=name):
        if name == "startup_s":
            calibration.sweep(partial)
        else:
            offset.monte_carlo(partial, 1000, 1)
