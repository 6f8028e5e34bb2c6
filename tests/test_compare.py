import json
import os
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

from imprintflops import compare, kitbench
from imprintflops.compare import CompareError, LibertyFigures, interpolate, liberty_figures

import commands

CASES = Path(__file__).parent / "cases" / "compare"
FLOP = CASES / "flop.lib"
KIT_BENCH = Path(__file__).parent / "cases" / "kitbench"
PLATFORM = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hs"
ROOT = Path(__file__).parent.parent

TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
SS = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
CORNERS = {"tt_025C_1v80": TT, "ss_100C_1v60": SS}


# INTERPOLATION
# Rows 0, 1 and 5 along index_1 and 0, 10 along index_2 make the two axes tell apart.

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0]
ROWS = [[0.0, 10.0], [1.0, 11.0], [5.0, 15.0]]


def test_a_grid_point_is_its_table_value():
    assert interpolate(INDEX_1, INDEX_2, ROWS, 1.0, 2.0) == (11.0, "grid")


def test_between_grid_points_is_bilinear():
    value, place = interpolate(INDEX_1, INDEX_2, ROWS, 2.0, 0.5)
    assert value == pytest.approx(3.0 + 2.5)
    assert place == "between"


@pytest.mark.parametrize("first, second, value", [
    (4.0, 0.0, 7.0),
    (-1.0, 0.0, -1.0),
    (3.0, 3.0, 20.0),
    (-1.0, -2.0, -11.0),
])
def test_past_the_edge_extrapolates_linearly_from_the_last_two_points(first, second, value):
    assert interpolate(INDEX_1, INDEX_2, ROWS, first, second) == (pytest.approx(value), "past")


@pytest.mark.parametrize("first, second, place", [
    (1.0, 3.0, "past"),
    (4.0, 2.0, "past"),
    (1.0, 1.0, "between"),
    (2.0, 2.0, "between"),
    (2.0, 3.0, "past"),
    (4.0, 1.0, "past"),
])
def test_the_place_is_the_farther_of_the_two_axes(first, second, place):
    assert interpolate(INDEX_1, INDEX_2, ROWS, first, second)[1] == place


def test_one_point_index_gives_its_row():
    assert interpolate([0.5], INDEX_2, [[2.0, 4.0]], 0.7, 1.0) == (3.0, "past")


@pytest.mark.parametrize("index, message", [
    ([], "empty index"),
    ([0.0, 2.0, 1.0], "does not rise"),
    ([0.0, 0.0, 1.0], "does not rise"),
])
def test_bad_index_fails(index, message):
    with pytest.raises(CompareError, match=message):
        interpolate(index, INDEX_2, ROWS, 1.0, 1.0)


# LIBERTY FIGURES

def test_figures_of_a_small_flop():
    figures = liberty_figures(FLOP, "ifl_case_flop")
    assert figures.values == pytest.approx({
        "cell_rise": 350.0, "cell_fall": 100.0 + 1200 / 9, "clk_capacitance": 2.1,
        "setup_rise": 200.0, "setup_fall": 50.0, "hold_rise": -10.0, "hold_fall": -50.0,
    })
    assert figures.places == {"cell_rise": "grid", "cell_fall": "between", "setup_rise": "between",
                              "setup_fall": "past", "hold_rise": "grid", "hold_fall": "grid"}
    assert figures.area == 12.5


@pytest.mark.parametrize("old, new, key, value", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "cell_rise", 0.35),
    ('time_unit : "1ns";', 'time_unit : "100ps";', "cell_rise", 35.0),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "ff");', "clk_capacitance", 0.0021),
])
def test_units_of_the_library_are_read(tmp_path, old, new, key, value):
    path = tmp_path / "units.lib"
    path.write_text(FLOP.read_text().replace(old, new, 1))
    assert liberty_figures(path, "ifl_case_flop").values[key] == pytest.approx(value)


