import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from imprintflops import draw, fill, mag, route, tap, template
from imprintflops.route import LI, M1, Routing
from imprintflops.row import DrawError, check_implants

U = template.units
HEIGHT = template.HEIGHT_UNITS
IMPLANT_Y = template.IMPLANT_Y_UNITS
RAIL_IMPLANT = template.RAIL_IMPLANT_UNITS

CASES = Path(__file__).parent / "cases" / "draw"

GROW = U(template.IMPLANT_DIFF_ENCLOSURE)
N_TYPES = ("ndiff", "scnfet", "ndiffc", "nsubdiff", "nsubdiffcont")
P_TYPES = ("pdiff", "scpfet", "pdiffc", "psubdiff", "psubdiffcont")


def lay_out(root, cell, stick, schematic=None):
    family = cell.split("_")[1]
    (root / "cells" / family).mkdir(parents=True)
    shutil.copy(CASES / stick, root / "cells" / family / f"{cell}.stick.toml")
    if schematic:
        (root / "build" / "schematic").mkdir(parents=True)
        shutil.copy(CASES / schematic, root / "build" / "schematic" / f"{cell}.spice")
    return root


def run(root, cell, capsys):
    code = draw.main(argparse.Namespace(cell=cell, root=str(root)))
    return code, capsys.readouterr().err


def mag_files(root):
    return sorted((root / "build" / "mag").glob("*"))


def hints(cell, name):
    numbers = [int(number) for number in dict(cell.properties)[f"MASKHINTS_{name}"].split()]
    return [tuple(numbers[n:n + 4]) for n in range(0, len(numbers), 4)]


def hint(cell, name):
    (rect,) = hints(cell, name)
    return rect


def inside(rect, area):
    return (area[1] <= rect[1] - GROW and rect[3] + GROW <= area[3]
            and area[0] <= rect[0] and rect[2] <= area[2])


# INVERTER

