import importlib.util
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from imprintflops import cli, lvsread

CASES = Path(__file__).parent / "cases" / "lvs"
SETUP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"

# Cases that the reader gets wrong, by case and layout side, with the reason
MISSES = {
    ("layout_without_ports_strap", 2): "netgen cuts the pin table short with the schematic first, so the "
                                       "missing layout ports go unseen and the strap reads as short",
}


def case_names():
    return sorted(path.parent.name for path in CASES.glob("*/case.toml"))


def netgen(name, layout, folder):
    case = tomllib.loads((CASES / name / "case.toml").read_text())
    layout_circuit = f"{CASES / name / 'layout.spice'} {case['layout_top']}"
    schematic_circuit = f"{CASES / name / 'schematic.spice'} {case['schematic_top']}"
    circuits = [layout_circuit, schematic_circuit] if layout == 1 else [schematic_circuit, layout_circuit]
    report = folder / f"{name}_{layout}.out"
    run = subprocess.run(["netgen", "-batch", "lvs", *circuits, str(SETUP), str(report)],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert report.is_file(), f"netgen wrote no report for {name}"
    return case, report


def runs():
    for name in case_names():
        for layout in (1, 2):
            reason = MISSES.get((name, layout))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(name, layout, marks=marks, id=f"{name}-layout{layout}")


# CASES THROUGH NETGEN

def test_setup_file_is_the_kits():
    assert SETUP.is_file(), f"{SETUP} is missing"


@pytest.mark.parametrize("name, layout", runs())
def test_case(name, layout, tmp_path):
    case, report = netgen(name, layout, tmp_path)
    reading = lvsread.read_report(report, layout)

    assert reading.classes == case["class"], reading.causes + reading.notes
    assert reading.layout.devices == case["layout_devices"]
    assert reading.schematic.devices == case["schematic_devices"]
    if "layout_nets" in case:
        assert (reading.layout.nets, reading.schematic.nets) == (case["layout_nets"], case["schematic_nets"])


def test_cases_are_the_generators():
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    written = module.case_files()
    assert written, "the generator wrote no case"
    for relative, text in written.items():
        assert (CASES / relative).read_text() == text, f"{relative} differs from write_cases.py"
    assert case_names() == sorted({relative.split("/")[0] for relative in written})


# READER ON ITS OWN

@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reports")
    return {name: netgen(name, 1, folder)[1].read_text()
            for name in ("clean_match", "deleted_wire", "missing_body_pins", "missing_body_pins_cell", "rail_strap",
                         "layout_without_ports_strap")}


def read_text(text, layout, tmp_path, name="report.out"):
    path = tmp_path / name
    path.write_text(text)
    return lvsread.read_report(path, layout)


def with_counts(text, cells, layout_nets, schematic_nets):
    text = text.replace("ifl_sdfq_1 (4)", f"ifl_sdfq_1 ({cells})")
    return (text.replace("Number of nets: 13 **Mismatch**", f"Number of nets: {layout_nets} **Mismatch**", 1)
                .replace("Number of nets: 21 **Mismatch**", f"Number of nets: {schematic_nets} **Mismatch**", 1))


def test_two_cells_one_net_apart_is_not_setup(reports, tmp_path):
    reading = read_text(with_counts(reports["missing_body_pins"], 2, 13, 14), 1, tmp_path)
    assert reading.classes == ["short"]


def test_two_cells_two_nets_apart_reads_both_ways(reports, tmp_path):
    reading = read_text(with_counts(reports["missing_body_pins"], 2, 13, 15), 1, tmp_path)
    assert reading.classes == ["setup", "short"]


def test_two_cells_four_nets_apart_is_setup(reports, tmp_path):
    reading = read_text(with_counts(reports["missing_body_pins"], 2, 13, 17), 1, tmp_path)
    assert reading.classes == ["setup"]


def test_two_cells_three_nets_apart_is_not_setup(reports, tmp_path):
    reading = read_text(with_counts(reports["missing_body_pins"], 2, 13, 16), 1, tmp_path)
    assert reading.classes == ["short"]


def test_one_cell_one_net_apart_is_not_setup(reports, tmp_path):
    reading = read_text(with_counts(reports["missing_body_pins"], 1, 13, 14), 1, tmp_path)
    assert reading.classes == ["short"]


def test_port_lost_to_a_short_is_not_setup(reports, tmp_path):
    reading = read_text(reports["rail_strap"], 1, tmp_path)
    assert reading.classes == ["short"]
    assert reading.causes == []


def test_port_lost_without_a_short_is_setup(reports, tmp_path):
    text = reports["rail_strap"].replace("Number of nets: 25 **Mismatch**", "Number of nets: 26 **Mismatch**", 1)
    reading = read_text(text, 1, tmp_path)
    assert reading.classes == ["setup"]
    assert "VGND only in the schematic" in reading.causes[0]


def test_labelled_body_nets_are_setup(reports, tmp_path):
    reading = read_text(reports["missing_body_pins_cell"], 1, tmp_path)
    assert reading.classes == ["setup"]
    assert reading.causes == ["body nets VNB VPB of the layout have no counterpart"]


def test_unlabelled_body_nets_are_not_setup(reports, tmp_path):
    text = (reports["missing_body_pins_cell"].replace("Net: VNB ", "Net: w_1#", 1)
            .replace("Net: VPB ", "Net: w_2#", 1))
    assert read_text(text, 1, tmp_path).classes == ["open"]


def test_layout_without_pins_names_no_port(reports, tmp_path):
    reading = read_text(reports["layout_without_ports_strap"], 1, tmp_path)
    assert reading.classes == ["setup"]
    assert "none only in the layout" in reading.causes[0]


def test_layout_side_turns_open_into_short(reports, tmp_path):
    assert read_text(reports["deleted_wire"], 1, tmp_path).classes == ["open"]
    assert read_text(reports["deleted_wire"], 2, tmp_path).classes == ["short"]


def test_layout_side_swaps_the_counts(reports, tmp_path):
    first = read_text(reports["deleted_wire"], 1, tmp_path)
    second = read_text(reports["deleted_wire"], 2, tmp_path)
    assert (first.layout.nets, first.schematic.nets) == (27, 26)
    assert (second.layout.nets, second.schematic.nets) == (26, 27)


def test_match_needs_no_property_error(reports, tmp_path):
    text = reports["clean_match"].replace("Final result: Circuits match uniquely.",
                                          "Final result: Circuits match uniquely.\nProperty errors were found.")
    assert read_text(text, 1, tmp_path).classes == ["property"]


def test_match_with_symmetries_is_a_match(reports, tmp_path):
    text = (reports["clean_match"].replace("Netlists match uniquely.", "Netlists match with 2 symmetries.")
            .replace("Final result: Circuits match uniquely.", "Final result: Circuits match with 2 symmetries."))
    assert read_text(text, 1, tmp_path).classes == ["match"]


def test_failed_subcell_is_no_match(reports, tmp_path):
    text = reports["clean_match"].replace("Final result: Circuits match uniquely.",
                                          "Final result: Subcell(s) failed matching.")
    assert read_text(text, 1, tmp_path).classes == ["swap"]


def test_port_and_property_errors_are_property(reports, tmp_path):
    text = reports["clean_match"].replace("Netlists match uniquely.",
                                          "Netlists match uniquely with port errors and property errors.")
    assert read_text(text, 1, tmp_path).classes == ["property"]


def failing(text, tmp_path, message):
    with pytest.raises(lvsread.ReportError, match=message):
        read_text(text, 1, tmp_path)


def test_report_cut_mid_table_fails(reports, tmp_path):
    text = reports["clean_match"]
    failing(text[:text.index("Number of nets")], tmp_path, "cut short|no number of nets")


def test_count_that_is_not_a_number_fails(reports, tmp_path):
    failing(reports["clean_match"].replace("Number of nets: 26", "Number of nets: 2x", 1), tmp_path, "not a count")


def test_non_utf8_report_fails(reports, tmp_path):
    path = tmp_path / "report.out"
    path.write_bytes(reports["clean_match"].encode() + b"\xff\xfe")
    with pytest.raises(lvsread.ReportError, match="not UTF-8"):
        lvsread.read_report(path, 1)


def test_empty_report_fails(tmp_path):
    failing("", tmp_path, "empty")


def test_missing_report_fails(tmp_path):
    with pytest.raises(lvsread.ReportError, match="cannot read"):
        lvsread.read_report(tmp_path / "absent.out", 1)


def test_report_without_final_result_fails(reports, tmp_path):
    failing(reports["clean_match"].replace("Final result:", "Result:"), tmp_path, "0 final results")


def test_report_without_summary_fails(reports, tmp_path):
    failing(reports["clean_match"].replace("Subcircuit summary:", "Summary:"), tmp_path, "no subcircuit summary")


def test_report_without_top_pin_table_fails(reports, tmp_path):
    text = reports["clean_match"]
    top_pins = text.rindex("Subcircuit pins:")
    failing(text[:top_pins] + text[text.index("Final result:", top_pins):], tmp_path, "no pin table")


def test_two_top_level_comparisons_fail(reports, tmp_path):
    text = reports["clean_match"]
    top = text[text.index("Subcircuit summary:"):text.index("Final result:")]
    failing(text.replace(top, top + top), tmp_path, "two top-level comparisons")


def test_unreadable_summary_row_fails(reports, tmp_path):
    text = reports["clean_match"].replace("sky130_fd_pr__nfet_01v8 (18->17)", "sky130_fd_pr__nfet_01v8 18 to 17", 1)
    failing(text, tmp_path, "cannot read summary cell")


# COMMAND

def test_command_exits_0_on_a_match(reports, tmp_path, capsys):
    path = tmp_path / "report.out"
    path.write_text(reports["clean_match"])
    assert cli.main(["lvsread", str(path), "--layout", "1"]) == 0
    output = capsys.readouterr().out
    assert "layout     ifl_sdfq_1: 34 devices, 26 nets" in output
    assert output.splitlines()[-1] == "class: match"


def test_command_exits_1_on_an_open(reports, tmp_path, capsys):
    path = tmp_path / "report.out"
    path.write_text(reports["deleted_wire"])
    assert cli.main(["lvsread", str(path), "--layout", "1"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "class: open"


def test_command_without_layout_exits_2(reports, tmp_path, capsys):
    path = tmp_path / "report.out"
    path.write_text(reports["clean_match"])
    assert cli.main(["lvsread", str(path)]) == 2
    assert "--layout" in capsys.readouterr().err


def test_command_on_a_garbled_report_exits_2(tmp_path, capsys):
    path = tmp_path / "report.out"
    path.write_bytes(b"\xff")
    assert cli.main(["lvsread", str(path), "--layout", "2"]) == 2
    assert "not UTF-8" in capsys.readouterr().err
