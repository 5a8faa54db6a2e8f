"""Row transfer of the charge amplifier: settling with slewing, and the static gain error."""

import dataclasses
import math

from model.parameters import ParameterError

SETTLED_BAND = 512


def summing_capacitance(params):
    """Everything on the summing node but Cf: bitline, pixel and OTA input."""
    return params.c_bitline_f + params.c_pixel_f + params.c_input_f


def noise_gain(params):
    return (summing_capacitance(params) + params.c_feedback_f) / params.c_feedback_f


def specification_ratio(params):
    """(Cb + CD + Cf)/Cf, the capacitance ratio of the specification, which leaves out Cin."""
    return (params.c_bitline_f + params.c_pixel_f + params.c_feedback_f) / params.c_feedback_f


def effective_load(params):
    """C_L with Cf in series with the summing node across it, as the closed loop loads the output."""
    summing = summing_capacitance(params)
    return params.c_load_f + params.c_feedback_f * summing / (summing + params.c_feedback_f)


def unity_gain_frequency(params):
    """A w0 = gm/C_Leff, in rad/s."""
    return params.gm_s / effective_load(params)


def open_loop_pole(params):
    """w0 = gm/(A C_Leff), in rad/s."""
    return unity_gain_frequency(params) / params.gain


def time_constant(params):
    # kept as NG/(A w0) without the 1 + NG/A of the exact pole, since the
    # specification's known answers are worked in this form
    return noise_gain(params) / unity_gain_frequency(params)


def slew_rate(params):
    return params.slew_current_a / effective_load(params)


def pixel_charge(params):
    return params.swing_v * params.c_feedback_f


def input_step(params):
    """Summing node step as the word line opens.

    The output cannot move within the edge, so Cf reaches ground through C_L and
    the pixel's charge shares over the summing node and Cf in series with C_L.
    """
    series = params.c_feedback_f * params.c_load_f / (params.c_feedback_f + params.c_load_f)
    return pixel_charge(params) / (summing_capacitance(params) + series)


def settled_fraction(params):
    """Final output over the ideal Q/Cf: 1/(1 + NG/A)."""
    return 1 / (1 + noise_gain(params) / params.gain)


def final_value(params):
    return params.swing_v * settled_fraction(params)


@dataclasses.dataclass(frozen=True)
class Settling:
    time_constant: float
    slew_time: float
    linear_time: float
    slewed: bool

    @property
    def total(self):
        return self.slew_time + self.linear_time


def settle(swing, tau, rate=math.inf, band=SETTLED_BAND):
    """Time to swing/band of the final value, slewing at rate while the linear slope swing/tau would exceed it."""
    if swing / tau <= rate:
        return Settling(tau, 0.0, tau * math.log(band), False)

    # slew until the error left is rate * tau, where the exponential's own slope equals the rate
    slew_time = swing / rate - tau
    linear_time = tau * math.log(band * rate * tau / swing)
    return Settling(tau, slew_time, linear_time, True)


def settling(params, slewing=True):
    rate = slew_rate(params) if slewing else math.inf
    return settle(params.swing_v, time_constant(params), rate)


def row_time(params, slewing=True):
    """Word line to the last exit of the OTA output from its final value +/- swing/512, in s."""
    return settling(params, slewing).total


def breakdown(params, slewing=True):
    result = settling(params, slewing)
    return {
        "model_row_time_us": result.total * 1e6,
        "tau_ns": result.time_constant * 1e9,
        "slew_ns": result.slew_time * 1e9,
        "linear_ns": result.linear_time * 1e9,
        "slewed": int(result.slewed),
        "noise_gain": noise_gain(params),
        "specification_ratio": specification_ratio(params),
        "effective_load_pf": effective_load(params) * 1e12,
        "unity_gain_mrad_per_s": unity_gain_frequency(params) * 1e-6,
        "slew_rate_v_per_us": slew_rate(params) * 1e-6,
        "wanted_slope_v_per_us": params.swing_v / result.time_constant * 1e-6,
        "input_step_mv": input_step(params) * 1e3,
        "gain_error_pct": 100 * (1 - settled_fraction(params)),
    }


def specification_case(ratio, gain, pole_rad_s, base):
    """Parameters with Cin = 0, capacitance ratio (Cb + CD + Cf)/Cf, gain A and pole w0, the rest from base."""
    bitline = (ratio - 1) * base.c_feedback_f - base.c_pixel_f
    if bitline <= 0:
        raise ParameterError(f"a ratio of {ratio} leaves no room for the bitline beside the pixel's {base.c_pixel_f:.3g} F")
    case = dataclasses.replace(base, c_bitline_f=bitline, c_input_f=0.0, gain=gain)
    return dataclasses.replace(case, gm_s=gain * pole_rad_s * effective_load(case))
