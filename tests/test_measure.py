import math

import numpy as np
import pytest

from measure.linearity import held_levels, inl_percent
from measure.transfer import drift, droop, row_time
from measure.waveform import RecordError, read_record

STEP = 1e-9
WORD_AT = 1e-6
HOLD_AT = 4.5e-6


def row(tau=200e-9, swing=0.5, initial=0.75):
    time = np.arange(0, 5e-6, STEP)
    word = np.where(time >= WORD_AT, 1.8, 0.0)
    sample = np.where(time >= HOLD_AT, 0.0, 1.8)
    settling = 1 - np.exp(-np.clip(time - WORD_AT, 0, None) / tau)
    hold = initial + swing * settling
    return time, hold, word, sample


def test_single_pole_settles_in_tau_ln_512():
    settle, swing = row_time(*row(tau=200e-9))
    assert settle == pytest.approx(200e-9 * math.log(512), rel=0.01)
    assert swing == pytest.approx(0.5, rel=0.001)


def test_twice_the_time_constant_takes_twice_as_long():
    fast, _ = row_time(*row(tau=150e-9))
    slow, _ = row_time(*row(tau=300e-9))
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_falling_output_keeps_its_sign():
    settle, swing = row_time(*row(tau=200e-9, swing=-0.4, initial=1.2))
    assert swing == pytest.approx(-0.4, rel=0.001)
    assert settle == pytest.approx(200e-9 * math.log(512), rel=0.01)


def test_late_disturbance_sets_the_last_exit():
    time, hold, word, sample = row(tau=100e-9)
    glitch = (time > 3.0e-6) & (time < 3.2e-6)
    hold = hold + np.where(glitch, 0.01, 0.0)
    settle, _ = row_time(time, hold, word, sample)
    assert settle == pytest.approx(3.2e-6 - WORD_AT, abs=2e-9)


def test_word_line_of_the_wrong_polarity_fails():
    time, hold, word, sample = row()
    with pytest.raises(RecordError):
        row_time(time, hold, 1.8 - word, sample)


def test_sample_of_the_wrong_polarity_fails():
    time, hold, word, sample = row()
    with pytest.raises(RecordError):
        row_time(time, hold, word, 1.8 - sample)


def test_flat_hold_is_no_row():
    time, hold, word, sample = row(swing=0.0)
    with pytest.raises(RecordError):
        row_time(time, hold, word, sample)


def drifting_row(slope, tau=100e-9):
    time, hold, word, sample = row(tau=tau)
    return time, hold + slope * time, sample


def test_drift_is_the_slope_before_the_hold():
    time, hold, sample = drifting_row(0.5e-3 / 1e-6)
    assert drift(time, hold, sample) == pytest.approx(500.0, rel=0.01)


def test_drift_doubles_and_keeps_its_sign():
    time, hold, sample = drifting_row(0.5e-3 / 1e-6)
    _, faster, _ = drifting_row(1.0e-3 / 1e-6)
    _, falling, _ = drifting_row(-0.5e-3 / 1e-6)
    assert drift(time, faster, sample) / drift(time, hold, sample) == pytest.approx(2.0, rel=0.01)
    assert drift(time, falling, sample) == pytest.approx(-500.0, rel=0.01)


def test_drift_ignores_the_level_after_the_hold():
    time, hold, sample = drifting_row(0.0)
    hold = np.where(time > HOLD_AT, hold + 0.1 * (time - HOLD_AT) / 1e-6, hold)
    assert drift(time, hold, sample) == pytest.approx(0.0, abs=1.0)


def test_drift_window_before_the_record_fails():
    time, hold, sample = drifting_row(0.0)
    with pytest.raises(RecordError):
        drift(time, hold, sample, span=5e-6)
    with pytest.raises(RecordError):
        drift(time, hold, 1.8 - sample)


def held_row(slope, pedestal=0.0, hold_at=3e-6, end=5e-6):
    # settled row, then a pedestal as the hold opens and a linear droop after it
    time = np.arange(0, end, STEP)
    sample = np.where(time >= hold_at, 0.0, 1.8)
    after = np.clip(time - hold_at, 0, None)
    hold = 1.25 + np.where(time >= hold_at, pedestal + slope * after, 0.0)
    return time, hold, sample


def test_droop_is_the_change_over_the_window():
    time, hold, sample = held_row(0.1e-3 / 1e-6)
    assert droop(time, hold, sample) == pytest.approx(0.1e-3 * 1.48, rel=0.01)


