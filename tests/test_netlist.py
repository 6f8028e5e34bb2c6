from pathlib import Path

import pytest

from imprintflops.netlist import NetlistError, read_spice

CASES = Path(__file__).parent / "cases" / "stick"
FIXTURES = Path(__file__).parent / "fixtures"


def test_two_levels_flatten_with_one_x_removed_per_level():
    circuit = read_spice(CASES / "two_level.spice", "ifl_buf_1")

    assert circuit.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert list(circuit.devices) == ["x1_inv1_n", "x1_inv1_p", "x1_inv2_n", "x1_inv2_p"]
    first, second = circuit.devices["x1_inv1_n"], circuit.devices["x1_inv2_p"]
    assert (first.drain, first.gate, first.source, first.body) == ("x1_n", "A", "VGND", "VNB")
    assert (second.drain, second.gate, second.source, second.body) == ("Y", "x1_n", "VPWR", "VPB")
    assert second.width == pytest.approx(1.28)
    assert circuit.nets() == {"A", "Y", "x1_n", "VGND", "VNB", "VPB", "VPWR"}


def test_continuation_lines_comments_and_case():
    circuit = read_spice(CASES / "continuation.spice", "ifl_inv_1")

    assert circuit.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    nfet, pfet = circuit.devices["inv_n"], circuit.devices["inv_p"]
    assert (nfet.kind, nfet.model) == ("nfet", "sky130_fd_pr__special_nfet_01v8")
    assert nfet.width == pytest.approx(0.36)
    assert nfet.length == pytest.approx(0.15)
    assert pfet.kind == "pfet"
    assert pfet.width == pytest.approx(1.26)


def test_m_cards_in_metres():
    circuit = read_spice(CASES / "m_cards.cdl", "ifl_inv_1")

    nfet, pfet = circuit.devices["MM0"], circuit.devices["MM1"]
    assert (nfet.drain, nfet.gate, nfet.source, nfet.body) == ("Y", "A", "VGND", "VNB")
    assert nfet.width == pytest.approx(0.42)
    assert nfet.length == pytest.approx(0.15)
    assert pfet.width == pytest.approx(1.28)


def test_hdl21_output():
    circuit = read_spice(FIXTURES / "hdl21_ifl_sdfq_1.spice", "ifl_sdfq_1")

    assert circuit.name == "ifl_sdfq_1"
    assert circuit.ports == ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert len(circuit.devices) == 34
    assert list(circuit.devices)[:4] == ["clk_n1", "clk_p1", "clk_n2", "clk_p2"]
    mux = circuit.devices["mux_n2"]
    assert (mux.kind, mux.drain, mux.gate, mux.source, mux.body) == (
        "nfet", "mux_a", "SCD", "VGND", "VNB")
    assert circuit.devices["out_n"].width == pytest.approx(1.10)
    assert circuit.devices["out_p"].width == pytest.approx(1.46)
    assert all(device.length == pytest.approx(0.15) for device in circuit.devices.values())


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match=r"garbled\.spice:3: unknown card this"):
        read_spice(CASES / "garbled.spice", "ifl_inv_1")


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match=r"two_level\.spice: no \.subckt ifl_nothing_1$"):
        read_spice(CASES / "two_level.spice", "ifl_nothing_1")


@pytest.mark.parametrize("card, message", [
    ("xinv_n Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "has 3 pins"),
    ("xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15", "has no w"),
    ("xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42q l=0.15", "unknown suffix"),
    ("xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w='2*x' l=0.15", "is not a number"),
    ("xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", "has model"),
    ("xinv_n Y A VGND VNB nokit_nfet w=0.42 l=0.15", "unknown subcircuit nokit_nfet"),
    ("R1 Y A 1k", "unknown card R1"),
    (".param w=0.42", "unsupported control line"),
])
def test_bad_card_fails(tmp_path, card, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".SUBCKT ifl_inv_1 A VGND VNB VPB VPWR Y\n{card}\n.ENDS\n")
    with pytest.raises(NetlistError, match=rf"cell\.spice:2: .*{message}"):
        read_spice(path, "ifl_inv_1")


def test_unended_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("+ A Y\n")
    with pytest.raises(NetlistError, match=r"cell\.spice:1: continuation"):
        read_spice(path, "ifl_inv_1")
    path.write_text(".SUBCKT ifl_inv_1 A Y\n")
    with pytest.raises(NetlistError, match=r"cell\.spice:1: .* has no \.ends"):
        read_spice(path, "ifl_inv_1")
