"""Plots the whole-channel run at typical: calibration trials, then a dark, a full-scale and a second dark row."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.waveform import read_record

TRIM_BITS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


def main(record, picture):
    columns = read_record(record, [
        "v(vdd)", "v(bus)", "v(xdut.out)", "v(xdut.xcore.hold)", "v(xdut.xcore.ref_hold)",
        "v(word)", "v(rst)", "v(sample)", "v(cmp_clk)", "v(dec)", "v(cal_done)", "v(bias_fast)", *TRIM_BITS,
    ])
    time = columns["time"] * 1e6
    supply = columns["v(vdd)"].max()
    code = sum((columns[bit] > supply / 2) * 2 ** (4 - index) for index, bit in enumerate(TRIM_BITS))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(9, 8), height_ratios=[3, 2, 2, 1.2])
    axes[0].plot(time, columns["v(xdut.out)"], label="out", linewidth=0.8)
    axes[0].plot(time, columns["v(xdut.xcore.hold)"], label="hold", linewidth=0.8)
    axes[0].plot(time, columns["v(bus)"], label="bus", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=8)

    difference = (columns["v(xdut.xcore.hold)"] - columns["v(xdut.xcore.ref_hold)"]) * 1e3
    axes[1].plot(time, difference, linewidth=0.8, color="tab:purple")
    axes[1].set_ylim(-60, 60)
    axes[1].set_ylabel("hold - ref_hold, mV")

    for offset, name in enumerate(["bias_fast", "rst", "sample", "cmp_clk", "dec", "word", "cal_done"]):
        axes[2].plot(time, columns[f"v({name})"] / supply * 0.8 + 1.1 * offset, linewidth=0.8)
        axes[2].text(time[-1], 1.1 * offset + 0.3, f" {name}", fontsize=8, va="center")
    axes[2].set_yticks([])

    axes[3].step(time, code, where="post", linewidth=0.8, color="black")
    axes[3].set_ylabel("trim code")
    axes[3].set_xlabel("time, us")
    figure.suptitle("Jalcar channel at tt (schematic channel with the extracted core cell; signoff sim channel --corner tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
