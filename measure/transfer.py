"""Row transfer time: word line at 50% to the last exit of the hold node from final +/- swing/512."""

import os
import sys

import numpy as np

from measure.waveform import RecordError, crossings, midpoint, print_figures, read_record, value_at

SETTLED_BAND = 1 / 512
FINAL_BEFORE_HOLD = 10e-9
SMALLEST_SWING = 1e-3


def row_time(time, hold, word, sample):
    sample_falls = crossings(time, sample, midpoint(sample), -1)
    if len(sample_falls) == 0:
        raise RecordError("sample never falls")
    hold_instant = sample_falls[0]

    word_rises = crossings(time, word, midpoint(word), +1)
    word_rises = word_rises[word_rises < hold_instant]
    if len(word_rises) == 0:
        raise RecordError("word line never rises before the hold")
    word_instant = word_rises[-1]

    final_instant = hold_instant - FINAL_BEFORE_HOLD
    if final_instant <= word_instant:
        raise RecordError("hold comes before the row has started")
    initial = value_at(time, hold, word_instant)
    final = value_at(time, hold, final_instant)
    swing = final - initial
    if abs(swing) < SMALLEST_SWING:
        raise RecordError(f"swing of {swing:.3g} V is no row")
    band = abs(swing) * SETTLED_BAND

    window = (time >= word_instant) & (time <= final_instant)
    window_time = time[window]
    error = np.abs(hold[window] - final) - band
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        raise RecordError("hold never leaves the settled band")
    last = outside[-1]
    if last + 1 < len(window_time):
        fraction = error[last] / (error[last] - error[last + 1])
        exit_instant = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    else:
        exit_instant = window_time[last]
    return exit_instant - word_instant, swing


def main():
    record = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "transfer.dat")
    columns = read_record(record, ["v(xdut.xcore.hold)", "v(word)", "v(sample)"])
    settle, swing = row_time(columns["time"], columns["v(xdut.xcore.hold)"], columns["v(word)"], columns["v(sample)"])
    print_figures(row_time_us=settle * 1e6, swing_v=swing)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"transfer: {error}")
