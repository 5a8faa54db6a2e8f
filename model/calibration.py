"""Calibration timing after power-up, over supply ramps."""

import dataclasses

from model.offset import TRIM_BITS, column
from model.parameters import need

SUPPLY_VALID = 0.95
SYNCHRONISER_CLOCKS = 2
WAIT_CLOCKS = 14
BYPASS_CLOCKS = 10
TRIAL_CLOCKS = 3
CALIBRATION_CLOCKS = SYNCHRONISER_CLOCKS + WAIT_CLOCKS + TRIM_BITS * TRIAL_CLOCKS
RAMPS = (1e-6, 1e-5, 1e-4, 1e-3, 1e-2)


@dataclasses.dataclass(frozen=True)
class Calibration:
    ramp: float
    supply_valid: float
    bias_ready: float
    first_trial: float
    done_after_valid: float
    bias_settled: bool
    code: int
    cal_error: bool
    residual: float

    @property
    def done(self):
        return self.supply_valid + self.done_after_valid


def bias_wait(params):
    """Time from the first clock of the wait until bias_fast opens the bypass of the DAC's bias filter."""
    return BYPASS_CLOCKS / params.clock_hz


def calibrate(params, ramp):
    """Times from the start of a linear supply ramp of the given length, and one column's search."""
    if not ramp > 0:
        raise ValueError(f"a supply ramp of {ramp!r} s is no ramp")
    need(params, ["startup_s"], "the calibration timing")
    period = 1 / params.clock_hz
    supply_valid = SUPPLY_VALID * ramp

    # pwr_ok is asynchronous, so the first clock edge can come up to a period
    # after it; the times take that late case
    first_trial = supply_valid + (SYNCHRONISER_CLOCKS + WAIT_CLOCKS) * period

    # the bias must be ready before the bypass opens, with the synchroniser's
    # clocks kept as margin
    bias_settled = params.startup_s <= bias_wait(params)

    code, cal_error, residual = column(params)
    return Calibration(
        ramp=ramp,
        supply_valid=supply_valid,
        bias_ready=supply_valid + params.startup_s,
        first_trial=first_trial,
        done_after_valid=CALIBRATION_CLOCKS * period,
        bias_settled=bias_settled,
        code=code,
        cal_error=cal_error,
        residual=residual,
    )


def sweep(params, ramps=RAMPS):
    return [calibrate(params, ramp) for ramp in ramps]
