"""Output noise of each device group at the trim code with the most noise, from the noise bench's ngspice noise1 densities."""

import os
import re
import sys

import numpy as np

from measure.waveform import RecordError, print_figures, read_table, select_columns

MOSFET = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__\w+$")
RESISTOR = re.compile(r"^onoise_r(?P<path>.*?)(?<!_1overf)(?<!_thermal)$")

# first matching prefix of the instance path below the channel
GROUPS = [
    ("input_pair", ("xota.xin",)),
    ("input_cascodes", ("xota.xic",)),
    ("gain_boost", ("xota.xbn", "xota.xbpa", "xota.xbpb", "xota.xbt", "xota.xcc")),
    ("folding_sources", ("xota.xsrc",)),
    ("cascodes", ("xota.xcp", "xota.xcn")),
    ("mirror_sinks", ("xota.xsk",)),
    ("ota_bias", ("xota.",)),
    ("trim_dac", ("xtrim.",)),
    ("reset_switch", ("xfeedback.",)),
    ("hold_switches", ("xhold.", "xref_hold.", "xkeeper.")),
    ("bus_buffer", ("xbus.",)),
    ("comparator", ("xcomparator.",)),
    ("logic_drivers", ("xbuf_", "xkeeper_")),
]


# a drawn leaf is simulated from its extraction, whose devices are numbered (x0, x1, ...),
# so its noise is one group with no split by device
EXTRACTED = re.compile(r"^x\d+(\.|$)")
EXTRACTED_OTA = re.compile(r"^xota\.x\d+(\.|$)")

# the bench places the amplifier (OTA, trim DAC and feedback block) beside the channel's back end
AMPLIFIER = "xamp."

# the trim DAC's only resistor is the filter on its gate bias; the core's other one is the OTA's
# one-square poly strap
DAC_FILTER = "xtrim."
STRAP = "res_generic_po"

CODES = (1, 16, 30)


def group_of(path, resistor=False):
    if path.startswith(AMPLIFIER):
        inner = path[len(AMPLIFIER):]
        if EXTRACTED.match(inner):
            return "dac_filter" if resistor and not inner.endswith(STRAP) else "core"
    elif path.startswith("xdut."):
        inner = path.split(".", 1)[1]
    else:
        return "bench"
    if resistor and inner.startswith(DAC_FILTER):
        return "dac_filter"
    if EXTRACTED_OTA.match(inner):
        return "ota"
    for group, prefixes in GROUPS:
        if inner.startswith(prefixes):
            return group
    return "other"


def device_columns(header):
    """Each device's column, with its instance path and whether it is a resistor."""
    devices = {}
    for name in header:
        match = MOSFET.match(name)
        if match:
            devices[name] = (match.group("path"), False)
            continue
        match = RESISTOR.match(name)
        if match:
            devices[name] = (match.group("path").lstrip("."), True)
    if not devices:
        raise RecordError("no device noise densities in the record")
    return devices


def group_noise(frequency, densities, devices):
    """Rms output noise of each group: the square root of its densities squared, integrated over frequency."""
    power = {}
    for column, (path, resistor) in devices.items():
        group = group_of(path, resistor)
        power[group] = power.get(group, 0.0) + float(np.trapezoid(densities[column] ** 2, frequency))
    return {group: np.sqrt(value) for group, value in power.items()}


def measure_record(path):
    header, data = read_table(path)
    devices = device_columns(header)
    columns = select_columns(path, header, data, list(devices), scale="frequency")
    return group_noise(columns["frequency"], columns, devices)


def total(groups):
    return float(np.sqrt(sum(value ** 2 for value in groups.values())))


def code_groups(folder, codes=CODES):
    """Groups of each code's record."""
    if not codes:
        raise RecordError("no trim codes to compare")
    return {code: measure_record(os.path.join(folder, f"noise_density_code{code}.dat")) for code in codes}


def worst_code(noise):
    """The code whose record holds the most noise, with its groups."""
    code = max(noise, key=lambda key: total(noise[key]))
    return code, noise[code]


def main():
    noise = code_groups(os.environ.get("SIGNOFF_DIR", "."))
    code, groups = worst_code(noise)
    # the filter's own resistor, at each code, since its noise is what the filter leaves
    filters = {f"noise_dac_filter_code{key}_mv": value.get("dac_filter", 0.0) * 1e3 for key, value in noise.items()}
    print_figures(noise_worst_code=code, **{f"noise_{group}_mv": value * 1e3 for group, value in sorted(groups.items())},
                  **filters)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"noise groups: {error}")
