"""reStructuredText sections of the model's long runs, for the documents."""

import tomllib
from pathlib import Path

from model import calibration, linearity, offset
from model.transfer import noise_gain

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "jalcar.limits.toml"


def limit(name):
    """Lower and upper limit of a locked specification row, in the row's own unit."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"{LIMITS}: cannot read the limits ({error})") from None
    for row in rows:
        if row.get("name") == name:
            return row.get("min"), row.get("max")
    raise ValueError(f"{LIMITS}: no row {name}")


def title(text):
    return [text, "-" * len(text), ""]


def source(command, path, params):
    corner = f"corner {params.corner}" if params.corner else "no corner given"
    return [
        f"Figures from the Python model (``{command}``), with the parameters of {path} ({corner}).",
        "",
    ]


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    lines.append("")
    return lines


def figure(value, digits=4):
    return f"{value:.{digits}g}"


def millivolts(value):
    return f"{value * 1e3:.3f}"


def inl_record(params, path, command, charges=linearity.CHARGES):
    result = linearity.integral_nonlinearity(params, charges)
    _, highest = limit("inl")
    table_gain = [gain for _, gain in params.gain_over_swing]
    gain_error_bottom = 100 * (1 - result.levels[1] / result.ideal[1])
    gain_error_top = 100 * (1 - result.levels[-1] / result.ideal[-1])

    lines = title("Integral nonlinearity (model)") + source(command, path, params)
    lines += table(
        ["Figure", "Model", "Limit"],
        [
            [f"INL over {charges} charges from 0 to {figure(params.swing_v)} V", f"{figure(result.inl_pct, 3)} %", f"{figure(highest)} %"],
            ["gain error at the first charge above reset", f"{figure(gain_error_bottom, 4)} %", ""],
            ["gain error at the top of the swing", f"{figure(gain_error_top, 4)} %", ""],
            ["open-loop gain over the table", f"{min(table_gain):.0f} to {max(table_gain):.0f}", ""],
            ["noise gain", figure(noise_gain(params)), ""],
        ],
        [50, 25, 25],
    )
    if result.inl_pct <= highest:
        lines.append(f"The INL is inside its {figure(highest)} % limit.")
    else:
        lines.append(f"The INL of {figure(result.inl_pct, 3)} % misses its {figure(highest)} % limit.")
    return "\n".join(lines) + "\n"


def offset_record(params, path, command, columns, seed):
    run = offset.monte_carlo(params, columns, seed)
    hold = offset.spread_of(run.hold)
    bus = offset.spread_of(run.bus)
    untrimmed = offset.spread_of(run.untrimmed)
    expected_hold = offset.expected_at_hold(params)
    expected_bus = offset.expected_at_bus(params)
    lowest, highest = limit("offset")

    lines = title("Residual column offset (model)") + source(command, path, params)
    lines += table(
        ["Figure (mV)", "Residual at the hold", "Residual at the bus", "Untrimmed at the hold"],
        [
            ["mean", millivolts(hold.mean), millivolts(bus.mean), millivolts(untrimmed.mean)],
            ["sigma", millivolts(hold.sigma), millivolts(bus.sigma), millivolts(untrimmed.sigma)],
            ["mean - 3 sigma", millivolts(hold.low), millivolts(bus.low), millivolts(untrimmed.low)],
            ["mean + 3 sigma", millivolts(hold.high), millivolts(bus.high), millivolts(untrimmed.high)],
            ["mean, analytic", millivolts(expected_hold.mean), millivolts(expected_bus.mean), ""],
            ["sigma, analytic", millivolts(expected_hold.sigma), millivolts(expected_bus.sigma), ""],
        ],
        [28, 24, 24, 24],
    )
    lines += table(
        ["Search", "Model"],
        [
            ["columns", str(columns)],
            ["seed", str(seed)],
            ["columns with cal_error (code 0 or 31)", str(run.errors)],
            ["trim codes", f"{int(run.codes.min())} to {int(run.codes.max())}"],
            ["trim step", f"{millivolts(params.trim_step_v)} mV"],
        ],
        [60, 40],
    )
    lines.append(
        "The follower's mean shift is common to every column and is left out of the bus figures. "
        "The analytic mean includes half a trim step below the reference, because the search keeps "
        "the highest code whose held level is not above it."
    )
    lines.append("")
    if run.errors:
        lines.append(f"{run.errors} of {columns} columns ended at code 0 or 31 and raised cal_error.")
    else:
        lines.append("No column raised cal_error.")
    lines.append("")
    band = f"{figure(lowest)} to {figure(highest)} mV"
    if lowest <= hold.low * 1e3 and hold.high * 1e3 <= highest:
        lines.append(f"Mean and 3 sigma at the hold are inside the limit of {band}.")
    else:
        lines.append(f"Mean and 3 sigma at the hold miss the limit of {band}.")
    return "\n".join(lines) + "\n"


def microseconds(value):
    return f"{value * 1e6:.2f}"


def calibration_record(params, path, command):
    runs = calibration.sweep(params)
    _, highest = limit("calibration_time")
    first = runs[0]

    lines = title("Calibration after power-up (model)") + source(command, path, params)
    lines.append(
        f"Each supply ramps linearly to {figure(params.supply_v)} V, is valid at "
        f"{figure(100 * calibration.SUPPLY_VALID)} % (pwr_ok), and the bias is ready {microseconds(params.startup_s)} us later. "
        f"Times are in us from the ramp's start, with the first clock edge a whole period after supply valid."
    )
    lines.append("")
    lines += table(
        ["Ramp", "Supply valid", "Bias ready", "First trial", "cal_done", "cal_done after supply valid", "Bias ready before the first trial"],
        [
            [
                microseconds(run.ramp),
                microseconds(run.supply_valid),
                microseconds(run.bias_ready),
                microseconds(run.first_trial),
                microseconds(run.done),
                microseconds(run.done_after_valid),
                "yes" if run.bias_settled else "no",
            ]
            for run in runs
        ],
        [12, 14, 14, 14, 14, 16, 16],
    )
    lines += table(
        ["Column without mismatch", "Model"],
        [
            ["trim code", str(first.code)],
            ["cal_error", "high" if first.cal_error else "low"],
            ["residual offset at the hold", f"{millivolts(first.residual)} mV"],
            ["bias wait with the filter bypassed", f"{microseconds(calibration.bias_wait(params))} us"],
        ],
        [60, 40],
    )

    late = [run for run in runs if run.done_after_valid * 1e6 > highest]
    unsettled = [run for run in runs if not run.bias_settled]
    if late:
        lines.append(f"cal_done comes {microseconds(first.done_after_valid)} us after supply valid and misses the {figure(highest)} us limit.")
    else:
        lines.append(f"cal_done comes {microseconds(first.done_after_valid)} us after supply valid, inside the {figure(highest)} us limit.")
    lines.append("")
    if unsettled:
        lines.append(
            f"The bias start-up of {microseconds(params.startup_s)} us is longer than the "
            f"{microseconds(calibration.bias_wait(params))} us for which the logic bypasses the DAC's bias filter, "
            f"so the first trial decides on an unsettled bias."
        )
        lines.append("")
    if first.cal_error:
        lines.append("The mean column ends at code 0 or 31 and raises cal_error.")
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"
