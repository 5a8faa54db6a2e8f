"""Row transfer time: word line at 50% to the last exit of the bus from final +/- swing/512; the drift of the held level
before the hold, and its droop through the converter's window after it."""

import os
import sys

import numpy as np

from measure.waveform import RecordError, crossings, midpoint, print_figures, read_record, value_at

SETTLED_BAND = 1 / 512
FINAL_BEFORE_HOLD = 10e-9
SMALLEST_SWING = 1e-3
DRIFT_SPAN = 1e-6
CONVERTER_WINDOW = 1.5e-6
HOLD_SETTLE = 20e-9


def hold_instant(time, sample):
    sample_falls = crossings(time, sample, midpoint(sample), -1)
    if len(sample_falls) == 0:
        raise RecordError("sample never falls")
    return sample_falls[0]


def row_time(time, output, word, sample):
    held_at = hold_instant(time, sample)

    word_rises = crossings(time, word, midpoint(word), +1)
    word_rises = word_rises[word_rises < held_at]
    if len(word_rises) == 0:
        raise RecordError("word line never rises before the hold")
    word_instant = word_rises[-1]

    final_instant = held_at - FINAL_BEFORE_HOLD
    if final_instant <= word_instant:
        raise RecordError("hold comes before the row has started")
    initial = value_at(time, output, word_instant)
    final = value_at(time, output, final_instant)
    swing = final - initial
    if abs(swing) < SMALLEST_SWING:
        raise RecordError(f"swing of {swing:.3g} V is no row")
    band = abs(swing) * SETTLED_BAND

    window = (time >= word_instant) & (time <= final_instant)
    window_time = time[window]
    error = np.abs(output[window] - final) - band
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        raise RecordError("the output never leaves the settled band")
    last = outside[-1]
    if last + 1 < len(window_time):
        fraction = error[last] / (error[last] - error[last + 1])
        exit_instant = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    else:
        exit_instant = window_time[last]
    return exit_instant - word_instant, swing


def drift(time, held, sample, span=DRIFT_SPAN):
    """Least-squares slope of the held level over the span that ends just before the hold, in V/s."""
    end = hold_instant(time, sample) - FINAL_BEFORE_HOLD
    start = end - span
    if start < time[0]:
        raise RecordError(f"the drift window starts at {start:.4g} s, before the record")
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise RecordError("fewer than ten samples in the drift window")
    slope, _ = np.polyfit(time[window], held[window], 1)
    return slope


def droop(time, held, sample, window=CONVERTER_WINDOW):
    """Change of the held level from just after the hold opens to the end of the converter's window, in V."""
    opened = hold_instant(time, sample)
    if window <= HOLD_SETTLE:
        raise RecordError(f"a window of {window:.4g} s ends before the hold has settled")
    return value_at(time, held, opened + window) - value_at(time, held, opened + HOLD_SETTLE)


def main():
    record = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "transfer.dat")
    columns = read_record(record, ["v(bus)", "v(xdut.xcore.hold)", "v(word)", "v(sample)"])
    time, word, sample = columns["time"], columns["v(word)"], columns["v(sample)"]
    bus, hold = columns["v(bus)"], columns["v(xdut.xcore.hold)"]
    settle, bus_swing = row_time(time, bus, word, sample)
    hold_settle, swing = row_time(time, hold, word, sample)
    print_figures(
        row_time_us=settle * 1e6,
        swing_v=swing,
        bus_swing_v=bus_swing,
        hold_row_time_us=hold_settle * 1e6,
        drift_mv_per_us=drift(time, hold, sample) * 1e3 / 1e6,
        droop_mv=droop(time, hold, sample) * 1e3,
    )


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"transfer: {error}")
