import argparse
import shutil
from pathlib import Path

import pytest

from imprintflops import check
from imprintflops.netlist import read_spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "stick"
FIXTURES = Path(__file__).parent / "fixtures"

SWAPPED = ("stack VGND..mux_b: stick has mux_n2(SCD), mux_n1(SCE); "
           "schematic has mux_n1(SCE), mux_n2(SCD)")


def run(tmp_path, capsys, stick, schematic, cell="ifl_scanmux_1", sizing=None):
    (tmp_path / "cells" / "case").mkdir(parents=True)
    shutil.copy(CASES / stick, tmp_path / "cells" / "case" / f"{cell}.stick.toml")
    if sizing:
        shutil.copy(sizing, tmp_path / "cells" / "case" / "sizing.toml")
    if schematic:
        (tmp_path / "build" / "schematic").mkdir(parents=True)
        shutil.copy(CASES / schematic, tmp_path / "build" / "schematic" / f"{cell}.spice")
    code = check.main(argparse.Namespace(cell=cell, root=str(tmp_path)))
    captured = capsys.readouterr()
    prefix = f"{tmp_path}/cells/case/{cell}.stick.toml: "
    lines = [line.removeprefix(prefix) for line in captured.out.splitlines()]
    return code, lines, captured.err


@pytest.mark.parametrize("stick", ["scanmux.stick.toml", "scanmux_mirrored.stick.toml"])
def test_clean_mux_passes(tmp_path, capsys, stick):
    code, lines, _ = run(tmp_path, capsys, stick, "scanmux.spice")

    assert code == 0
    assert lines[-1] == (f"10 devices on 6 columns agree with {tmp_path}/build/schematic/"
                         "ifl_scanmux_1.spice, 4 series stacks in order, 7 forced crossings "
                         "with poly to carry each")
    assert len(lines) == 8
    assert all(line.startswith("crossing ") for line in lines[:-1])


@pytest.mark.parametrize("stick, labels", [
    ("scanmux_swapped.stick.toml", [
        "strip nfet item 5 'VGND': neither drain (mux_b) nor source (mux_a) of mux_n2",
        "strip nfet item 9 'mux_b': neither drain (mux_a) nor source (VGND) of mux_n1"]),
    ("scanmux_swapped_mirrored.stick.toml", [
        "strip nfet item 9 'mux_b': neither drain (mux_a) nor source (VGND) of mux_n1",
        "strip nfet item 13 'VGND': neither drain (mux_b) nor source (mux_a) of mux_n2"]),
])
def test_swapped_scan_columns_fail(tmp_path, capsys, stick, labels):
    code, lines, _ = run(tmp_path, capsys, stick, "scanmux.spice")

    assert code == 1
    assert lines == labels + [SWAPPED]


def test_split_stack_fails(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "scanmux_split_stack.stick.toml", "scanmux.spice")

    assert code == 1
    assert lines == ["stack VGND..mux_b: mux_n1(SCE), mux_n2(SCD) do not lie next to each "
                     "other in one diffusion"]


def test_label_without_net_fails(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "scanmux_bad_label.stick.toml", "scanmux.spice")

    assert code == 1
    assert lines == ["strip nfet item 7 'mux_x': not a net of the schematic"]


def test_device_missing_from_stick_fails(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "scanmux_missing_device.stick.toml",
                         "scanmux.spice")

    assert code == 1
    assert lines == ["device mux_n3 (nfet) is in the schematic, not in the stick"]


def test_unknown_device_fails(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "scanmux_unknown_device.stick.toml",
                         "scanmux.spice")

    assert code == 1
    assert lines == ["strip nfet item 12 'mux_n5': no device mux_n5 in the schematic",
                     "device mux_n3 (nfet) is in the schematic, not in the stick"]


def test_wrong_strip_type_fails(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "scanmux_wrong_type.stick.toml", "scanmux.spice")

    assert code == 1
    assert lines[:2] == ["strip nfet item 2 'sce_p1': sce_p1 is a pfet in the schematic",
                         "strip pfet item 2 'sce_n1': sce_n1 is an nfet in the schematic"]


@pytest.mark.parametrize("schematic, stick, expected", [
    ("inv_narrow.spice", "inv_two_fingers.stick.toml",
     ["inv_n: finger 0.35 um under the nfet minimum 0.36 um"]),
    ("inv_minimum.spice", "inv_two_fingers.stick.toml", []),
    ("inv_wide.spice", "inv.stick.toml",
     ["inv_n: finger 0.56 um over the nfet strip's maximum 0.55 um",
      "inv_p: finger 0.85 um over the pfet strip's maximum 0.84 um"]),
    ("inv_widest.spice", "inv.stick.toml", []),
])
def test_finger_limits(tmp_path, capsys, schematic, stick, expected):
    code, lines, _ = run(tmp_path, capsys, stick, schematic, cell="ifl_inv_1")

    assert code == (1 if expected else 0)
    if expected:
        assert lines == expected


