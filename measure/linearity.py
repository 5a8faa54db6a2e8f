"""Integral nonlinearity: largest deviation of the held bus levels from their least-squares line."""

import os
import sys

import numpy as np

from measure.waveform import RecordError, crossings, midpoint, print_figures, read_record

ROWS = 9
SETTLE_AFTER_HOLD = 300e-9
GUARD_BEFORE_RELEASE = 20e-9


def held_levels(time, signal, sample):
    """Mean of signal over each hold phase (sample low), after the bus has settled."""
    threshold = midpoint(sample)
    falls = crossings(time, sample, threshold, -1)
    rises = crossings(time, sample, threshold, +1)
    levels = []
    for start in falls:
        later = rises[rises > start]
        stop = later[0] if len(later) else time[-1]
        window = (time >= start + SETTLE_AFTER_HOLD) & (time <= stop - GUARD_BEFORE_RELEASE)
        if np.count_nonzero(window) < 2:
            raise RecordError(f"hold phase at {start:.4g} s is too short to read")
        levels.append(float(np.mean(signal[window])))
    return np.array(levels)


def inl_percent(charges, levels):
    """Largest residual from the least-squares line, as % of the fitted span over the charges."""
    charges = np.asarray(charges, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(charges) != len(levels) or len(levels) < 3:
        raise RecordError("need three or more levels, one for each charge")
    slope, intercept = np.polyfit(charges, levels, 1)
    span = abs(slope) * (charges.max() - charges.min())
    if span < 1e-9:
        raise RecordError("levels do not move with charge")
    residual = levels - (intercept + slope * charges)
    return 100 * np.max(np.abs(residual)) / span


def main():
    record = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity.dat")
    columns = read_record(record, ["v(bus)", "v(xdut.xcore.hold)", "v(sample)"])
    time, sample = columns["time"], columns["v(sample)"]
    bus = held_levels(time, columns["v(bus)"], sample)
    hold = held_levels(time, columns["v(xdut.xcore.hold)"], sample)
    if len(bus) != ROWS:
        raise RecordError(f"{len(bus)} rows held, the bench writes {ROWS}")
    charges = np.arange(ROWS)
    print_figures(inl_pct=inl_percent(charges, bus), swing_v=hold[-1] - hold[0])


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"linearity: {error}")
