"""Integral nonlinearity of the row transfer from the OTA's gain over the output swing."""

import dataclasses

import numpy as np

from model.parameters import ParameterError
from model.transfer import noise_gain, pixel_charge

CHARGES = 256
LARGEST_ITERATIONS = 100
CONVERGED = 1e-15


def gain_at(table, level):
    """Open-loop gain at the output level above reset, linear between the table's points."""
    voltages = [voltage for voltage, _ in table]
    gains = [gain for _, gain in table]
    return np.interp(level, voltages, gains)


def output_level(ideal, gain_noise, table):
    """Solves v = (Q/Cf)/(1 + NG/A(v)) for each ideal level Q/Cf."""
    ideal = np.asarray(ideal, dtype=float)
    level = ideal.copy()
    for _ in range(LARGEST_ITERATIONS):
        updated = ideal / (1 + gain_noise / gain_at(table, level))
        if np.max(np.abs(updated - level)) < CONVERGED:
            return updated
        level = updated
    raise ValueError("the output level did not converge, the gain table is too low for the noise gain")


def inl_percent(ideal, levels, swing):
    """Largest deviation from the least-squares line, as % of the swing."""
    ideal = np.asarray(ideal, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(ideal) != len(levels) or len(levels) < 3:
        raise ValueError("need three or more levels, one for each charge")
    slope, intercept = np.polyfit(ideal, levels, 1)
    deviation = levels - (intercept + slope * ideal)
    return 100 * float(np.max(np.abs(deviation))) / swing


@dataclasses.dataclass(frozen=True)
class Linearity:
    ideal: np.ndarray
    levels: np.ndarray
    inl_pct: float


def integral_nonlinearity(params, charges=CHARGES):
    table = params.gain_over_swing
    if not table:
        raise ParameterError("gain_over_swing is needed for the INL")
    if table[0][0] > 0 or table[-1][0] < params.swing_v:
        raise ParameterError(
            f"gain_over_swing covers {table[0][0]:.3g} to {table[-1][0]:.3g} V, "
            f"the swing needs 0 to {params.swing_v:.3g} V"
        )
    charge = np.linspace(0.0, pixel_charge(params), charges)
    ideal = charge / params.c_feedback_f
    levels = output_level(ideal, noise_gain(params), table)
    return Linearity(ideal, levels, inl_percent(ideal, levels, params.swing_v))