def test_even_fingers_between_two_nets_fail(tmp_path, capsys):
    (tmp_path / "cells" / "case").mkdir(parents=True)
    text = (CASES / "inv.stick.toml").read_text() + "\n[fingers]\ninv_n = 2\n"
    (tmp_path / "cells" / "case" / "ifl_inv_1.stick.toml").write_text(text)
    (tmp_path / "build" / "schematic").mkdir(parents=True)
    shutil.copy(CASES / "inv_minimum.spice", tmp_path / "build" / "schematic" / "ifl_inv_1.spice")

    code = check.main(argparse.Namespace(cell="ifl_inv_1", root=str(tmp_path)))

    assert code == 1
    assert "inv_n: 2 fingers need one net on both sides, the stick has VGND and Y" in (
        capsys.readouterr().out)


def test_garbled_stick_fails(tmp_path, capsys):
    code, lines, error = run(tmp_path, capsys, "garbled.stick.toml", "scanmux.spice")

    assert code == 2
    assert lines == []
    assert "ifl_scanmux_1.stick.toml: not TOML" in error


def test_missing_schematic_fails(tmp_path, capsys):
    code, _, error = run(tmp_path, capsys, "scanmux.stick.toml", None)

    assert code == 2
    assert "build/schematic/ifl_scanmux_1.spice: no schematic netlist" in error


def test_missing_stick_fails(tmp_path, capsys):
    code = check.main(argparse.Namespace(cell="ifl_scanmux_1", root=str(tmp_path)))

    assert code == 2
    assert "no stick for ifl_scanmux_1" in capsys.readouterr().err


def test_schematic_without_cell_fails(tmp_path, capsys):
    code, _, error = run(tmp_path, capsys, "inv.stick.toml", "scanmux.spice", cell="ifl_inv_1")

    assert code == 2
    assert "ifl_inv_1.spice: no .subckt ifl_inv_1" in error


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, _, error = run(tmp_path, capsys, "scanmux.stick.toml", "scanmux.spice")

    assert code == 2
    assert "nokit" in error


def test_stacks_of_hdl21_output():
    circuit = read_spice(FIXTURES / "hdl21_ifl_sdfq_1.spice", "ifl_sdfq_1")

    assert [(stack.start, stack.end, stack.devices) for stack in check.stacks(circuit)] == [
        ("mux_b", "VGND", ("mux_n1", "mux_n2")),
        ("VGND", "mux_b", ("mux_n3", "mux_n4")),
        ("mux_b", "VPWR", ("mux_p1", "mux_p2")),
        ("VPWR", "mux_b", ("mux_p3", "mux_p4")),
        ("VGND", "master", ("fbm_n1", "fbm_n2")),
        ("VPWR", "master", ("fbm_p1", "fbm_p2")),
        ("VGND", "slave", ("fbs_n1", "fbs_n2")),
        ("VPWR", "slave", ("fbs_p1", "fbs_p2")),
    ]


# FLOP CASES

# The flop cases are the stick of commit 43cb838 and its schematic of that commit
FLOP_43CB838 = CASES / "sdfq_43cb838.spice"


def run_flop(tmp_path, capsys, stick, schematic=FLOP_43CB838, sizing=None):
    (tmp_path / "build" / "schematic").mkdir(parents=True)
    shutil.copy(schematic, tmp_path / "build" / "schematic" / "ifl_sdfq_1.spice")
    return run(tmp_path, capsys, stick, None, cell="ifl_sdfq_1", sizing=sizing)


def edited_flop(tmp_path, old, new):
    text = FLOP_43CB838.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_flop_passes_with_its_crossings(tmp_path, capsys):
    code, lines, _ = run_flop(tmp_path, capsys, "sdfq.stick.toml")

    assert code == 0
    assert lines[-1].endswith("8 series stacks in order, 33 forced crossings with poly to "
                              "carry each")
    crossings = lines[:-1]
    assert len(crossings) == 33
    assert "crossing mux_b/sce_n: gate columns 5, 8 (sce_n); break columns 4, 9, 11" in crossings
    assert "crossing Q/slave_n: gate columns 17, 21, 22 (slave_n); break column 19" in crossings
    assert not [line for line in crossings if "VGND" in line or "VPWR" in line]


