import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure.loop_gain import CODES, CONFIGURATIONS, loop_gain, lowest, phase_margin, read_pair
from measure.waveform import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the bench's sweep, 40 points a decade from 1 kHz to 10 GHz
FREQUENCY = np.logspace(3, 10, 281)
S = 2j * np.pi * FREQUENCY

# amplifier of gain -A behind Ro, loaded by the gate's R parallel C
GAIN = 500 / ((1 + S / (2 * np.pi * 10e3)) * (1 + S / (2 * np.pi * 20e6)))
RO = 10e3
ZIN = 1 / (1 / 10e3 + S * 0.5e-12)
LOADED = GAIN * ZIN / (RO + ZIN)

# The double injection cancels in the last digits where |T| is far below 1, so gains are compared
# only above 1e-3, which reaches well past the crossover.
COMPARED = np.abs(LOADED) > 1e-3


def injections(driving=RO, loaded=0.0):
    """V1, I1, V2, I2 with the break after `driving` of the output resistance and `loaded` of it beyond the break."""
    load = loaded + ZIN
    gain = GAIN * ZIN / load

    # voltage run: v_x - v_y = 1, I = v_y / load
    y = -1 / (1 + gain + driving / load)
    voltage_1, current_1 = 1 + y, y / load

    # current run: 1 A into x, v_x = v_y
    x = driving / (driving / load + 1 + gain)
    voltage_2, current_2 = x, x / load
    return voltage_1, current_1, voltage_2, current_2


def single_injection(voltage_1):
    return -voltage_1 / (voltage_1 - 1)


def relative_error(gain, expected=LOADED):
    return np.max(np.abs(gain / expected - 1)[COMPARED])


def test_double_injection_is_the_loaded_gain():
    assert relative_error(loop_gain(*injections())) < 1e-9


def test_single_injection_overstates_the_loaded_margin():
    voltage_1 = injections()[0]
    assert relative_error(single_injection(voltage_1), GAIN + RO / ZIN) < 1e-9
    double, _ = phase_margin(FREQUENCY, loop_gain(*injections()))
    single, _ = phase_margin(FREQUENCY, single_injection(voltage_1))
    assert single - double > 5


@pytest.mark.parametrize("driving", [0.0, RO / 3, 2 * RO / 3])
def test_moved_break_gives_the_same_gain(driving):
    moved = loop_gain(*injections(driving=driving, loaded=RO - driving))
    assert relative_error(moved) < 1e-9


def integrator(margin, crossover, scale=1.0):
    """w_u / (s (1 + s/p)) with the given margin at the given crossover, its gain times scale."""
    pole = 2 * np.pi * crossover / math.tan(math.radians(90 - margin))
    unity = scale * 2 * np.pi * crossover * math.hypot(1, 2 * np.pi * crossover / pole)
    return unity / (S * (1 + S / pole)), unity, pole


def exact(unity, pole):
    """Margin and crossover of w_u / (s (1 + s/p)), from |T| = 1 solved as a quadratic in w^2."""
    squared = pole ** 2 / 2 * (math.sqrt(1 + 4 * unity ** 2 / pole ** 2) - 1)
    angular = math.sqrt(squared)
    return 90 - math.degrees(math.atan(angular / pole)), angular / (2 * np.pi)


def test_known_margin_and_crossover():
    gain, unity, pole = integrator(60, 10e6)
    margin, crossover = phase_margin(FREQUENCY, gain)
    assert exact(unity, pole) == pytest.approx((60, 10e6))
    assert margin == pytest.approx(60, abs=0.2)
    assert crossover == pytest.approx(10e6, rel=0.01)


def test_twice_the_gain_crosses_later_with_less_margin():
    gain, _, _ = integrator(60, 10e6)
    doubled, unity, pole = integrator(60, 10e6, scale=2)
    margin, crossover = phase_margin(FREQUENCY, gain)
    doubled_margin, doubled_crossover = phase_margin(FREQUENCY, doubled)
    expected_margin, expected_crossover = exact(unity, pole)
    assert doubled_margin == pytest.approx(expected_margin, abs=0.2)
    assert doubled_crossover == pytest.approx(expected_crossover, rel=0.01)
    assert doubled_crossover > 1.5 * crossover
    assert doubled_margin < margin - 10


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(RecordError):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))
    with pytest.raises(RecordError):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 2.0 + 0j))


def test_lowest_is_picked_in_either_order_and_over_codes():
    first = {("reset_tracking", 0): 70.0, ("reset_holding", 0): 55.0, ("read_holding", 0): 40.0}
    second = {("reset_tracking", 0): 55.0, ("reset_holding", 0): 70.0, ("read_holding", 0): 40.0}
    reset = ("reset_tracking", "reset_holding")
    assert lowest(first, reset) == 55.0
    assert lowest(second, reset) == 55.0
    assert lowest({**first, ("reset_tracking", 31): 50.0}, reset) == 50.0
    assert lowest({**first, ("reset_holding", 16): 52.0}, ("reset_holding",)) == 52.0
    with pytest.raises(RecordError):
        lowest(first, ("read_tracking",))


