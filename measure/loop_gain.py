"""Phase margin of the amplifier's loop, from the stability bench's voltage and current injections at the OTA's gate.

The loop gain follows Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability",
IEEE Circuits and Devices Magazine, January 2001."""

import os
import sys

import numpy as np

from measure.waveform import RecordError, print_figures, read_table

CONFIGURATIONS = ("reset_tracking", "reset_holding", "read_tracking", "read_holding")
CODES = (0, 16, 31)
VOLTAGE = "v(bitline)"
CURRENT = "i(vinject)"


def read_injection(path):
    """Frequency, bitline voltage and injection current of one run, each probe from its real and imaginary columns."""
    header, data = read_table(path)
    if header[0].lower() != "frequency":
        raise RecordError(f"{path}: first column is {header[0]}, not frequency")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency is not positive and increasing")
    probes = []
    for name in (VOLTAGE, CURRENT):
        columns = [index for index, label in enumerate(header) if label.lower() == name]
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise RecordError(f"{path}: {name} is not a pair of real and imaginary columns")
        probes.append(data[:, columns[0]] + 1j * data[:, columns[1]])
    return frequency, *probes


def read_pair(folder, configuration, code):
    """Frequency, then V1, I1 of the voltage injection and V2, I2 of the current injection."""
    stem = os.path.join(folder, f"stability_{configuration}_code{code}")
    frequency, voltage_1, current_1 = read_injection(stem + "_voltage.dat")
    current_frequency, voltage_2, current_2 = read_injection(stem + "_current.dat")
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-6, atol=0):
        raise RecordError(f"{stem}: the two injections differ in frequency")
    return frequency, voltage_1, current_1, voltage_2, current_2


def loop_gain(voltage_1, current_1, voltage_2, current_2):
    """Loop gain T, positive at low frequency for negative feedback."""
    return -1 / (1 - 1 / (2 * (current_1 * voltage_2 - voltage_1 * current_2) + voltage_1 + current_2))


def phase_margin(frequency, gain):
    """Margin in degrees and crossover in Hz where |T| first falls through 1."""
    if not np.all(np.isfinite(gain)):
        raise RecordError("the loop gain is not a number at every frequency")
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise RecordError("the loop gain never falls through unity")

    # straddling samples, linear in log frequency
    first = falls[0]
    fraction = magnitude[first] / (magnitude[first] - magnitude[first + 1])
    log_frequency = np.log10(frequency)
    crossover = 10 ** (log_frequency[first] + fraction * (log_frequency[first + 1] - log_frequency[first]))
    phase_at = phase[first] + fraction * (phase[first + 1] - phase[first])
    return 180 + phase_at, crossover


def lowest(margins, configurations):
    """Lowest margin over the given configurations and every code."""
    values = [value for (configuration, _), value in margins.items() if configuration in configurations]
    if not values:
        raise RecordError(f"no margins for {', '.join(configurations)}")
    return min(values)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    margins, crossovers = {}, {}
    for configuration in CONFIGURATIONS:
        for code in CODES:
            frequency, *runs = read_pair(folder, configuration, code)
            try:
                margins[configuration, code], crossovers[configuration, code] = phase_margin(frequency, loop_gain(*runs))
            except RecordError as error:
                raise RecordError(f"{configuration} code {code}: {error}") from None

    figures = {
        "pm_reset_deg": lowest(margins, ("reset_tracking", "reset_holding")),
        "pm_read_deg": lowest(margins, ("read_tracking", "read_holding")),
    }
    for configuration in CONFIGURATIONS:
        figures[f"pm_{configuration}_deg"] = lowest(margins, (configuration,))
    for (configuration, code), value in margins.items():
        figures[f"pm_{configuration}_code{code}_deg"] = value
        figures[f"crossover_{configuration}_code{code}_mhz"] = crossovers[configuration, code] / 1e6
    print_figures(**figures)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"loop gain: {error}")