@pytest.mark.parametrize("old, new, message", [
    ('pin ("D")', 'pin ("E")', "cell ifl_case_flop has 0 pins D, not 1"),
    ('pin ("CLK")', 'pin ("CK")', "cell ifl_case_flop has 0 pins CLK, not 1"),
    ('pin ("Q")', 'pin ("QN")', "cell ifl_case_flop has 0 pins Q, not 1"),
    ('cell_fall ("delay_load_first")', 'fall_transition ("delay_load_first")', "0 cell_fall tables, not 1"),
    ('cell_fall ("delay_load_first")', 'cell_rise ("delay_load_first")', "2 cell_rise tables, not 1"),
    ('timing_type : "hold_rising";', 'timing_type : "removal_rising";', "pin D has 0 hold_rising arcs from CLK"),
    ('timing_type : "rising_edge";', 'timing_type : "falling_edge";', "pin Q has 0 rising_edge arcs from CLK"),
    ('lu_table_template ("delay_3x2")', 'lu_table_template ("delay_3x3")', "names template 'delay_3x2', which the "
                                                                           "library defines 0 times"),
    ('variable_1 : "related_pin_transition";', 'variable_1 : "related_pin_transition_noise";', "indexes"),
    ('index_1 ("0.05, 0.2");\n        index_2', 'index_1 ("0.05, 0.2, 0.8");\n        index_2',
     "changed.lib:61: rise_constraint: values do not fill the 3 x 2 grid of its indices"),
    ("capacitance : 0.0021;", "", "pin CLK has no capacitance"),
    ("area : 12.5;", "", "cell ifl_case_flop has no area"),
    ("area : 12.5;", "area : twelve;", "area 'twelve' is no number"),
    ('time_unit : "1ns";', 'time_unit : "1fs";', "time_unit '1fs' is not one this comparison reads"),
    ('time_unit : "1ns";', "", "time_unit None"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "nf");', "capacitive_load_unit"),
    ('"0.30, 0.35"', '"0.30, 0.3x5"', "changed.lib:82: values: '0.3x5' is not a number"),
    ("area : 12.5;", "area : 12.5", "changed.lib:34: .*';' should follow area : 12.5"),
    ("        }\n    }\n}\n", "        }\n", "changed.lib:.*file ends inside"),
])
def test_missing_garbled_or_unreadable_part_fails_naming_it(tmp_path, old, new, message):
    text = FLOP.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CompareError, match=message):
        liberty_figures(path, "ifl_case_flop")


def test_missing_cell_fails_naming_it():
    with pytest.raises(CompareError, match="0 cells named nokit_cell, not 1"):
        liberty_figures(FLOP, "nokit_cell")


def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(CompareError, match=f"{tmp_path}/nokit.lib: no such file"):
        liberty_figures(tmp_path / "nokit.lib", "ifl_case_flop")


def test_kit_flop_from_the_platform_liberty_between_its_grid_points():
    figures = liberty_figures(PLATFORM / "lib" / kitbench.LIBERTY, kitbench.KIT_CELL)
    assert set(figures.places.values()) == {"between"}
    assert figures.values["clk_capacitance"] == pytest.approx(3.01)
    assert figures.area == pytest.approx(36.7632)
    # cell_rise around 50 ps and 5 fF: 0.17233 and 0.21643 ns at 39.03 ps, 0.17813 and 0.2222 ns at 58.55 ps
    assert 172.33 < figures.values["cell_rise"] < 222.2


@pytest.mark.built
def test_our_typical_liberty_holds_the_stated_point_on_its_grid():
    figures = liberty_figures(ROOT / "build" / "lib" / "imprintflops__tt_025C_1v80.lib", "ifl_sdfq_1")
    assert set(figures.places.values()) == {"grid"}
    assert figures.area == pytest.approx(41.5584)


# CHARACTERISED ALIKE

RESULTS = str(CASES / "results" / "{corner}" / "ifl_sdfq_1.json")
KIT_RESULTS = str(CASES / "kit_results" / "{corner}" / "sky130_fd_sc_hs__sdfxtp_1.json")
OUR_FIGURES = {
    "cell_rise": 280.0, "cell_fall": 290.0, "rise_transition": 60.0, "fall_transition": 45.0,
    "rise_energy": 22.0, "fall_energy": 18.5,
    "D_setup_rise": 130.0, "D_setup_fall": 190.0, "D_hold_rise": -85.0, "D_hold_fall": -84.0,
    "SCD_setup_rise": 160.0, "SCD_setup_fall": 240.0, "SCD_hold_rise": -104.0, "SCD_hold_fall": -119.0,
    "SCE_setup_rise": 250.0, "SCE_setup_fall": 200.0, "SCE_hold_rise": -91.0, "SCE_hold_fall": -93.0,
    "pulse_high": 150.0, "pulse_low": 230.0, "clk_capacitance": 2.1, "clk_energy": 42.0, "leakage": 0.85,
}


def test_characterised_figures_at_the_stated_point():
    figures = compare.characterised(RESULTS.format(corner="tt_025C_1v80"), "ifl_sdfq_1", "tt_025C_1v80", TT,
                                    "make char")
    assert figures == pytest.approx(OUR_FIGURES)


