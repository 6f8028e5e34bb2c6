from pathlib import Path

import pytest

from imprintflops.spice import SpiceError, compare, read

CASES = Path(__file__).parent / "cases" / "spice"


def case(name):
    return read(CASES / f"{name}.spice")


def test_pair_is_read_whole():
    pair = case("pair")
    assert pair.name == "ifl_case"
    assert pair.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(item.gate, item.model, item.width) for item in pair.devices][:2] == [
        ("A", "sky130_fd_pr__nfet_01v8", 0.42), ("A", "sky130_fd_pr__pfet_01v8", 0.64)]
    assert pair.capacitance() == pytest.approx(0.6e-15)
    assert pair.capacitance("mid") == pytest.approx(0.2e-15)


def test_renamed_reordered_and_exchanged_pair_matches():
    assert compare(case("pair_renamed"), case("pair")) == []
    assert compare(case("pair"), case("pair_renamed")) == []


@pytest.mark.parametrize("name, problem", [
    ("pair_wider", "w=0.65"),
    ("pair_moved_gate", "gate A"),
    ("pair_port_order", "ports VGND A"),
])
def test_changed_device_or_port_order_is_named(name, problem):
    problems = compare(case(name), case("pair"))
    assert any(problem in line for line in problems), problems


def test_capacitance_just_past_one_percent_fails():
    assert any("capacitance 0.6060 fF against 0.6000 fF" in line for line in compare(case("pair_more_cap"), case("pair")))
    assert compare(case("pair_less_cap"), case("pair")) == []


@pytest.mark.parametrize("name, message", [
    ("empty", "no .subckt"),
    ("no_ends", "has no .ends"),
    ("bad_width", "unreadable value '0.42u3'"),
    ("three_terminals", "X2 has 3 terminals"),
    ("no_devices", "has no devices"),
    ("resistor", "unread line 'R0 A mid 1k'"),
])
def test_empty_or_garbled_netlist_fails(name, message):
    with pytest.raises(SpiceError, match=message):
        case(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        read(tmp_path / "ifl_case.spice")


def test_other_subcircuit_name_fails():
    with pytest.raises(SpiceError, match="subcircuit ifl_case, not nokit_cell"):
        read(CASES / "pair.spice", "nokit_cell")