def test_cell_stick_passes_with_its_crossings(tmp_path, capsys):
    code, lines, _ = run_flop(tmp_path, capsys, ROOT / "cells" / "sdfq" / "ifl_sdfq_1.stick.toml",
                              FIXTURES / "hdl21_ifl_sdfq_1.spice", ROOT / "cells" / "sdfq" / "sizing.toml")

    assert code == 0
    assert lines[-1].endswith("8 series stacks in order, 21 forced crossings with poly to carry each")
    assert "crossing mux_b/sce_n: gate column 5 (mux_b); gate columns 1, 3 (sce_n)" in lines
    assert "crossing Q/slave: gate columns 22, 23, 24 (slave); break column 21" in lines


def test_reordered_flop_crosses_two_nets_without_gates_at_breaks(tmp_path, capsys):
    code, lines, _ = run_flop(tmp_path, capsys, "sdfq_reordered.stick.toml")

    assert code == 0
    assert "crossing Q/mux_b: break columns 9, 13" in lines
    assert lines[-1].endswith("43 forced crossings with poly to carry each")


@pytest.mark.parametrize("stick", ["crossed.stick.toml", "crossed_mirrored.stick.toml"])
def test_crossing_without_poly_fails(tmp_path, capsys, stick):
    code, lines, _ = run(tmp_path, capsys, stick, "crossed.spice", cell="ifl_cross_1")

    assert code == 1
    assert lines == ["crossing A/B: no poly can carry it"]


def test_break_column_between_the_points_carries_a_crossing(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "crossed_break.stick.toml", "crossed.spice",
                         cell="ifl_cross_1")

    assert code == 0
    assert lines[:-1] == [
        "crossing A/B: break column 1",
        "crossing A/I1: gate columns 0, 2 (I1); break column 1",
        "crossing A/I2: gate columns 0, 2 (I2); break column 1",
        "crossing B/I1: gate columns 0, 2 (I1); break column 1",
        "crossing B/I2: gate columns 0, 2 (I2); break column 1",
        "crossing I1/I2: gate columns 0, 2 (I1); gate columns 0, 2 (I2); break column 1",
    ]


def test_leading_break_moves_the_diffusions(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, "inv_two_fingers.stick.toml", "inv_minimum.spice",
                         cell="ifl_inv_1")

    assert code == 0
    assert lines[0] == "crossing A/Y: gate columns 1, 2 (A)"


@pytest.mark.parametrize("ports, expected", [
    ("", ["supply and body nets VGND, VNB, VPB, VPWR are not ports of ifl_sdfq_1",
          "gate nets CLK, D, SCD, SCE are driven by no device and are not ports of ifl_sdfq_1"]),
    ("+ CLK D SCD VGND VNB VPB VPWR Q \n",
     ["gate net SCE is driven by no device and is not a port of ifl_sdfq_1"]),
    ("+ CLK D SCD SCE VGND VNB VPWR Q \n",
     ["supply and body net VPB is not a port of ifl_sdfq_1"]),
])
def test_lost_ports_fail(tmp_path, capsys, ports, expected):
    schematic = edited_flop(tmp_path, "+ CLK D SCD SCE VGND VNB VPB VPWR Q \n", ports)
    code, lines, _ = run_flop(tmp_path, capsys, "sdfq.stick.toml", schematic)

    assert code == 1
    assert lines == expected


@pytest.mark.parametrize("old, new, expected", [
    ("+ mux_a SCE VGND VNB \n", "+ mux_a SCE VGND VPWR \n",
     "mux_n1: nfet body on VPWR, the kit's nfet body pin is VNB"),
    ("+ mux_a SCE VGND VNB \n", "+ mux_a SCE VGND VPB \n",
     "mux_n1: nfet body on VPB, the kit's nfet body pin is VNB"),
    ("+ mux_c sce_n VPWR VPB \n", "+ mux_c sce_n VPWR VNB \n",
     "mux_p1: pfet body on VNB, the kit's pfet body pin is VPB"),
])
def test_wrong_body_fails(tmp_path, capsys, old, new, expected):
    code, lines, _ = run_flop(tmp_path, capsys, "sdfq.stick.toml", edited_flop(tmp_path, old, new))

    assert code == 1
    assert lines == [expected]


def test_missing_label_is_named_where_it_is_missing(tmp_path, capsys):
    code, lines, error = run_flop(tmp_path, capsys, "sdfq_missing_label.stick.toml")

    assert code == 2
    assert lines == []
    assert ("strip nfet item 13 'mux_n2': no diffusion label between devices mux_n1 and "
            "mux_n2") in error


@pytest.mark.xfail(strict=True, reason="A piece moved in one strip only leaves a break on "
                   "one strip at every other column from the master latch on, and the crossing "
                   "check counts each such column as poly that could carry a crossing, so every "
                   "forced pair has a carrier. Nothing compares the two strips' pieces.")
def test_piece_moved_in_one_strip_fails(tmp_path, capsys):
    code, _, _ = run_flop(tmp_path, capsys, "sdfq_moved_piece.stick.toml")

    assert code == 1