def test_ours_and_the_kits_side_by_side_at_each_corner():
    found = compare.characterised_alike({"tt_025C_1v80": TT}, RESULTS, KIT_RESULTS)
    ours, kit = found["tt_025C_1v80"]
    assert ours == pytest.approx(OUR_FIGURES)
    assert kit == pytest.approx({
        "cell_rise": 200.0, "cell_fall": 210.0, "rise_transition": 55.0, "fall_transition": 48.0,
        "rise_energy": 26.0, "fall_energy": 22.5,
        "D_setup_rise": 125.0, "D_setup_fall": 185.0, "D_hold_rise": -30.0, "D_hold_fall": -138.0,
        "SCD_setup_rise": 150.0, "SCD_setup_fall": 230.0, "SCD_hold_rise": -50.0, "SCD_hold_fall": -140.0,
        "SCE_setup_rise": 280.0, "SCE_setup_fall": 190.0, "SCE_hold_rise": -70.0, "SCE_hold_fall": -100.0,
        "pulse_high": 120.0, "pulse_low": 210.0, "clk_capacitance": 3.05, "clk_energy": 48.0, "leakage": 0.8,
    })


def test_every_row_of_the_table_has_its_figure():
    assert sorted(key for _, key, _ in compare.ALIKE_ROWS) == sorted(OUR_FIGURES)


@pytest.mark.parametrize("missing, target", [("ours", "make char"), ("kit", "make kit")])
def test_missing_results_fail_naming_the_file_and_the_make_target(tmp_path, missing, target):
    nowhere = str(tmp_path / "{corner}" / "nokit.json")
    results, kit_results = (nowhere, KIT_RESULTS) if missing == "ours" else (RESULTS, nowhere)
    with pytest.raises(CompareError, match=f"^{tmp_path}/tt_025C_1v80/nokit.json: no such file; run {target}$"):
        compare.characterised_alike({"tt_025C_1v80": TT}, results, kit_results)


def changed_results(tmp_path, change):
    data = json.loads(Path(RESULTS.format(corner="tt_025C_1v80")).read_text())
    change(data)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["min_pulse_width"].pop("low"), "no min_pulse_width.low"),
    (lambda data: data["clock_to_q"].pop("cell_fall"), "no clock_to_q.cell_fall"),
    (lambda data: data["pins"].pop("CLK"), "pins are D SCD SCE, not CLK D SCD SCE"),
    (lambda data: data["pins"]["CLK"].pop("fall_capacitance"), "no pins.CLK.fall_capacitance"),
    (lambda data: data["constraints"].pop(5), "no hold_rising constraint on SCE"),
    (lambda data: data["constraints"][0].pop("fall"), "constraints.0.: no fall"),
    (lambda data: data.pop("leakage"), "no leakage"),
    (lambda data: data["leakage"].pop(3), "leakage has 15 states, not 16"),
    (lambda data: data["clock_to_q"].update(cell_rise=[[0.25, 0.30]]), "clock_to_q.cell_rise has 1 rows, not 2"),
    (lambda data: data["clock_to_q"].update(slew=[0.01, 0.06]),
     r"clock_to_q.slew \[0.01, 0.06\] does not hold the stated 0.05"),
    (lambda data: data["clock_to_q"].update(load=[0.001, 0.01]),
     r"clock_to_q.load \[0.001, 0.01\] does not hold the stated 0.005"),
    (lambda data: data["constraints"][3].update(clock_slew=[0.1, 0.2]),
     r"hold_rising of SCD: clock_slew \[0.1, 0.2\] does not hold"),
    (lambda data: data["constraints"][4].update(data_slew=[0.01, 0.04]),
     r"setup_rising of SCE: data_slew \[0.01, 0.04\] does not hold"),
    (lambda data: data["pins"]["CLK"]["energy"].update(slew=[0.01, 0.04, 0.1]), "pins.CLK.energy.slew .* does not hold"),
    (lambda data: data.update(cell="sky130_fd_sc_hs__sdfxtp_1"), "cell is 'sky130_fd_sc_hs__sdfxtp_1', not ifl_sdfq_1"),
    (lambda data: data["corner"].update(name="ss_100C_1v60"), "corner is 'ss_100C_1v60', not tt_025C_1v80"),
    (lambda data: data["corner"].update(vdd=1.6), "corner.vdd is 1.6, the limits give 1.8"),
])
def test_a_missing_or_wrong_part_of_the_results_fails_naming_it(tmp_path, change, message):
    path = changed_results(tmp_path, change)
    with pytest.raises(CompareError, match=f"{path}: .*{message}"):
        compare.characterised(path, "ifl_sdfq_1", "tt_025C_1v80", TT, "make char")


