import pytest

from measure.release_robustness import SHIFTED, figure, perturb, scale_coupling, shift_length

LVT = "sky130_fd_pr__nfet_01v8_lvt"

BLOCK = f"""* extracted
.subckt other inn rst out
X0 out rst inn vref {LVT} w=2.4 l=0.15
C0 inn rst 1e-16
.ends
.subckt feedback vdd vss rst inn out vref
X0 out rst inn vref {LVT} w=2.4 l=0.15
X1 inn rst_b inn vref {LVT} w=1.03 l=0.225
X2 rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 out vref inn vref {LVT} w=1 l=0.15
C0 inn rst 68e-18
C1 rst_b__2 inn 54e-18
C2 inn out 5e-16
C3 rst vss 2e-15
.ends
"""


def lines_of(text, start):
    return [line for line in text.split("\n") if line.startswith(start)]


def test_switch_and_dummy_take_the_shifted_model():
    assert shift_length(f"X0 out rst inn vref {LVT} w=2.4 l=0.15").split()[5] == SHIFTED
    assert shift_length(f"X1 inn rst_b__3 inn vref {LVT} w=1.03 l=0.225").split()[5] == SHIFTED


def test_other_devices_keep_their_model():
    driver = "X2 rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    other_gate = f"X3 out vref inn vref {LVT} w=1 l=0.15"
    assert shift_length(driver) == driver
    assert shift_length(other_gate) == other_gate


@pytest.mark.parametrize("line, value", [
    ("C0 inn rst 68e-18", 68e-18 * 1.1),
    ("C1 rst_b__2 inn 54e-18", 54e-18 * 1.1),
])
def test_couplings_onto_inn_scale_in_either_order(line, value):
    assert float(scale_coupling(line, 1.1).split()[3]) == pytest.approx(value)


@pytest.mark.parametrize("line", ["C2 inn out 5e-16", "C3 rst vss 2e-15", "R0 inn rst 10"])
def test_other_capacitors_stay(line):
    assert scale_coupling(line, 0.9) == line


def test_only_the_feedback_block_changes():
    text = perturb(BLOCK, {"coupling": 0.9}, "")
    first, second = text.split(".subckt feedback")
    assert "C0 inn rst 1e-16" in first
    assert float(lines_of(second, "C0")[0].split()[3]) == pytest.approx(68e-18 * 0.9)
    assert float(lines_of(second, "C1")[0].split()[3]) == pytest.approx(54e-18 * 0.9)
    assert lines_of(second, "C2") == ["C2 inn out 5e-16"]


def test_a_netlist_without_the_block_fails():
    with pytest.raises(StopIteration):
        perturb(BLOCK.replace("feedback", "other_block"), {"coupling": 1.1}, "")


@pytest.mark.parametrize("text, value", [
    ("reset_injection_mv = -0.52\n", -0.52),
    ("reset_injection_mv = 0.1\nreset_injection_mv = 0.489\n", 0.489),
    ("reset_on_kohm = 0.75\n", None),
    ("reset_injection_mv = nan\n", None),
])
def test_figure_is_the_last_printed_value(text, value):
    assert figure(text) == value
