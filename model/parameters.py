"""Channel parameters for the model, read from a JSON file of SI figures."""

import dataclasses
import json
import math


class ParameterError(ValueError):
    pass


POSITIVE = (
    "c_bitline_f",
    "c_pixel_f",
    "c_feedback_f",
    "c_load_f",
    "gm_s",
    "gain",
    "slew_current_a",
    "swing_v",
    "temperature_k",
    "excess_noise",
    "trim_step_v",
    "clock_hz",
    "startup_s",
    "supply_v",
)
NON_NEGATIVE = (
    "c_input_f",
    "ota_offset_sigma_v",
    "comparator_offset_sigma_v",
    "switch_charge_sigma_v",
    "follower_sigma_v",
)
SIGNED = ("switch_charge_v", "mean_offset_v")

# the offset spread and the start-up come from mismatch and supply-ramp runs,
# which the row transfer does not need, so they may be left out until used
SPREAD = (
    "ota_offset_sigma_v",
    "comparator_offset_sigma_v",
    "switch_charge_v",
    "switch_charge_sigma_v",
    "follower_sigma_v",
    "startup_s",
)
REQUIRED = tuple(name for name in POSITIVE + NON_NEGATIVE + SIGNED if name not in SPREAD + ("mean_offset_v",))
OPTIONAL = SPREAD + ("gain_over_swing", "mean_offset_v", "corner")
SMALLEST_GAIN_TABLE = 3


@dataclasses.dataclass(frozen=True)
class Parameters:
    c_bitline_f: float
    c_pixel_f: float
    c_feedback_f: float
    c_input_f: float
    c_load_f: float
    gm_s: float
    gain: float
    slew_current_a: float
    swing_v: float
    temperature_k: float
    excess_noise: float
    trim_step_v: float
    clock_hz: float
    supply_v: float
    ota_offset_sigma_v: float = None
    comparator_offset_sigma_v: float = None
    switch_charge_v: float = None
    switch_charge_sigma_v: float = None
    follower_sigma_v: float = None
    startup_s: float = None
    gain_over_swing: tuple = ()
    mean_offset_v: float = 0.0
    corner: str = ""

    def __post_init__(self):
        for name in REQUIRED + SPREAD + ("mean_offset_v",):
            if name in SPREAD and getattr(self, name) is None:
                continue
            value = number(name, getattr(self, name))
            if name in POSITIVE and value <= 0:
                raise ParameterError(f"{name} must be above zero, not {value!r}")
            if name in NON_NEGATIVE and value < 0:
                raise ParameterError(f"{name} must not be negative, not {value!r}")
            object.__setattr__(self, name, value)
        if self.gain_over_swing != ():
            object.__setattr__(self, "gain_over_swing", gain_table(self.gain_over_swing))
        if not isinstance(self.corner, str):
            raise ParameterError(f"corner must be a string, not {self.corner!r}")


def need(params, names, purpose):
    missing = [name for name in names if getattr(params, name) is None]
    if missing:
        raise ParameterError(f"{purpose} needs {', '.join(missing)}")


def number(name, value):
    # bool is an int to Python, and true in a JSON file is a slip, not a 1
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value!r}")
    return float(value)


def gain_table(rows):
    """Pairs of (output above reset in V, gain in V/V), in rising voltage."""
    if rows is None or isinstance(rows, (str, bytes)):
        raise ParameterError(f"gain_over_swing must be a list of [voltage, gain] pairs, not {rows!r}")
    rows = list(rows)
    if len(rows) < SMALLEST_GAIN_TABLE:
        raise ParameterError(f"gain_over_swing needs {SMALLEST_GAIN_TABLE} points or more, it has {len(rows)}")
    table = []
    for index, row in enumerate(rows):
        if isinstance(row, (str, bytes)) or not hasattr(row, "__len__") or len(row) != 2:
            raise ParameterError(f"gain_over_swing[{index}] must be a [voltage, gain] pair, not {row!r}")
        voltage = number(f"gain_over_swing[{index}] voltage", row[0])
        gain = number(f"gain_over_swing[{index}] gain", row[1])
        if voltage < 0:
            raise ParameterError(f"gain_over_swing[{index}] voltage must not be negative, not {voltage!r}")
        if gain <= 0:
            raise ParameterError(f"gain_over_swing[{index}] gain must be above zero, not {gain!r}")
        table.append((voltage, gain))
    voltages = [voltage for voltage, _ in table]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise ParameterError("gain_over_swing voltages must rise from one point to the next")
    return tuple(table)


def from_mapping(figures, source="parameters"):
    if not isinstance(figures, dict):
        raise ParameterError(f"{source}: expected a JSON object of named figures")
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    unknown = sorted(set(figures) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ParameterError(f"{source}: unknown {', '.join(unknown)}")
    try:
        return Parameters(**figures)
    except ParameterError as error:
        raise ParameterError(f"{source}: {error}") from None


def load(path):
    try:
        with open(path) as handle:
            figures = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return from_mapping(figures, source=str(path))