@pytest.mark.parametrize("text, message", [("", "empty"), ('{"cell": "ifl_sdfq_1",', "not JSON"), ("[]", "not a JSON object")])
def test_garbled_results_fail(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.characterised(path, "ifl_sdfq_1", "tt_025C_1v80", TT, "make char")


def test_command_fails_on_missing_kit_results_before_the_bench(tmp_path, monkeypatch, capsys):
    ours = tmp_path / "build" / "char" / "tt_025C_1v80"
    ours.mkdir(parents=True)
    shutil.copy(RESULTS.format(corner="tt_025C_1v80"), ours)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "imprintflops.limits.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setattr(compare, "run_state", lambda: ("0" * 40, []))
    monkeypatch.setattr(compare.lefsize, "macro_size", lambda path, cell: (1.0, 1.0))
    monkeypatch.setattr(compare, "bench", lambda corners: pytest.fail("the bench ran"))
    assert compare.main(None) == 1
    assert ("build/kit/char/tt_025C_1v80/sky130_fd_sc_hs__sdfxtp_1.json: no such file; run make kit"
            in capsys.readouterr().err)


# SAME BENCH WITH STAND-IN TOOLS

@pytest.fixture
def tools(stand_in, monkeypatch):
    stand_in("magic", 'cp "$FAKE_KIT_NETLIST" "$OUT"')
    stand_in("ngspice", 'case "$PWD" in *"$FAKE_FAILING_CORNER") exit 1;; esac; cat "$FAKE_NGSPICE_OUTPUT"')
    monkeypatch.setenv("FLOW_HOME", str(KIT_BENCH / "flow"))
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setenv("FAKE_KIT_NETLIST", str(KIT_BENCH / "kit_flop.spice"))
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(KIT_BENCH / "ngspice_complete.txt"))
    monkeypatch.setenv("FAKE_FAILING_CORNER", "none")
    return monkeypatch


def test_bench_runs_each_corner_on_its_own_models(tools, tmp_path):
    runs = tmp_path / "runs"
    found = compare.bench(CORNERS, KIT_BENCH / "ours.spice", runs)
    assert list(found) == ["tt_025C_1v80", "ss_100C_1v60"]
    assert found["ss_100C_1v60"]["clkq_ratio"] == pytest.approx(310 / 205)
    assert found["tt_025C_1v80"]["kit_hold_low_fj"] == 47
    assert (runs / "ss_100C_1v60" / "header.spice").read_text() == (
        '* ss_100C_1v60\n.lib "/nokit/sky130A/libs.tech/combined/sky130.lib.spice" ss\n.temp 100\n.param vdd=1.6\n')
    deck = (runs / "tt_025C_1v80" / "kit_sdfq_1.sp").read_text()
    assert f".include {runs / 'tt_025C_1v80' / 'header.spice'}" in deck


def test_a_failing_corner_fails_naming_it(tools, tmp_path):
    tools.setenv("FAKE_FAILING_CORNER", "ss_100C_1v60")
    with pytest.raises(CompareError, match="^ss_100C_1v60: .*ngspice exited 1"):
        compare.bench(CORNERS, KIT_BENCH / "ours.spice", tmp_path / "runs")


def test_missing_netlist_fails_naming_it(tools, tmp_path):
    with pytest.raises(CompareError, match="nokit.spice: no such file"):
        compare.bench(CORNERS, tmp_path / "nokit.spice", tmp_path / "runs")


def test_missing_pdk_fails(tools, tmp_path):
    tools.delenv("PDK_ROOT")
    with pytest.raises(CompareError, match="PDK_ROOT is not set"):
        compare.bench(CORNERS, KIT_BENCH / "ours.spice", tmp_path / "runs")


def test_corners_are_those_of_the_limits_file():
    assert list(compare.limit_corners(ROOT / "signoff" / "imprintflops.limits.toml")) == list(CORNERS)


def test_missing_limits_file_fails_naming_it(tmp_path):
    with pytest.raises(CompareError, match="nokit.toml: no such file"):
        compare.limit_corners(tmp_path / "nokit.toml")


# RUN