def test_droop_doubles_and_keeps_its_sign():
    time, hold, sample = held_row(0.1e-3 / 1e-6)
    _, faster, _ = held_row(0.2e-3 / 1e-6)
    _, falling, _ = held_row(-0.1e-3 / 1e-6)
    assert droop(time, faster, sample) / droop(time, hold, sample) == pytest.approx(2.0, rel=0.01)
    assert droop(time, falling, sample) == pytest.approx(-0.1e-3 * 1.48, rel=0.01)


def test_droop_leaves_out_the_pedestal_and_the_row_before():
    time, hold, sample = held_row(0.0, pedestal=2e-3)
    assert droop(time, hold, sample) == pytest.approx(0.0, abs=1e-9)


def test_droop_past_the_record_or_on_the_wrong_edge_fails():
    time, hold, sample = held_row(0.1e-3 / 1e-6, end=4e-6)
    with pytest.raises(RecordError):
        droop(time, hold, sample)
    time, hold, sample = held_row(0.1e-3 / 1e-6)
    with pytest.raises(RecordError):
        droop(time, hold, 1.8 - sample)
    with pytest.raises(RecordError):
        droop(time, hold, sample, window=10e-9)


def line(rows=9, slope=0.0625, intercept=0.1):
    charges = np.arange(rows, dtype=float)
    return charges, intercept + slope * charges


def test_straight_line_has_no_nonlinearity():
    charges, levels = line()
    assert inl_percent(charges, levels) == pytest.approx(0.0, abs=1e-9)


def test_centre_bump_gives_eight_ninths_of_it():
    charges, levels = line()
    bumped = levels.copy()
    bumped[4] += 2.5e-3
    assert inl_percent(charges, bumped) == pytest.approx(100 * (8 / 9) * 2.5e-3 / 0.5, rel=1e-6)
    bumped[4] += 2.5e-3
    assert inl_percent(charges, bumped) == pytest.approx(100 * (8 / 9) * 5e-3 / 0.5, rel=1e-6)


def test_larger_deviation_wins_in_either_order_and_sign():
    charges, levels = line()
    first = levels.copy()
    first[2] += 1e-3
    first[6] -= 3e-3
    second = levels.copy()
    second[2] -= 3e-3
    second[6] += 1e-3
    assert inl_percent(charges, first) == pytest.approx(inl_percent(charges[::-1], first[::-1]))
    assert inl_percent(charges, first) == pytest.approx(inl_percent(charges, second), rel=0.05)
    assert inl_percent(charges, first) > 100 * 2e-3 / 0.5


def test_falling_levels_give_the_same_nonlinearity():
    charges, levels = line()
    bumped = levels.copy()
    bumped[3] += 2e-3
    assert inl_percent(charges, bumped) == pytest.approx(inl_percent(charges, 2 * levels[0] - bumped))


def test_too_few_or_unmatched_levels_fail():
    with pytest.raises(RecordError):
        inl_percent([0, 1], [0.1, 0.2])
    with pytest.raises(RecordError):
        inl_percent([0, 1, 2], [0.1, 0.2])
    with pytest.raises(RecordError):
        inl_percent([0, 1, 2], [0.3, 0.3, 0.3])


def test_held_levels_reads_each_hold_phase():
    time = np.arange(0, 9 * 4e-6, STEP)
    phase = np.mod(time, 4e-6)
    sample = np.where(phase >= 3e-6, 0.0, 1.8)
    index = np.floor(time / 4e-6)
    bus = 0.2 + 0.05 * index + np.where(phase >= 3e-6, 0.0, 0.3)
    levels = held_levels(time, bus, sample)
    assert len(levels) == 9
    assert levels == pytest.approx(0.2 + 0.05 * np.arange(9), abs=1e-9)


def write(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    return str(path)


def test_record_is_read_by_column_name(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = read_record(path, ["v(b)"])
    assert list(columns["v(b)"]) == [2, 4]


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(str(tmp_path / "absent.dat"), ["v(a)"])


def test_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, "time v(a)\n0 1\n1e-9 x\n"), ["v(a)"])
    with pytest.raises(RecordError):
        read_record(write(tmp_path, "time v(a)\n0 1\n1e-9\n"), ["v(a)"])
    with pytest.raises(RecordError):
        read_record(write(tmp_path, "time v(a)\n0 1\n1e-9 nan\n"), ["v(a)"])


def test_missing_column_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, "time v(a)\n0 1\n1e-9 2\n"), ["v(b)"])