def test_inverter_draws_the_same_text_every_run(tmp_path):
    lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml", "inv.spice")
    text = mag.write(draw.draw(tmp_path, "ifl_inv_1"))
    assert text == mag.write(draw.draw(tmp_path, "ifl_inv_1"))

    # Each run in its own process, so that string hashing differs between them
    output = tmp_path / "build" / "mag" / "ifl_inv_1.mag"
    for seed in ("1", "2"):
        result = subprocess.run([sys.executable, "-m", "imprintflops", "draw", "ifl_inv_1", "--root", str(tmp_path)],
                                env=dict(os.environ, PYTHONHASHSEED=seed), capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert output.read_bytes() == text.encode()


def test_inverter_implants(tmp_path):
    lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml", "inv.spice")
    cell = draw.draw(tmp_path, "ifl_inv_1")
    nsdm, psdm = hint(cell, "NSDM"), hint(cell, "PSDM")

    assert nsdm == (0, -RAIL_IMPLANT, cell.width, IMPLANT_Y)
    assert psdm == (0, IMPLANT_Y, cell.width, HEIGHT + RAIL_IMPLANT)
    assert cell.shapes["ndiff"] and cell.shapes["pdiff"]
    for layer, area in [(layer, nsdm) for layer in N_TYPES] + [(layer, psdm) for layer in P_TYPES]:
        for rect in cell.shapes.get(layer, []):
            assert inside(rect, area), (layer, rect)


def test_inverter_stays_inside_its_width(tmp_path):
    lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml", "inv.spice")
    cell = draw.draw(tmp_path, "ifl_inv_1")

    outside = [(layer, rect) for layer, rects in cell.shapes.items() for rect in rects
               if layer != "nwell" and (rect[0] < 0 or rect[2] > cell.width)]
    assert outside == []


@pytest.mark.parametrize("cell", ["inverter", "ifl_tap_1", "ifl_fill_1"])
def test_nwell_reaches_past_both_side_edges(tmp_path, cell):
    if cell == "inverter":
        lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml", "inv.spice")
        drawn = draw.draw(tmp_path, "ifl_inv_1")
    else:
        drawn = tap.draw() if cell == "ifl_tap_1" else fill.draw(cell)
    side = template.NWELL_SIDE_UNITS
    assert drawn.shapes["nwell"] == [(-side, template.NWELL_Y_UNITS, drawn.width + side, template.NWELL_TOP_UNITS)]


# IMPLANT CHECK

def implant_case(layer, y1, y2):
    cell = mag.Cell("ifl_case_1", 192, HEIGHT)
    cell.add(layer, 29, y1, 163, y2)
    cell.properties += [("MASKHINTS_NSDM", f"0 0 192 {IMPLANT_Y}"), ("MASKHINTS_PSDM", f"0 {IMPLANT_Y} 192 {HEIGHT}")]
    return cell


@pytest.mark.parametrize("layer, y1, y2", [
    ("ndiff", 52, IMPLANT_Y - GROW),
    ("pdiff", IMPLANT_Y + GROW, 614),
])
def test_diffusion_at_the_implant_limit_passes(layer, y1, y2):
    check_implants(implant_case(layer, y1, y2))


@pytest.mark.parametrize("layer, y1, y2", [
    ("ndiff", 52, IMPLANT_Y - GROW + 1),
    ("pdiff", IMPLANT_Y + GROW - 1, 614),
    ("scnfet", 300, 340),
])
def test_diffusion_across_the_split_fails(layer, y1, y2):
    with pytest.raises(DrawError, match=rf"ifl_case_1: {layer} at 29 {y1} 163 {y2} lies under both implants"):
        check_implants(implant_case(layer, y1, y2))


@pytest.mark.parametrize("layer, y1, y2", [
    ("pdiff", 52, 136),
    ("ndiffc", 499, 533),
])
def test_diffusion_under_the_wrong_implant_fails(layer, y1, y2):
    with pytest.raises(DrawError, match=rf"ifl_case_1: {layer} at 29 {y1} 163 {y2} lies under the wrong implant"):
        check_implants(implant_case(layer, y1, y2))


def test_tap_implants_are_reversed_between_rail_bands():
    cell = tap.draw()
    nsdm, psdm = hints(cell, "NSDM"), hints(cell, "PSDM")

    assert nsdm == [(0, -RAIL_IMPLANT, cell.width, RAIL_IMPLANT),
                    (0, template.units(template.TAP_NSDM_BOTTOM), cell.width, HEIGHT - RAIL_IMPLANT)]
    assert psdm == [(0, RAIL_IMPLANT, cell.width, template.units(template.TAP_PSDM_TOP)),
                    (0, HEIGHT - RAIL_IMPLANT, cell.width, HEIGHT + RAIL_IMPLANT)]
    assert [inside(rect, psdm[0]) for rect in cell.shapes["psubdiff"]] == [True]
    assert [inside(rect, nsdm[1]) for rect in cell.shapes["nsubdiff"]] == [True]
    check_implants(cell)
    cell.properties = [(key, value) for key, value in cell.properties if not key.startswith("MASKHINTS")]
    cell.properties += [("MASKHINTS_NSDM", f"0 0 {cell.width} {IMPLANT_Y}"),
                        ("MASKHINTS_PSDM", f"0 {IMPLANT_Y} {cell.width} {HEIGHT}")]
    with pytest.raises(DrawError, match="subdiff .* lies under the wrong implant"):
        check_implants(cell)


def test_tap_meets_its_rail_band_by_the_implant_enclosure():
    cell = tap.draw()
    (p_tap,), (n_tap,) = cell.shapes["psubdiff"], cell.shapes["nsubdiff"]
    enclosure = template.units(template.IMPLANT_DIFF_ENCLOSURE)

    assert p_tap[1] - RAIL_IMPLANT == enclosure
    assert HEIGHT - RAIL_IMPLANT - n_tap[3] == enclosure


def test_tap_diffusion_in_a_rail_band_fails():
    cell = tap.draw()
    cell.add("psubdiff", 31, 0, 65, 40)
    with pytest.raises(DrawError, match="psubdiff at 31 0 65 40 lies under both implants"):
        check_implants(cell)


def test_tap_diffusion_between_the_hints_fails():
    cell = tap.draw()
    psdm = hints(cell, "PSDM")[0]
    cell.add("psubdiff", 31, psdm[3], 65, psdm[3] + 40)
    with pytest.raises(DrawError, match="psubdiff .* lies under the wrong implant"):
        check_implants(cell)


# FILL

@pytest.mark.parametrize("sites", [1, 2, 4, 8])
def test_fill_has_rails_well_and_implants_only(sites):
    cell = fill.draw(f"ifl_fill_{sites}")
    width = sites * template.SITE_UNITS

    assert (cell.width, cell.height) == (width, HEIGHT)
    assert sorted(cell.shapes) == ["locali", "metal1", "nwell", "viali"]
    side = template.NWELL_SIDE_UNITS
    assert cell.shapes["nwell"] == [(-side, template.NWELL_Y_UNITS, width + side, template.NWELL_TOP_UNITS)]
    assert hints(cell, "NSDM") == [(0, -RAIL_IMPLANT, width, IMPLANT_Y)]
    assert hints(cell, "PSDM") == [(0, IMPLANT_Y, width, HEIGHT + RAIL_IMPLANT)]
    assert [label.text for label in cell.labels] == ["VGND", "VPWR"]
    assert ("LEFclass", "CORE SPACER") in cell.properties


@pytest.mark.parametrize("name", ["ifl_fill_3", "ifl_fill_16", "ifl_fill_", "ifl_fill_0"])
def test_fill_of_an_unknown_width_fails(name):
    with pytest.raises(DrawError, match=f"{name}: not a fill cell"):
        fill.draw(name)


# FAILURES

def test_missing_schematic_fails(tmp_path, capsys):
    lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml")
    code, error = run(tmp_path, "ifl_inv_1", capsys)

    assert code != 0
    assert f"{tmp_path}/build/schematic/ifl_inv_1.spice: missing schematic" in error
    assert mag_files(tmp_path) == []


def test_device_missing_from_the_schematic_fails(tmp_path, capsys):
    lay_out(tmp_path, "ifl_inv_1", "inv_unknown_device.stick.toml", "inv.spice")
    code, error = run(tmp_path, "ifl_inv_1", capsys)

    assert code == 1
    assert "strip pfet item 2 'inv_x': no device inv_x in the schematic" in error
    assert mag_files(tmp_path) == []


def test_unroutable_nets_are_named(tmp_path, capsys):
    # A split gate column at the strip maximum widths is too crowded for three pins
    lay_out(tmp_path, "ifl_split_1", "split_gate.stick.toml", "split_gate.spice")
    code, error = run(tmp_path, "ifl_split_1", capsys)

    assert code == 1
    assert "ifl_split_1: seed 1 of " in error
    assert "split/ifl_split_1.stick.toml does not route; no routing after 400 iterations" in error
    assert re.search(r"nets still crossing: [ABY, ]*B[ABY, ]*$", error.rstrip())
    assert mag_files(tmp_path) == []


def test_gate_without_room_is_named(tmp_path, capsys):
    lay_out(tmp_path, "ifl_split_1", "split_gate.stick.toml", "split_gate_widest.spice")
    code, error = run(tmp_path, "ifl_split_1", capsys)

    assert code == 1
    assert "ifl_split_1: gate of A in column 0 has no room for a poly contact" in error
    assert mag_files(tmp_path) == []


# TEMPLATE

def test_template_has_no_problems():
    assert template.check() == []


@pytest.mark.parametrize("side, problem", [
    (0.035, None),
    (0.03, "a cell ending a row leaves its p-diffusion short of diff/tap.8"),
])
def test_nwell_side_against_diff_tap_8(monkeypatch, side, problem):
    monkeypatch.setattr(template, "NWELL_SIDE", side)
    assert template.check() == ([problem] if problem else [])


def test_site_lef():
    lef = template.site_lef()
    assert "SITE ifl_hs\n" in lef
    assert "  SIZE 0.480 BY 3.330 ;\n" in lef


# PIN ACCESS (DR11)

def inverter_drawing(tmp_path):
    lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml", "inv.spice")
    _, placement, circuit = draw.load(tmp_path, "ifl_inv_1")
    return draw.Drawing(placement, circuit)


@pytest.mark.parametrize("metal, clear", [
    ({}, [7, 9]),
    ({(3, 10): {"Y"}}, [7]),
    ({(3, 11): {"Y"}}, [7, 9]),
    ({(3, 6): {"Y"}}, [9]),
    ({(3, 5): {"Y"}}, [7, 9]),
    ({(4, 9): {"Y"}}, [7]),
    ({(5, 9): {"Y"}}, [7, 9]),
    ({(3, 8): {"Y"}}, []),
    ({(3, 8): {"A"}}, [7, 9]),
])
def test_access_rows_beside_other_met1(tmp_path, metal, clear):
    drawing = inverter_drawing(tmp_path)

    assert drawing.access_sites("A", (3, 7), metal)[0] == clear


def test_access_names_the_met1_in_the_way(tmp_path):
    drawing = inverter_drawing(tmp_path)
    metal = {(3, 10): {"Y"}, (4, 10): {"Y"}, (5, 10): {"Y"}, (6, 10): {"Y"}}

    assert drawing.access_faults(metal, {"A": (3, 7)}) == [("A", [(3, 10), (4, 10), (5, 10)])]
    assert drawing.access_faults({(3, 11): {"Y"}}, {"A": (3, 7)}) == []


def test_pin_on_one_track_fails_the_draw(tmp_path):
    drawing = inverter_drawing(tmp_path)
    drawing.routing = Routing({(M1, 3, 10): "Y", (LI, 3, 7): "A"}, [], {}, 1)
    drawing.pins = {"A": (3, 7)}
    with pytest.raises(DrawError, match="ifl_inv_1: pin A has an mcon site on 1 met1 track"):
        drawing.check_access()

    drawing.routing = Routing({(M1, 3, 11): "Y", (LI, 3, 7): "A"}, [], {}, 1)
    drawing.check_access()


# SHAPES

@pytest.mark.parametrize("a, b, expected", [
    ((0, 0, 34, 34), (0, 67, 34, 101), [(0, 34, 34, 67)]),
    ((0, 67, 34, 101), (0, 0, 34, 34), [(0, 34, 34, 67)]),
    ((0, 0, 34, 34), (0, 68, 34, 102), []),
    ((0, 0, 34, 34), (50, 0, 84, 34), [(34, 0, 50, 34)]),
    ((0, 0, 34, 34), (40, 40, 74, 74), []),
    ((0, 0, 34, 34), (20, 20, 54, 54), []),
])
def test_bridges_close_gaps_under_spacing(a, b, expected):
    assert draw.bridges([a, b], 34) == expected


@pytest.mark.parametrize("squares, expected", [
    ([(0, 0, 74, 74), (100, 100, 174, 174)], [(0, 0, 174, 174)]),
    ([(100, 100, 174, 174), (0, 0, 74, 74)], [(0, 0, 174, 174)]),
    ([(0, 0, 74, 74), (128, 128, 202, 202)], []),
    ([(0, 0, 74, 74), (0, 100, 74, 174)], []),
    ([(0, 0, 74, 74), (100, 40, 174, 114), (150, 160, 224, 234)], [(0, 0, 224, 234)]),
])
def test_npc_fills_close_corner_gaps(squares, expected):
    assert draw.npc_fills(squares, 54) == expected


def test_supply_contact_stays_inside_its_rows():
    rows, licons, patch = draw.contact_geometry("VPWR", "pfet", 480, 480, (486, 614), False)

    assert len(licons) == 1
    assert patch[1] >= rows[0] * template.GRID_Y_UNITS - template.LI_HALF_UNITS
    _, licons, _ = draw.contact_geometry("mux_b", "pfet", 480, 480, (486, 614), False)
    assert len(licons) == 1


# ROUTER REPORT

@pytest.mark.parametrize("script", [
    [[(1, ["A", "Y"]), (2, ["A", "Y"]), (3, ["Y"])], [(4, ["A"])]],
    [[(4, ["A"])], [(1, ["A", "Y"]), (2, ["A", "Y"]), (3, ["Y"])]],
])
def test_router_names_the_nets_of_the_fewest_faults(tmp_path, monkeypatch, script):
    lay_out(tmp_path, "ifl_inv_1", "inv.stick.toml", "inv.spice")
    _, placement, circuit = draw.load(tmp_path, "ifl_inv_1")
    faults = iter(script)
    monkeypatch.setattr(route, "ITERATIONS", 2)
    monkeypatch.setattr(route.Router, "faults", lambda self, routes: next(faults))

    cell, error = draw.drawn_with(placement, circuit, 1)
    assert cell is None
    assert error == "no routing after 2 iterations; nets still crossing: A"


# WIDE PINS

def pin_drawing(column=11, width=96):
    drawing = draw.Drawing.__new__(draw.Drawing)
    drawing.cell = mag.Cell("ifl_case_pin", width * draw.GX, HEIGHT)
    drawing.width = width * draw.GX
    drawing.pins = {"A": (column, draw.FIRST_TRACK_ROW)}
    return drawing


def other_bar(x_from_track, column=11):
    x = column * draw.GX + x_from_track
    k = draw.FIRST_TRACK_ROW
    return {("locali", "B"): [(x, k * draw.GY, x + draw.LI_HALF * 2, (k + 2) * draw.GY)]}


def test_pin_widens_to_its_full_width_with_room():
    rect = pin_drawing().pin_rect("A", {})
    assert rect[2] - rect[0] == 2 * draw.PIN_HALF


@pytest.mark.parametrize("side", [1, -1])
def test_pin_stops_short_of_another_net_on_either_side(side):
    spacing = template.units(template.LI_SPACING)
    reach = draw.LI_HALF + 20
    near = side * (reach + spacing) if side > 0 else -(reach + spacing) - 2 * draw.LI_HALF
    rect = pin_drawing().pin_rect("A", other_bar(near))
    x = 11 * draw.GX
    widths = (x - rect[0], rect[2] - x)
    assert widths == ((draw.PIN_HALF, reach) if side > 0 else (reach, draw.PIN_HALF))


def test_pin_keeps_half_the_spacing_from_the_cell_edge():
    rect = pin_drawing(column=1).pin_rect("A", {})
    assert rect[0] == template.units(template.LI_SPACING) // 2


@pytest.mark.parametrize("room, fails", [(0, False), (-1, True)])
def test_pin_narrower_than_its_minimum_fails(room, fails):
    spacing = template.units(template.LI_SPACING)
    half = draw.PIN_WIDTH // 2
    drawn = {("locali", "B"): [(11 * draw.GX + half + spacing + room, 0, 11 * draw.GX + half + spacing + room + 34, HEIGHT)],
             ("locali", "C"): [(11 * draw.GX - half - spacing - room - 34, 0, 11 * draw.GX - half - spacing - room, HEIGHT)]}
    if fails:
        with pytest.raises(DrawError, match="pin A has room for 0.32"):
            pin_drawing().pin_rect("A", drawn)
    else:
        rect = pin_drawing().pin_rect("A", drawn)
        assert rect[2] - rect[0] == 2 * half