def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test_compare", "-c", "user.email=test_compare@invalid", *arguments],
                   cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "comparison.rst").write_text("old\n")
    (tmp_path / "source.py").write_text("")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_has_no_changes(repository):
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=repository, capture_output=True, text=True).stdout
    assert compare.run_state(repository) == (head.strip(), [])


def test_changed_and_new_files_are_named_but_not_the_document(repository):
    (repository / "doc" / "comparison.rst").write_text("new\n")
    (repository / "source.py").write_text("changed = True\n")
    (repository / "added.py").write_text("")
    assert compare.run_state(repository)[1] == ["source.py", "added.py"]


def test_no_repository_fails(tmp_path):
    with pytest.raises(CompareError, match="git rev-parse HEAD failed"):
        compare.run_state(tmp_path)


def test_command_fails_naming_the_missing_limits_file(repository, monkeypatch, capsys):
    monkeypatch.chdir(repository)
    assert compare.main(None) == 1
    assert "signoff/imprintflops.limits.toml: no such file" in capsys.readouterr().err


# DOCUMENT

def bench_figures(offset):
    figures = {}
    for who, scale in (("ours", 1.0), ("kit", 0.8)):
        for index, key in enumerate(("tplh_ps", "tphl_ps", "rise_fj", "fall_fj", "hold_high_fj", "hold_low_fj")):
            figures[f"{who}_{key}"] = (100 + 10 * index + offset) * scale
    figures["clkq_ratio"] = 1.25 + offset / 1000
    figures["energy_ratio"] = 0.95 + offset / 1000
    return figures


def liberty(path, scale, places, area):
    values = {key: value * scale for key, value in (("cell_rise", 300), ("cell_fall", 310), ("clk_capacitance", 2),
                                                    ("setup_rise", 130), ("setup_fall", 190), ("hold_rise", -80),
                                                    ("hold_fall", -90))}
    return LibertyFigures(Path(path), values, dict.fromkeys(("cell_rise", "setup_rise"), places), area)


def scaled(figures, scale):
    return {key: value * scale for key, value in figures.items()}


def made_up(ours_area=38.3616, kit_area=36.7632, kit_place="between", changes=()):
    libraries = {"tt_025C_1v80": (liberty("build/lib/imprintflops__tt_025C_1v80.lib", 1.0, "grid", ours_area),
                                  liberty("/nokit/lib/sky130_fd_sc_hs__tt_025C_1v80.lib", 0.75, kit_place, kit_area))}
    alike = {"tt_025C_1v80": (OUR_FIGURES, scaled(OUR_FIGURES, 0.8)),
             "ss_100C_1v60": (scaled(OUR_FIGURES, 1.5), scaled(OUR_FIGURES, 1.1))}
    return compare.document("0123456789abcdef0123456789abcdef01234567", list(changes), CORNERS,
                            {"tt_025C_1v80": bench_figures(0), "ss_100C_1v60": bench_figures(50)}, libraries,
                            ["ss_100C_1v60"], alike, {"ours": (11.52, 3.33), "kit": (11.04, 3.33)},
                            "/nokit/lef/sky130_fd_sc_hs_merged.lef")


def test_document_of_made_up_figures():
    assert made_up() == (CASES / "expected.rst").read_text()


def test_uncommitted_changes_are_named():
    text = made_up(changes=["imprintflops/compare.py", "Makefile"])
    assert "with uncommitted changes to imprintflops/compare.py, Makefile." in " ".join(text.split())


@pytest.mark.parametrize("ours_area, kit_area", [(38.5, 36.7632), (38.3616, 36.5)])
def test_a_liberty_area_apart_from_its_lef_gets_a_row(ours_area, kit_area):
    text = made_up(ours_area, kit_area)
    assert f"area (um2)              {ours_area:.4f} {kit_area:.4f}" in text
    assert "The Liberty areas above differ from these." in " ".join(text.split())


@pytest.mark.parametrize("places, sentence", [
    (["grid", "between", "past"], "tables end before this point"),
    (["past", "between", "grid"], "tables end before this point"),
    (["grid", "between"], "tables do not hold this point"),
    (["between", "grid"], "tables do not hold this point"),
    (["grid", "grid"], "tables hold this point"),
])
def test_the_farthest_place_names_the_method(places, sentence):
    assert sentence in compare.place_sentence("The kit's", places)


def test_a_point_past_the_edge_is_said_once():
    text = " ".join(made_up(kit_place="past").split())
    assert "The kit's tables end before this point, so we extrapolate linearly" in text
    assert "we would extrapolate" not in text


