import json
import shutil
from pathlib import Path

import pytest

from model import block_runs
from model.parameters import ParameterError, from_mapping

# three samples worked by hand: reset offsets 3, 0, 9 mV; trimmed levels in reset -1, 1, -1 mV; step 1 mV
CASE = Path(__file__).parent / "cases" / "block_runs"
MODEL = CASE / "model_parameters.json"


def test_spreads_worked_by_hand():
    figures, count = block_runs.combine(MODEL, CASE, CASE, "tt")
    assert count == 3
    assert figures["ota_offset_sigma_v"] == pytest.approx(21**0.5 * 1e-3, rel=1e-9)
    assert figures["comparator_offset_sigma_v"] == pytest.approx(1.25**0.5 * 1e-3, rel=1e-9)
    assert figures["switch_charge_v"] == pytest.approx(2e-3, rel=1e-9)
    assert figures["switch_charge_sigma_v"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["follower_sigma_v"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["mean_offset_v"] == pytest.approx(-1e-3 / 3 + 0.5e-3, rel=1e-9)
    assert figures["startup_s"] == pytest.approx(0.51e-6, rel=1e-9)
    assert from_mapping(figures).follower_sigma_v == pytest.approx(1e-3)


def test_longest_ramp_start_up_wins_in_either_order(tmp_path):
    for first, second in ((0.2, 0.6), (0.6, 0.2)):
        folder = tmp_path / f"{first}"
        for ramp, value in (("1e-06", first), ("0.0001", second)):
            run = folder / "spec" / "startup" / f"tt_ramp_{ramp}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"settle_us = {value}\n")
        assert block_runs.startup_time(folder, "tt") == pytest.approx(0.6e-6)


def test_quantisation_above_the_spread_leaves_no_comparator_share():
    samples = [{"offset_mv": 2.0, "offset_untrimmed_mv": 3.0, "release_step_mv": 2.0, "follower_shift_mv": 0.0},
               {"offset_mv": 2.1, "offset_untrimmed_mv": 4.0, "release_step_mv": 2.0, "follower_shift_mv": 0.1}]
    assert block_runs.spreads(samples, 1e-3)["comparator_offset_sigma_v"] == 0.0


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def test_too_few_samples_fail(tmp_path):
    case = copy_case(tmp_path)
    shutil.rmtree(case / "spec" / "calibration" / "tt_sample_3")
    with pytest.raises(ParameterError, match="2 calibration samples"):
        block_runs.combine(case / "model_parameters.json", case, case, "tt")


def test_missing_or_garbled_figure_fails(tmp_path):
    case = copy_case(tmp_path)
    log = case / "spec" / "calibration" / "tt_sample_2" / "run.log"
    text = log.read_text()
    log.write_text(text.replace("follower_shift_mv = 101.0\n", ""))
    with pytest.raises(ParameterError, match="follower_shift_mv"):
        block_runs.combine(case / "model_parameters.json", case, case, "tt")
    log.write_text(text.replace("offset_mv = 4.0", "offset_mv = nan"))
    with pytest.raises(ParameterError, match="not finite"):
        block_runs.combine(case / "model_parameters.json", case, case, "tt")
    log.write_text(text + "offset_mv = 4.0\n")
    with pytest.raises(ParameterError, match="twice"):
        block_runs.combine(case / "model_parameters.json", case, case, "tt")


def test_missing_startup_fails(tmp_path):
    case = copy_case(tmp_path)
    shutil.rmtree(case / "spec" / "startup")
    with pytest.raises(ParameterError, match="no startup run"):
        block_runs.combine(case / "model_parameters.json", case, case, "tt")


def test_wrong_corner_or_filled_parameters_fail(tmp_path):
    with pytest.raises(ParameterError, match="corner"):
        block_runs.combine(MODEL, CASE, CASE, "ss_hot")
    filled = json.loads(MODEL.read_text())
    filled["follower_sigma_v"] = 1e-3
    path = tmp_path / "filled.json"
    path.write_text(json.dumps(filled))
    with pytest.raises(ParameterError, match="already holds"):
        block_runs.combine(path, CASE, CASE, "tt")
    path.write_text("{ not json")
    with pytest.raises(ParameterError, match="not JSON"):
        block_runs.combine(path, CASE, CASE, "tt")