HEADER = " frequency       v(bitline)      v(bitline)      i(vinject)      i(vinject)     \n"


def write_run(path, frequency, voltage, current, header=HEADER):
    rows = [f" {f:.8e} {v.real:.8e} {v.imag:.8e} {i.real:.8e} {i.imag:.8e} \n"
            for f, v, i in zip(frequency, voltage, current)]
    path.write_text(header + "".join(rows))


def write_pair(folder, configuration="reset_holding", code=31, frequency=FREQUENCY, runs=None):
    voltage_1, current_1, voltage_2, current_2 = injections() if runs is None else runs
    stem = folder / f"stability_{configuration}_code{code}"
    write_run(stem.with_name(stem.name + "_voltage.dat"), frequency, voltage_1, current_1)
    write_run(stem.with_name(stem.name + "_current.dat"), frequency, voltage_2, current_2)
    return stem


def test_records_give_the_loaded_margin(tmp_path):
    write_pair(tmp_path)
    frequency, *runs = read_pair(str(tmp_path), "reset_holding", 31)
    margin, crossover = phase_margin(frequency, loop_gain(*runs))
    expected, expected_crossover = phase_margin(FREQUENCY, LOADED)
    assert margin == pytest.approx(expected, abs=0.01)
    assert crossover == pytest.approx(expected_crossover, rel=1e-4)


def test_missing_record_fails(tmp_path):
    stem = write_pair(tmp_path)
    os.remove(f"{stem}_current.dat")
    with pytest.raises(RecordError):
        read_pair(str(tmp_path), "reset_holding", 31)
    with pytest.raises(RecordError):
        read_pair(str(tmp_path), "reset_holding", 16)


def test_garbled_value_fails(tmp_path):
    stem = write_pair(tmp_path)
    path = f"{stem}_voltage.dat"
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace("e", "x", 2)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        read_pair(str(tmp_path), "reset_holding", 31)


def test_missing_or_unpaired_column_fails(tmp_path):
    stem = write_pair(tmp_path)
    voltage_1, current_1, _, _ = injections()
    for header in [" frequency v(bitline) v(bitline) i(vinject) i(out)\n",
                   " frequency v(bitline) i(vinject) v(bitline) i(vinject)\n",
                   " time v(bitline) v(bitline) i(vinject) i(vinject)\n"]:
        write_run(stem.with_name(stem.name + "_voltage.dat"), FREQUENCY, voltage_1, current_1, header)
        with pytest.raises(RecordError):
            read_pair(str(tmp_path), "reset_holding", 31)


def test_pair_on_different_grids_fails(tmp_path):
    stem = write_pair(tmp_path)
    _, _, voltage_2, current_2 = injections()
    write_run(stem.with_name(stem.name + "_current.dat"), FREQUENCY * 1.01, voltage_2, current_2)
    with pytest.raises(RecordError):
        read_pair(str(tmp_path), "reset_holding", 31)
    write_run(stem.with_name(stem.name + "_current.dat"), FREQUENCY[:-1], voltage_2, current_2)
    with pytest.raises(RecordError):
        read_pair(str(tmp_path), "reset_holding", 31)


def run_measurement(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.loop_gain"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_program_prints_the_lowest_margins(tmp_path):
    for configuration in CONFIGURATIONS:
        for code in CODES:
            write_pair(tmp_path, configuration, code)
    # one weaker loop, read holding at code 16
    gain, _, _ = integrator(45, 10e6)
    write_pair(tmp_path, "read_holding", 16, runs=(gain / (1 + gain), -1 / (1 + gain) / ZIN, 0 * gain, 0 * gain))
    result = run_measurement(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    loaded, _ = phase_margin(FREQUENCY, LOADED)
    assert float(figures["pm_reset_deg"]) == pytest.approx(loaded, abs=0.01)
    assert float(figures["pm_read_deg"]) == pytest.approx(45, abs=0.2)
    assert float(figures["pm_read_holding_code16_deg"]) == pytest.approx(45, abs=0.2)
    assert float(figures["pm_read_tracking_deg"]) == pytest.approx(loaded, abs=0.01)
    assert float(figures["crossover_read_holding_code16_mhz"]) == pytest.approx(10, rel=0.01)


def test_program_fails_without_its_records(tmp_path):
    result = run_measurement(tmp_path)
    assert result.returncode != 0
    assert "loop gain" in result.stderr