def test_corners_of_one_process_are_labelled_by_name():
    assert compare.labels({"tt_025C_1v80": TT, "tt_100C_1v80": dict(TT, name="tt_100C_1v80")}) == {
        "tt_025C_1v80": "tt_025C_1v80", "tt_100C_1v80": "tt_100C_1v80"}


# FINDINGS

@pytest.mark.parametrize("values", [[1.0, 2.0, 1.5], [2.0, 1.0, 1.5], [1.5, 2.0, 1.0]])
def test_span_runs_from_the_least_to_the_greatest_in_any_order(values):
    assert compare.span(values, 2) == "1.00 to 2.00"


def test_span_of_values_equal_when_printed_is_one_value():
    assert compare.span([1.004, 0.996], 2) == "1.00"


def findings_of(tt_ours, tt_kit, ss_ours, ss_kit):
    alike = {"tt_025C_1v80": (dict(OUR_FIGURES, cell_rise=tt_ours), dict(OUR_FIGURES, cell_rise=tt_kit)),
             "ss_100C_1v60": (dict(OUR_FIGURES, cell_rise=ss_ours), dict(OUR_FIGURES, cell_rise=ss_kit))}
    return compare.findings(alike, compare.labels(CORNERS))


@pytest.mark.parametrize("figures", [(250.0, 200.0, 400.0, 500.0), (400.0, 500.0, 250.0, 200.0)])
def test_findings_span_the_corners_whichever_cell_is_faster(figures):
    assert findings_of(*figures)[0].startswith("At tt and ss, our CLK to Q delays are 0.80 to 1.25 times the kit's")


def test_a_kit_figure_of_zero_fails_naming_it():
    with pytest.raises(CompareError, match="ss_100C_1v60: the kit's cell_rise is 0"):
        findings_of(250.0, 200.0, 400.0, 0.0)


# NUMBERS THAT ARE NOT FINITE

@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "1e999"])
@pytest.mark.parametrize("old, new", [
    ('"0.30, 0.35"', '"0.30, {word}"'),
    ("capacitance : 0.0021;", "capacitance : {word};"),
    ("area : 12.5;", "area : {word};"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit ({word}, "pf");'),
])
def test_liberty_number_that_is_not_finite_fails(tmp_path, old, new, word):
    text = FLOP.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new.format(word=word), 1))
    with pytest.raises(CompareError, match=f"changed.lib:[0-9]+: .*'{word}' is not a finite number"):
        liberty_figures(path, "ifl_case_flop")


# WRITING THE NOTE

# The comparison with every input stood in for, so that only the note is written
STAND_IN = """\
import sys
from pathlib import Path
from imprintflops import compare
compare.DOC = Path(sys.argv[1])
compare.run_state = lambda: ("0" * 40, [])
compare.limit_corners = lambda: {}
compare.access.platform = lambda: Path("/nokit")
compare.lefsize.macro_size = lambda path, cell: (1.0, 1.0)
compare.characterised_alike = lambda corners: {}
compare.bench = lambda corners: {}
compare.document = lambda *arguments: "note\\n" * 1000
sys.exit(compare.main(None))
"""


def write_note(output, blocks=None):
    arguments = [sys.executable, "-c", STAND_IN, str(output)]
    return commands.run(arguments, blocks)


one_error = partial(commands.one_error, prefix="imprintflops compare")


def test_note_is_written_whole(tmp_path):
    result = write_note(tmp_path / "doc" / "comparison.rst")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "doc" / "comparison.rst").read_text() == "note\n" * 1000


def test_note_that_is_a_folder_fails(tmp_path):
    (tmp_path / "comparison.rst").mkdir()
    one_error(write_note(tmp_path / "comparison.rst"), "comparison.rst: is a folder")


def test_note_under_a_file_fails(tmp_path):
    (tmp_path / "doc").write_text("")
    one_error(write_note(tmp_path / "doc" / "comparison.rst"), "doc is not a folder")


def test_cut_write_keeps_the_old_note(tmp_path):
    output = tmp_path / "comparison.rst"
    output.write_text("old\n")
    one_error(write_note(output, blocks=1), "comparison.rst: File too large")
    assert output.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["comparison.rst"]


def test_bench_header_under_a_file_fails_naming_the_corner(tools, tmp_path):
    (tmp_path / "runs").write_text("")
    with pytest.raises(CompareError, match="^tt_025C_1v80: .*header.spice: .*runs/tt_025C_1v80 is not a folder"):
        compare.bench_corner(TT, KIT_BENCH / "ours.spice", tmp_path / "runs", "/nokit")
