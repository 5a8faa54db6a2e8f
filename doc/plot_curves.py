"""Draws the datasheet's curves from one signoff output folder of the channel benches."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.linearity import ROWS, held_levels
from measure.noise_groups import CODES
from measure.transfer import SETTLED_BAND, hold_instant, row_time
from measure.waveform import RecordError, crossings, midpoint, read_record, read_table, value_at
from model.block_runs import read_figures
from model.parameters import ParameterError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SOURCE = "schematic channel with the extracted core cell"


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def settling(run, out):
    figure, (whole, error) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner in CORNERS:
        columns = read_record(run / "spec" / "transfer" / corner / "transfer.dat", ["v(bus)", "v(word)", "v(sample)"])
        time, bus, word, sample = columns["time"], columns["v(bus)"], columns["v(word)"], columns["v(sample)"]
        settle, swing = row_time(time, bus, word, sample)
        start = crossings(time, word, midpoint(word), +1)
        start = start[start < hold_instant(time, sample)][-1]
        final = value_at(time, bus, hold_instant(time, sample) - 10e-9)
        window = (time >= start - 0.2e-6) & (time <= start + 3e-6)
        shifted = (time[window] - start) * 1e6
        label = f"{corner}, {settle * 1e6:.2f} us"
        whole.plot(shifted, bus[window], linewidth=0.9, label=label)
        error.plot(shifted, (bus[window] - final) * 1e3, linewidth=0.9)
    band = 0.5 * SETTLED_BAND * 1e3
    error.axhspan(-band, band, color="0.85")
    error.axvline(2.0, color="tab:red", linewidth=0.8, linestyle="--")
    error.set_ylim(-8 * band, 8 * band)
    error.set_ylabel("bus - final, mV")
    error.set_xlabel("time from the word line, us")
    whole.set_ylabel("bus, V")
    whole.legend(fontsize=8)
    save(figure, out / "settling.png", f"Row settling at the four corners, 0.5 V swing\n(transfer bench, {SOURCE})")


def linearity(run, out):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        columns = read_record(run / "spec" / "linearity" / corner / "linearity.dat", ["v(bus)", "v(sample)"])
        levels = held_levels(columns["time"], columns["v(bus)"], columns["v(sample)"])
        if len(levels) != ROWS:
            raise RecordError(f"{corner}: {len(levels)} rows held, the bench writes {ROWS}")
        charges = np.arange(ROWS)
        slope, intercept = np.polyfit(charges, levels, 1)
        span = abs(slope) * (charges.max() - charges.min())
        deviation = 100 * (levels - (intercept + slope * charges)) / span
        axis.plot(charges / (ROWS - 1), deviation, marker="o", markersize=3, linewidth=0.9, label=corner)
    axis.set_xlabel("charge, share of full scale")
    axis.set_ylabel("deviation, % of swing")
    axis.legend(fontsize=8)
    save(figure, out / "inl.png", f"Bus level against the least-squares line\n(linearity bench, {SOURCE})")


def noise(run, out):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        # the noise row is run at 105 C, so its folders carry the temperature;
        # each corner is drawn at the trim code with the most noise
        spectra = {}
        for code in CODES:
            path = run / "spec" / "noise" / f"{corner}_temp_105" / f"noise_density_code{code}.dat"
            header, data = read_table(path)
            names = [name.lower() for name in header]
            if "frequency" not in names or "onoise_spectrum" not in names:
                raise RecordError(f"{path}: no frequency or onoise_spectrum column")
            frequency = data[:, names.index("frequency")]
            density = data[:, names.index("onoise_spectrum")]
            spectra[code] = (np.trapezoid(density ** 2, frequency), frequency, density)
        code = max(spectra, key=lambda key: spectra[key][0])
        _, frequency, density = spectra[code]
        axis.loglog(frequency, density * 1e9, linewidth=0.9, label=f"{corner} at 105 C, code {code}")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("output density, nV/rtHz")
    axis.legend(fontsize=8)
    save(figure, out / "noise_density.png", f"Output noise density at the bus, .noise estimate\n(noise bench, {SOURCE})")


def offsets(run, out):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for index, corner in enumerate(CORNERS):
        logs = sorted(run.glob(f"spec/calibration/{corner}_sample_*/run.log"))
        if not logs:
            raise RecordError(f"{run}: no calibration samples at {corner}")
        figures = [read_figures(log, ["offset_mv", "offset_untrimmed_mv"]) for log in logs]
        before = [entry["offset_untrimmed_mv"] for entry in figures]
        after = [entry["offset_mv"] for entry in figures]
        spread = np.linspace(-0.15, 0.15, len(logs))
        axis.plot(index - 0.2 + spread * 0.5, before, "o", markersize=3, color="tab:gray",
                  label="before calibration" if index == 0 else None)
        axis.plot(index + 0.2 + spread * 0.5, after, "o", markersize=3, color="tab:blue",
                  label="after calibration" if index == 0 else None)
    for limit in (-10, 10):
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("held level - vref, mV")
    axis.legend(fontsize=8)
    save(figure, out / "offset.png", f"Column offset of each mismatch sample\n(calibration bench, 20 samples at each corner, {SOURCE})")


def main(run, out):
    run, out = Path(run), Path(out)
    for draw in (settling, linearity, noise, offsets):
        draw(run, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py SIGNOFF_OUTPUT DOC")
    try:
        main(*sys.argv[1:])
    except (RecordError, ParameterError, OSError, IndexError) as error:
        sys.exit(f"plot_curves: {error}")
