"""Model bench: OTA parameters from short runs in the channel core, the model's row time, and the transistor transfer."""

import json
import math
import os
import re
import subprocess
import sys

from measure.transfer import row_time
from measure.waveform import RecordError, print_figures, read_record

BOLTZMANN = 1.380649e-23
PHOTODIODE_F = 20e-15
SWING_V = 0.5
CLOCK_HZ = 5e6
GAIN_LEVELS = ("0.75", "0.875", "1.0", "1.125", "1.25")
RESET_LEVEL_V = 0.75
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
CHANNEL_INCLUDE = ".include $ROOT/cells/channel.spice"


class BenchError(Exception):
    pass


def read_figures(text, names):
    """The figures that a deck echoed as 'name = number', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def configured_deck(deck_path, root, header, netlist, channel_top):
    """The project's deck with signoff's models and cells in place of the channel's own includes."""
    with open(deck_path) as deck:
        text = deck.read()
    if CHANNEL_INCLUDE not in text:
        raise BenchError(f"{deck_path} does not include the channel")
    cells = f".include {header}\n.include {netlist}\n.include {channel_top}"
    return text.replace(CHANNEL_INCLUDE, cells).replace("$ROOT", root)


def channel_without_includes(root, target):
    # the leaves and kit cells come from signoff's netlist, so the channel's own includes go
    with open(os.path.join(root, "cells", "channel.spice")) as channel:
        lines = [line for line in channel if not line.lower().startswith(".include")]
    with open(target, "w") as out:
        out.writelines(lines)


def simulate(name, text, run_dir):
    deck = os.path.join(run_dir, name + ".spice")
    with open(deck, "w") as out:
        out.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported on {name}: {line.strip()}")
    return result.stdout


def parameters(ota, noise, temperature_c, supply_v):
    """Model parameters from the block runs, in the model's keys and SI units."""
    gm = ota["gm_s"]
    if gm <= 0:
        raise BenchError(f"transconductance of {gm} S is not positive")
    c_feedback = ota["c_feedback_f"]
    temperature_k = temperature_c + 273.15
    gains = [[float(level) - RESET_LEVEL_V, ota["gm_at_" + level] / ota["conductance_at_" + level]]
             for level in GAIN_LEVELS]
    if min(gain for _, gain in gains) <= 1:
        raise BenchError("open-loop gain of 1 or less over the swing")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "c_bitline_f": ota["c_summing_f"] - c_feedback - PHOTODIODE_F,
        "c_pixel_f": PHOTODIODE_F,
        "c_feedback_f": c_feedback,
        "c_input_f": ota["c_input_f"],
        "c_load_f": ota["c_output_f"] - c_feedback,
        "gm_s": gm,
        "gain": gains[0][1],
        "gain_over_swing": gains,
        "slew_current_a": ota["slew_current_a"],
        "swing_v": SWING_V,
        "temperature_k": temperature_k,
        "excess_noise": noise["input_noise_v_per_rthz"] ** 2 * gm / (4 * BOLTZMANN * temperature_k),
        "trim_step_v": abs(ota["next_code_current_a"] - ota["offset_current_a"]) / gm,
        "clock_hz": CLOCK_HZ,
        "supply_v": supply_v,
    }


def main():
    root = os.getcwd()
    run_dir = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    channel_top = os.path.join(run_dir, "channel_top.spice")
    channel_without_includes(root, channel_top)

    def run(name, deck):
        text = configured_deck(os.path.join(root, "benches", deck), root, header, netlist, channel_top)
        return simulate(name, text, run_dir)

    ota_names = ["offset_current_a", "next_code_current_a", "gm_s", "c_input_f", "c_summing_f", "c_feedback_f",
                 "c_output_f", "slew_current_a"]
    ota_names += [name + level for level in GAIN_LEVELS for name in ("gm_at_", "conductance_at_")]
    ota = read_figures(run("model_ota", "model_ota.spice"), ota_names)
    noise = read_figures(run("model_noise", "model_noise.spice"), ["input_noise_v_per_rthz"])
    values = parameters(ota, noise, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    with open(os.path.join(run_dir, "model_parameters.json"), "w") as out:
        json.dump(values, out, indent=1)

    from model import parameters as model_parameters, transfer as model_transfer
    model_time = model_transfer.row_time(model_parameters.load(os.path.join(run_dir, "model_parameters.json")))

    run("transfer", "transfer.spice")
    columns = read_record(os.path.join(run_dir, "transfer.dat"), ["v(bus)", "v(word)", "v(sample)"])
    transistor_time, _ = row_time(columns["time"], columns["v(bus)"], columns["v(word)"], columns["v(sample)"])

    print_figures(
        transfer_error_pct=100 * abs(model_time - transistor_time) / transistor_time,
        model_row_time_us=model_time * 1e6,
        transistor_row_time_us=transistor_time * 1e6,
        gm_us=values["gm_s"] * 1e6,
        gain_db=20 * math.log10(values["gain"]),
        slew_current_ua=values["slew_current_a"] * 1e6,
        c_load_pf=values["c_load_f"] * 1e12,
        c_input_ff=values["c_input_f"] * 1e15,
        excess_noise=values["excess_noise"],
        trim_step_mv=values["trim_step_v"] * 1e3,
        ota_offset_mv=ota["offset_current_a"] / values["gm_s"] * 1e3,
    )


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RecordError, KeyError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
