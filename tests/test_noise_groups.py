import numpy as np
import pytest

from measure.noise_groups import code_groups, device_columns, group_of, measure_record, worst_code
from measure.waveform import RecordError, read_table

PAIR = "onoise.m.xdut.xota.xina.msky130_fd_pr__nfet_01v8_lvt"
SOURCE = "onoise.m.xdut.xota.xsrcb.msky130_fd_pr__pfet_01v8"
PAIR_FLICKER = PAIR + ".1overf"
BENCH_RESISTOR = "onoise_rvref"
BENCH_RESISTOR_THERMAL = "onoise_rvref_thermal"
BAND = 1e9 - 1e3


DAC_FILTER = "onoise_r.xdut.xtrim.xfilter.xsky130_fd_pr__res_xhigh_po_0p35.r0"


def record(tmp_path, pair=1e-8, source=2e-8, resistor=0.0, name="noise_density.dat", filter_resistor=0.0):
    frequency = np.logspace(3, 9, 121)
    header = ["frequency", "frequency", "inoise_spectrum", PAIR, PAIR_FLICKER, SOURCE, BENCH_RESISTOR, BENCH_RESISTOR_THERMAL,
              DAC_FILTER]
    rows = [[f, f, 0.0, pair, pair, source, resistor, resistor, filter_resistor] for f in frequency]
    path = tmp_path / name
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return str(path)


def test_flat_densities_integrate_over_the_band(tmp_path):
    noise = measure_record(record(tmp_path))
    assert noise["input_pair"] == pytest.approx(1e-8 * np.sqrt(BAND), rel=1e-6)
    assert noise["folding_sources"] == pytest.approx(2e-8 * np.sqrt(BAND), rel=1e-6)


def test_swapped_densities_swap_the_groups(tmp_path):
    first = measure_record(record(tmp_path, pair=1e-8, source=3e-8))
    second = measure_record(record(tmp_path, pair=3e-8, source=1e-8))
    assert first["input_pair"] == pytest.approx(second["folding_sources"])
    assert first["folding_sources"] == pytest.approx(second["input_pair"])
    assert first["input_pair"] < first["folding_sources"]


def test_twice_the_density_is_twice_the_noise(tmp_path):
    once = measure_record(record(tmp_path, pair=1e-8))
    twice = measure_record(record(tmp_path, pair=2e-8))
    assert twice["input_pair"] / once["input_pair"] == pytest.approx(2.0)


def test_parts_of_a_device_are_not_counted_again(tmp_path):
    devices = device_columns(read_table(record(tmp_path))[0])
    assert PAIR_FLICKER not in devices
    assert BENCH_RESISTOR_THERMAL not in devices
    assert set(devices) == {PAIR, SOURCE, BENCH_RESISTOR, DAC_FILTER}


def test_bench_resistors_are_their_own_group(tmp_path):
    noise = measure_record(record(tmp_path, resistor=1e-8))
    assert noise["bench"] == pytest.approx(1e-8 * np.sqrt(BAND), rel=1e-6)


def test_trim_dac_resistor_is_the_filter(tmp_path):
    noise = measure_record(record(tmp_path, filter_resistor=3e-8))
    assert noise["dac_filter"] == pytest.approx(3e-8 * np.sqrt(BAND), rel=1e-6)
    assert "trim_dac" not in noise
    assert group_of("xdut.xtrim.x7", resistor=False) == "trim_dac"


def codes(tmp_path, pairs):
    for code, pair in pairs.items():
        record(tmp_path, pair=pair, name=f"noise_density_code{code}.dat")
    return str(tmp_path)


@pytest.mark.parametrize("pairs, worst", [
    ({1: 3e-8, 16: 1e-8, 30: 2e-8}, 1),
    ({1: 1e-8, 16: 2e-8, 30: 3e-8}, 30),
    ({1: 2e-8, 16: 3e-8, 30: 1e-8}, 16),
])
def test_the_noisiest_code_is_reported(tmp_path, pairs, worst):
    code, noise = worst_code(code_groups(codes(tmp_path, pairs)))
    assert code == worst
    assert noise["input_pair"] == pytest.approx(pairs[worst] * np.sqrt(BAND), rel=1e-6)


def test_a_missing_code_fails(tmp_path):
    folder = codes(tmp_path, {1: 1e-8, 16: 1e-8})
    with pytest.raises(RecordError):
        code_groups(folder)
    with pytest.raises(RecordError):
        code_groups(folder, codes=())


@pytest.mark.parametrize("path, group", [
    ("xdut.xota.xina", "input_pair"),
    ("xdut.xota.xicb", "input_cascodes"),
    ("xdut.xota.xbpb", "gain_boost"),
    ("xdut.xota.xbp", "ota_bias"),
    ("xdut.xota.xsrca", "folding_sources"),
    ("xdut.xota.xcpb", "cascodes"),
    ("xdut.xota.xskb", "mirror_sinks"),
    ("xdut.xota.xtail", "ota_bias"),
    ("xdut.xota.x12", "ota"),
    ("xdut.xota.x12b", "ota_bias"),
    ("xdut.xota.x65.rsky130_fd_pr__res_generic_po", "ota"),
    ("xdut.xtrim.xsink4", "trim_dac"),
    ("xdut.xtrim.x7", "trim_dac"),
    ("xdut.xfeedback.xnsw", "reset_switch"),
    ("xdut.xkeeper.xnsw", "hold_switches"),
    ("xdut.xkeeper_delay.x3", "logic_drivers"),
    ("xdut.xbus.xfollow", "bus_buffer"),
    ("xamp.xota.xina", "input_pair"),
    ("xamp.xtrim.x7", "trim_dac"),
    ("xamp.x12", "core"),
    ("vref", "bench"),
])
def test_instances_fall_in_their_group(path, group):
    assert group_of(path) == group


@pytest.mark.parametrize("path, group", [
    ("xamp.x20.x0.rbody", "dac_filter"),
    ("xamp.x20.x0.rhead", "dac_filter"),
    ("xamp.x52.rsky130_fd_pr__res_generic_po", "core"),
    ("xdut.xtrim.xfilter.xsky130_fd_pr__res_xhigh_po_0p35.r0", "dac_filter"),
    ("rvref", "bench"),
])
def test_resistors_of_the_drawn_core(path, group):
    assert group_of(path, resistor=True) == group


def test_record_without_devices_fails(tmp_path):
    path = tmp_path / "noise_density.dat"
    path.write_text("frequency inoise_spectrum\n1e3 0\n1e4 0\n")
    with pytest.raises(RecordError):
        measure_record(str(path))


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError):
        measure_record(str(tmp_path / "absent.dat"))
    path = record(tmp_path)
    text = open(path).read().splitlines()
    text[5] = text[5].replace("e-08", "e-0x", 1)
    open(path, "w").write("\n".join(text) + "\n")
    with pytest.raises(RecordError):
        measure_record(path)
