"""Residual column offset after the calibration search."""

import dataclasses
import math

import numpy as np

from model.parameters import SPREAD, need

TRIM_BITS = 5
TRIM_MIDDLE = 1 << (TRIM_BITS - 1)
TRIM_LARGEST = (1 << TRIM_BITS) - 1
SMALLEST_RUN = 1000


def held_above_reference(untrimmed, code, step):
    """Held level minus the reference in reset, for an untrimmed offset at the hold (code 16)."""
    # The held level rises with the code: a trim unit steered to fold_a takes current
    # from the reference side and pushes out up. The logic drops a bit on dec high
    # (held above ref_hold), which only converges with this sign.
    return untrimmed + (np.asarray(code) - TRIM_MIDDLE) * step


def search(untrimmed, step, comparator_offset=0.0):
    """Final trim code and cal_error of the successive-approximation search, MSB first from code 16."""
    untrimmed = np.asarray(untrimmed, dtype=float)
    comparator_offset = np.asarray(comparator_offset, dtype=float)
    code = np.full(np.broadcast(untrimmed, comparator_offset).shape, TRIM_MIDDLE)
    trial_bit = TRIM_MIDDLE
    while trial_bit:
        dec = held_above_reference(untrimmed, code, step) + comparator_offset > 0
        code = np.where(dec, code & ~trial_bit, code) | (trial_bit >> 1)
        trial_bit >>= 1
    cal_error = (code == 0) | (code == TRIM_LARGEST)
    if code.ndim == 0:
        return int(code), bool(cal_error)
    return code, cal_error


def residual(untrimmed, code, step, switch_charge, mean_offset=0.0):
    """Offset at the hold after release: the trimmed level plus the untrimmed release charge and other mean terms."""
    return held_above_reference(untrimmed, code, step) + switch_charge + mean_offset


def column(params, ota_offset=0.0, comparator_offset=0.0):
    """Code, cal_error and residual at the hold of one column with the mean release charge."""
    need(params, ["switch_charge_v"], "a column's residual offset")
    code, cal_error = search(ota_offset, params.trim_step_v, comparator_offset)
    offset = residual(ota_offset, code, params.trim_step_v, params.switch_charge_v, params.mean_offset_v)
    return code, cal_error, float(offset)


@dataclasses.dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def spread_of(values):
    values = np.asarray(values, dtype=float)
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)))


def expected_at_hold(params):
    """Spread at the hold from the comparator, the step's quantisation and the release charge.

    The search keeps the highest code whose level is not above the reference, so the
    trimmed level lies up to one step below it and its mean is half a step low.
    """
    need(params, SPREAD[:5], "the offset spread")
    step = params.trim_step_v
    mean = -step / 2 + params.switch_charge_v + params.mean_offset_v
    sigma = math.sqrt(params.comparator_offset_sigma_v**2 + step**2 / 12 + params.switch_charge_sigma_v**2)
    return Spread(mean, sigma)


def expected_at_bus(params):
    hold = expected_at_hold(params)
    return Spread(hold.mean, math.hypot(hold.sigma, params.follower_sigma_v))


@dataclasses.dataclass(frozen=True)
class Columns:
    untrimmed: np.ndarray
    codes: np.ndarray
    cal_error: np.ndarray
    hold: np.ndarray
    bus: np.ndarray

    @property
    def errors(self):
        return int(np.count_nonzero(self.cal_error))


def monte_carlo(params, columns=2000, seed=1):
    """Offsets of many columns, each with its own OTA, comparator, release charge and follower draws."""
    if columns < SMALLEST_RUN:
        raise ValueError(f"{columns} columns are too few for a spread, use {SMALLEST_RUN} or more")
    need(params, SPREAD[:5], "the offset spread")
    generator = np.random.default_rng(seed)
    ota = generator.normal(0.0, params.ota_offset_sigma_v, columns)
    comparator = generator.normal(0.0, params.comparator_offset_sigma_v, columns)
    switch_charge = generator.normal(params.switch_charge_v, params.switch_charge_sigma_v, columns)
    follower = generator.normal(0.0, params.follower_sigma_v, columns)

    codes, cal_error = search(ota, params.trim_step_v, comparator)
    hold = residual(ota, codes, params.trim_step_v, switch_charge, params.mean_offset_v)

    # the follower's common mean shift is left out, as every column has it
    return Columns(
        untrimmed=ota + switch_charge + params.mean_offset_v,
        codes=codes,
        cal_error=cal_error,
        hold=hold,
        bus=hold + follower,
    )
