import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from imprintflops import block
from imprintflops.block import (Block, BlockError, Instance, Master, Net, Row, Violation, failures, parse, summary,
                                violations)
from imprintflops.cli import main

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "block" / "results" / "sky130hs" / "scan_chain" / "base"
EDITS = ROOT / "tests" / "cases" / "block"
PLATFORM_LEF = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hs" / "lef"
OUR_LEFS = [ROOT / "views" / "lef" / "site.lef",
            *sorted(path for path in (ROOT / "views" / "lef").glob("ifl_*.lef"))]
LEFS = [PLATFORM_LEF / "sky130_fd_sc_hs_merged.lef", *OUR_LEFS]

specification = importlib.util.spec_from_file_location("cases", ROOT / "tests" / "cases" / "block" / "cases.py")
cases = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cases)

REPORT = """\
block: design ifl_case
block: units 1000
block: die 0 0 15840 13320
block: core 1440 3330 14400 9990
block: master ifl_tap_1 2 480 3330 CORE_WELLTAP
block: master ifl_sdfq_1 1 11520 3330 CORE
block: row ROW_0 ifl_hs R0 1440 3330 14400 6660
block: row ROW_1 ifl_hs MX 1440 6660 14400 9990
block: instances 3
block: instance tap_0 ifl_tap_1 PLACED R0 1440 3330 1920 6660
block: instance flop_0 ifl_sdfq_1 FIRM R0 2880 3330 14400 6660
block: instance tap_1 ifl_tap_1 PLACED MX 1440 6660 1920 9990
block: nets 2
block: net a SIGNAL wire
block: net clk CLOCK none
block: markers 0
block: done
"""

VIOLATION = """\
violation type: Metal Spacing
\tsrcs: net:a net:b
\tbbox = (3.1900, 10.3300) - (3.3250, 12.8700) on Layer met2
"""


def run(capsys, database, *lefs):
    arguments = ["block", str(database)]
    for lef in lefs:
        arguments += ["--lef", str(lef)]
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def run_case(capsys, tmp_path, name, lefs=LEFS):
    return run(capsys, cases.write(name, tmp_path), *lefs)


def fake_openroad(folder, body):
    path = folder / "openroad"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return folder


@pytest.fixture(scope="module")
def databases(tmp_path_factory):
    """The clean case as a .odb, and again after a check, which leaves its marker category in."""
    folder = tmp_path_factory.mktemp("odb")
    script = folder / "write.tcl"
    script.write_text("\n".join([
        *(f"read_lef {path}" for path in [PLATFORM_LEF / "sky130_fd_sc_hs.tlef", *LEFS]),
        f"read_def {cases.write('clean', folder)}",
        f"write_db {folder / 'clean.odb'}",
        f"drt::check_drc -output_file {folder / 'checked.rpt'} -marker_name imprintflops_block",
        f"write_db {folder / 'checked.odb'}",
    ]) + "\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                   cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


# CASES

def test_clean_block_passes(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "clean")
    assert status == 0, out
    rows = [line.split() for line in out.splitlines()]
    assert ["ifl_sdfq_1", "1"] in rows and ["ifl_tap_1", "2"] in rows
    assert "2 rows on ifl_hs: 1 R0, 1 MX" in out
    assert "1 of 4 row ends hold a flop" in out
    assert "flop_0 fixed at the right core edge in row ROW_0" in out
    assert "die 16.80 x 13.32 um, core 13.92 x 6.66 um" in out
    assert "utilisation 48.3 % without fills, 74.1 % with them" in out
    assert "2 signal nets, 0 without a wire" in out
    assert out.splitlines()[-1] == "violations = 0"


def test_one_row_and_one_instance_pass(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "one_row_one_instance")
    assert status == 0, out
    assert "1 row on ifl_hs: 1 R0" in out
    assert "1 of 2 row ends hold a flop" in out


def test_flop_at_the_left_edge_passes(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "flop_at_left_edge")
    assert status == 0, out
    assert "flop_0 fixed at the left core edge in row ROW_0" in out


@pytest.mark.parametrize("name", ["flop_placed", "flop_inside"])
def test_no_fixed_flop_at_the_edge_fails(capsys, tmp_path, name):
    status, out, _ = run_case(capsys, tmp_path, name)
    assert status == 1
    assert out.splitlines()[-1] == "ifl_case: no fixed ifl_sdfq_1 ends a row at the core edge"


def test_tap_beside_the_flop_at_the_edge_fails(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "tap_beside_flop")
    assert status == 1
    assert out.splitlines()[-2:] == ["ifl_case: flop_0, tap_2 all reach the right end of row ROW_0",
                                     "ifl_case: no fixed ifl_sdfq_1 ends a row at the core edge"]


def test_net_without_a_wire_fails_and_is_named(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "unwired_net")
    assert status == 1
    assert "3 signal nets, 1 without a wire" in out
    assert out.splitlines()[-1] == "ifl_case: signal net c has no wire"


def test_kit_master_fails_and_is_named(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "kit_master")
    assert status == 1
    assert out.splitlines()[-1] == "ifl_case: kit master sky130_fd_sc_hs__fill_2 has 1 instance"


def test_row_on_kit_site_fails_and_is_named(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "unit_row")
    assert status == 1
    assert out.splitlines()[-1] == "ifl_case: row ROW_1 is on site unit, not ifl_hs"


def test_one_routing_violation_fails_and_is_named(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "spacing")
    assert status == 1
    assert "violations = 1" in out
    assert out.splitlines()[-1] == (
        "ifl_case: routing violation Metal Spacing on met2 at (3.19, 10.33) - (3.325, 12.87) from net:a net:b")


def test_no_rows_fails(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "no_rows")
    assert status == 1
    assert out.splitlines()[-1] == "ifl_case: no rows"


def test_no_instances_fails(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "no_instances")
    assert status == 1
    assert out.splitlines()[-1] == "ifl_case: no instances"


def test_clean_database_passes(capsys, databases):
    status, out, _ = run(capsys, databases / "clean.odb")
    assert status == 0, out
    assert out.splitlines()[-1] == "violations = 0"


def test_database_with_the_check_category_fails(capsys, databases):
    status, _, err = run(capsys, databases / "checked.odb")
    assert status == 2
    assert "already holds a marker category imprintflops_block" in err


# CANNOT RUN

def test_missing_database_fails(capsys, tmp_path):
    status, _, err = run(capsys, tmp_path / "nokit.odb")
    assert status == 2
    assert "nokit.odb: no such file" in err


def test_garbled_database_fails(capsys, tmp_path):
    database = tmp_path / "garbled.odb"
    database.write_text("not a database\n")
    status, _, err = run(capsys, database)
    assert status == 2
    assert "not an OpenDB Database" in err


def test_garbled_def_fails(capsys, tmp_path):
    database = tmp_path / "garbled.def"
    database.write_text("VERSION 5.8 ;\nthis is not DEF\n")
    status, _, err = run(capsys, database, *LEFS)
    assert status == 2
    assert "DEFPARS-5500" in err


def test_unknown_master_fails(capsys, tmp_path):
    status, _, err = run_case(capsys, tmp_path, "kit_master", OUR_LEFS)
    assert status == 2
    assert "unknown library cell referenced (sky130_fd_sc_hs__fill_2)" in err


def test_openroad_error_fails(capsys, tmp_path):
    status, _, err = run_case(capsys, tmp_path, "no_gcell_grid")
    assert status == 2
    assert "DRT-0001" in err


def test_neither_odb_nor_def_fails(capsys, tmp_path):
    database = tmp_path / "clean.txt"
    database.write_text(cases.text("clean"))
    status, _, err = run(capsys, database)
    assert status == 2
    assert "neither a .odb nor a .def" in err


def test_lef_with_odb_fails(capsys, databases):
    status, _, err = run(capsys, databases / "clean.odb", *OUR_LEFS)
    assert status == 2
    assert "--lef is for a .def only" in err


def test_missing_lef_fails(capsys, tmp_path):
    status, _, err = run_case(capsys, tmp_path, "clean", [*LEFS, tmp_path / "nokit.lef"])
    assert status == 2
    assert "nokit.lef: no such file" in err


def test_openroad_missing_fails(capsys, monkeypatch, tmp_path):
    database = cases.write("clean", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(capsys, database, *LEFS)
    assert status == 2
    assert "openroad is not on PATH" in err


def test_time_out_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(fake_openroad(tmp_path, "exec /bin/sleep 5")))
    monkeypatch.setattr(block, "TIMEOUT", 1)
    status, _, err = run_case(capsys, tmp_path, "clean")
    assert status == 2
    assert "timed out after 1 s" in err


def test_crash_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(fake_openroad(tmp_path, "echo 'block: design ifl_case'\nexit 139")))
    status, _, err = run_case(capsys, tmp_path, "clean")
    assert status == 2
    assert "exit 139" in err


def test_unparsed_report_line_fails(capsys, monkeypatch, tmp_path):
    report = REPORT.replace("block: markers 0", "block: markers none")
    monkeypatch.setenv("PATH", str(fake_openroad(tmp_path, f": > \"$BLOCK_REPORT\"\n/bin/cat <<'END'\n{report}END")))
    status, _, err = run_case(capsys, tmp_path, "clean")
    assert status == 2
    assert "unparsed or repeated report line: 'block: markers none'" in err


def test_check_that_wrote_no_report_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(fake_openroad(tmp_path, f"/bin/cat <<'END'\n{REPORT}END")))
    status, _, err = run_case(capsys, tmp_path, "clean")
    assert status == 2
    assert "check_drc wrote no violation report" in err


def test_empty_report_against_a_marker_fails(capsys, monkeypatch, tmp_path):
    report = REPORT.replace("block: markers 0", "block: markers 1")
    monkeypatch.setenv("PATH", str(fake_openroad(tmp_path, f": > \"$BLOCK_REPORT\"\n/bin/cat <<'END'\n{report}END")))
    status, _, err = run_case(capsys, tmp_path, "clean")
    assert status == 2
    assert "lists 0 violations, the checker counted 1" in err


# BLOCK REPORT

def test_report_reads_the_block():
    result = parse("x\n" + REPORT)
    assert (result.design, result.units, result.die, result.core, result.markers) == (
        "ifl_case", 1000, (0, 0, 15840, 13320), (1440, 3330, 14400, 9990), 0)
    assert result.masters == {"ifl_tap_1": Master(2, 480, 3330, "CORE_WELLTAP"),
                              "ifl_sdfq_1": Master(1, 11520, 3330, "CORE")}
    assert result.rows == {"ROW_0": Row("ifl_hs", "R0", (1440, 3330, 14400, 6660)),
                           "ROW_1": Row("ifl_hs", "MX", (1440, 6660, 14400, 9990))}
    assert result.instances["flop_0"] == Instance("ifl_sdfq_1", "FIRM", "R0", (2880, 3330, 14400, 6660))
    assert list(result.instances) == ["tap_0", "flop_0", "tap_1"]
    assert result.nets == {"a": Net("SIGNAL", True), "clk": Net("CLOCK", False)}


def test_report_with_no_nets_reads():
    text = REPORT.replace("block: nets 2", "block: nets 0")
    text = text.replace("block: net a SIGNAL wire\n", "").replace("block: net clk CLOCK none\n", "")
    assert parse(text).nets == {}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("block: units 1000", "block: units 1000 um"), "unparsed"),
    (REPORT.replace("block: units 1000", "block: units 0"), "unparsed"),
    (REPORT.replace("block: master ifl_sdfq_1", "block: master ifl_tap_1"), "repeated"),
    (REPORT.replace("block: row ROW_1", "block: row ROW_0"), "repeated"),
    (REPORT.replace("block: core", "block: die"), "repeated"),
    (REPORT + "block: markers 0\n", "after the end"),
    (REPORT.replace("block: done\n", ""), "no end"),
    (REPORT.replace("block: markers 0\n", ""), "no markers"),
    (REPORT.replace("block: core 1440 3330 14400 9990\n", ""), "no core"),
    (REPORT.replace("MX 1440 6660 14400 9990", "MX 1440 6660 14400"), "unparsed"),
    (REPORT.replace("ifl_hs R0 1440", "ifl_hs R0 1440.0"), "unparsed"),
    (REPORT.replace("block: instances 3", "block: instances three"), "unparsed"),
    (REPORT.replace("block: instances 3\n", ""), "unparsed"),
    (REPORT.replace("block: instances 3\n", "").replace("block: nets", "block: instances 3\nblock: nets"), "unparsed"),
    (REPORT.replace("FIRM R0 2880 3330 14400 6660", "FIRM R0 2880 3330 14400"), "unparsed"),
    (REPORT.replace("FIRM R0 2880", "FIRM R0 x"), "unparsed"),
    (REPORT.replace("instance tap_1", "instance tap_0"), "repeated"),
    (REPORT.replace("block: instances 3", "block: instances 4"), "lists 3 instances of 4"),
    (REPORT.replace("block: instances 3", "block: instances 2"), "lists 3 instances of 2"),
    (REPORT.replace("block: master ifl_tap_1 2", "block: master ifl_tap_1 3"), "disagree with the master counts"),
    (REPORT.replace("instance flop_0 ifl_sdfq_1", "instance flop_0 ifl_sdfq_2"), "disagree with the master counts"),
    (REPORT.replace("block: nets 2", "block: nets two"), "unparsed"),
    (REPORT.replace("block: nets 2\n", ""), "unparsed"),
    (REPORT.replace("block: net a SIGNAL wire", "block: net a SIGNAL routed"), "unparsed"),
    (REPORT.replace("block: net a SIGNAL wire", "block: net a wire"), "unparsed"),
    (REPORT.replace("block: net clk", "block: net a"), "repeated"),
    (REPORT.replace("block: nets 2", "block: nets 3"), "lists 2 signal nets of 3"),
    (REPORT.replace("block: nets 2", "block: nets 1"), "lists 2 signal nets of 1"),
    (REPORT.replace("block: nets 2\nblock: net a SIGNAL wire\nblock: net clk CLOCK none\n", ""), "no nets"),
    ("".join(line for line in REPORT.splitlines(keepends=True) if "block: instance" not in line), "no instances"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(BlockError, match=message):
        parse(text)


# VIOLATION REPORT

def test_violation_report_reads_each_violation():
    text = VIOLATION + VIOLATION.replace("\tbbox", "\tcomment: two nets\n\tbbox").replace("met2", "-")
    assert violations(text) == [
        Violation("Metal Spacing", "net:a net:b", (3.19, 10.33, 3.325, 12.87), "met2"),
        Violation("Metal Spacing", "net:a net:b", (3.19, 10.33, 3.325, 12.87), "-"),
    ]


def test_empty_violation_report_has_none():
    assert violations("") == []


@pytest.mark.parametrize("text, message", [
    ("Metal Spacing\n", "unparsed line 1"),
    (VIOLATION.replace("\tsrcs:", "\tsources:"), "line 2 is not its sources"),
    (VIOLATION.replace("3.1900", "3.19"), "line 3 is not its box"),
    (VIOLATION.rsplit("\t", 1)[0], "line 3 is not its box"),
    (VIOLATION + "\n", "unparsed line 4"),
])
def test_garbled_violation_report_fails(text, message):
    with pytest.raises(BlockError, match=message):
        violations(text)


# FAILURES

def flop(x0=0, status="FIRM", y0=0):
    return Instance("ifl_sdfq_1", status, "R0", (x0, y0, x0 + 11520, y0 + 3330))


def tap(x0, y0=0):
    return Instance("ifl_tap_1", "LOCKED", "R0", (x0, y0, x0 + 480, y0 + 3330))


def good_block(**changes):
    result = Block(design="ifl_case", units=1000, die=(0, 0, 12000, 3330), core=(0, 0, 12000, 3330), markers=0,
                   masters={"ifl_sdfq_1": Master(1, 11520, 3330, "CORE"),
                            "ifl_tap_1": Master(1, 480, 3330, "CORE_WELLTAP")},
                   rows={"ROW_0": Row("ifl_hs", "R0", (0, 0, 12000, 3330))},
                   instances={"flop_0": flop(), "tap_0": tap(11520)},
                   nets={"a": Net("SIGNAL", True)})
    for name, value in changes.items():
        setattr(result, name, value)
    return result


def test_good_block_has_no_failures():
    assert failures(good_block(), []) == []
    assert "flop_0 fixed at the left core edge in row ROW_0" in summary(good_block(), [])


@pytest.mark.parametrize("rows", [
    {"ROW_0": Row("ifl_hs", "R0", (0, 0, 12000, 3330)), "ROW_1": Row("unit", "MX", (0, 3330, 12000, 6660))},
    {"ROW_1": Row("unit", "MX", (0, 3330, 12000, 6660)), "ROW_0": Row("ifl_hs", "R0", (0, 0, 12000, 3330))},
])
def test_kit_row_fails_in_either_order(rows):
    assert failures(good_block(rows=rows), []) == ["row ROW_1 is on site unit, not ifl_hs"]


@pytest.mark.parametrize("names", [
    ["ifl_tap_1", "sky130_fd_sc_hs__tapvpwrvgnd_1"],
    ["sky130_fd_sc_hs__tapvpwrvgnd_1", "ifl_tap_1"],
])
def test_kit_master_fails_in_either_order(names):
    masters = {name: Master(3, 480, 3330, "CORE_WELLTAP") for name in names}
    assert failures(good_block(masters=masters), []) == ["kit master sky130_fd_sc_hs__tapvpwrvgnd_1 has 3 instances"]


def test_violations_past_the_shown_are_counted():
    found = [Violation("Metal Spacing", "net:a net:b", (0, 0, 1, 1), "met2")] * (block.SHOWN + 1)
    lines = failures(good_block(), found)
    assert len(lines) == block.SHOWN + 1
    assert lines[-1] == "and 1 more routing violations"


# UNWIRED NETS

@pytest.mark.parametrize("nets", [
    {"b": Net("SIGNAL", False), "a": Net("CLOCK", False), "c": Net("SIGNAL", True)},
    {"c": Net("SIGNAL", True), "a": Net("CLOCK", False), "b": Net("SIGNAL", False)},
])
def test_each_net_without_a_wire_fails_in_name_order(nets):
    assert failures(good_block(nets=nets), []) == ["signal net a has no wire", "signal net b has no wire"]
    assert "3 signal nets, 2 without a wire" in summary(good_block(nets=nets), [])


def test_nets_without_a_wire_past_the_shown_are_counted():
    nets = {f"n{index:02}": Net("SIGNAL", False) for index in range(block.SHOWN + 2)}
    lines = failures(good_block(nets=nets), [])
    assert len(lines) == block.SHOWN + 1
    assert lines[0] == "signal net n00 has no wire"
    assert lines[-1] == "and 2 more signal nets without a wire"


# ROW-END FLOP

def test_flop_at_the_right_edge_passes():
    instances = {"tap_0": tap(0), "flop_0": flop(480)}
    assert failures(good_block(instances=instances), []) == []
    assert "flop_0 fixed at the right core edge in row ROW_0" in summary(good_block(instances=instances), [])


@pytest.mark.parametrize("instances", [
    {"flop_0": flop(0, "PLACED"), "tap_0": tap(11520)},
    {"flop_0": flop(0, "LOCKED"), "tap_0": tap(11520)},
    {"tap_0": tap(0), "flop_0": flop(480, "PLACED")},
])
def test_flop_that_is_not_fixed_fails(instances):
    assert failures(good_block(instances=instances), []) == ["no fixed ifl_sdfq_1 ends a row at the core edge"]


def test_flop_one_site_inside_the_edge_fails():
    instances = {"flop_0": flop(480), "tap_0": tap(0)}
    rows = {"ROW_0": Row("ifl_hs", "R0", (0, 0, 12480, 3330))}
    result = good_block(instances=instances, rows=rows, core=(0, 0, 12480, 3330))
    assert failures(result, []) == ["no fixed ifl_sdfq_1 ends a row at the core edge"]
    assert "0 of 2 row ends hold a flop" in summary(result, [])


@pytest.mark.parametrize("core, instances", [
    ((-480, 0, 12000, 3330), {"flop_0": flop(0), "tap_0": tap(11520)}),
    ((0, 0, 12480, 3330), {"tap_0": tap(0), "flop_0": flop(480)}),
])
def test_flop_at_a_row_end_inside_the_core_fails(core, instances):
    result = good_block(core=core, instances=instances)
    assert failures(result, []) == ["no fixed ifl_sdfq_1 ends a row at the core edge"]
    assert "1 of 2 row ends hold a flop" in summary(result, [])


@pytest.mark.parametrize("instances", [
    {"flop_0": flop(), "tap_0": tap(11520), "tap_1": tap(0)},
    {"tap_1": tap(0), "tap_0": tap(11520), "flop_0": flop()},
])
def test_tap_beside_the_flop_at_the_edge_fails_in_either_order(instances):
    assert failures(good_block(instances=instances), []) == [
        "flop_0, tap_1 all reach the left end of row ROW_0",
        "no fixed ifl_sdfq_1 ends a row at the core edge"]


def test_flop_of_another_row_height_ends_no_row():
    instances = {"flop_0": Instance("ifl_sdfq_1", "FIRM", "R0", (0, 0, 11520, 6660)), "tap_0": tap(11520)}
    assert failures(good_block(instances=instances), []) == ["no fixed ifl_sdfq_1 ends a row at the core edge"]


@pytest.mark.parametrize("rows", [
    {"ROW_0": Row("ifl_hs", "R0", (0, 0, 12000, 3330)), "ROW_1": Row("ifl_hs", "MX", (0, 3330, 12000, 6660))},
    {"ROW_1": Row("ifl_hs", "MX", (0, 3330, 12000, 6660)), "ROW_0": Row("ifl_hs", "R0", (0, 0, 12000, 3330))},
])
def test_flop_in_either_row_order_is_found(rows):
    instances = {"tap_0": tap(0), "tap_1": tap(11520, 3330), "flop_0": flop(0, "FIRM", 3330)}
    result = good_block(rows=rows, instances=instances, core=(0, 0, 12000, 6660))
    assert failures(result, []) == []
    assert "1 of 4 row ends hold a flop" in summary(result, [])
    assert "flop_0 fixed at the left core edge in row ROW_1" in summary(result, [])


def test_flop_of_another_master_is_no_row_end_flop():
    instances = {"flop_0": Instance("ifl_sdfq_2", "FIRM", "R0", (0, 0, 11520, 3330)), "tap_0": tap(11520)}
    assert failures(good_block(instances=instances), []) == ["no fixed ifl_sdfq_1 ends a row at the core edge"]


# BUILT BLOCK
# make block builds these databases. Each broken copy is written by a script
# in tests/cases/block from the final database.

def edited(tmp_path, script, **settings):
    database = tmp_path / "edited.odb"
    environment = os.environ | {"EDIT_INPUT": str(BUILT / "6_final.odb"), "EDIT_OUTPUT": str(database)}
    environment |= {f"EDIT_{name.upper()}": value for name, value in settings.items()}
    subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(EDITS / script)],
                   cwd=tmp_path, env=environment, check=True, capture_output=True, timeout=120)
    return database


@pytest.mark.built
def test_built_block_passes(capsys):
    status, out, _ = run(capsys, BUILT / "6_final.odb")
    assert status == 0, out
    assert re.search(r"^flop_\d+ fixed at the right core edge in row ROW_\d+$", out, re.M), out
    assert re.search(r"^(\d+) signal nets, 0 without a wire$", out, re.M), out


@pytest.mark.built
def test_routing_stage_database_fails(capsys):
    status, out, _ = run(capsys, BUILT / "5_1_grt.odb")
    assert status == 1
    match = re.search(r"^(\d+) signal nets, (\d+) without a wire$", out, re.M)
    assert match and int(match.group(1)) > 0 and match.group(1) == match.group(2), out
    assert "ifl_scan_chain: signal net clk has no wire" in out.splitlines()


@pytest.mark.built
def test_one_unrouted_net_fails(capsys, tmp_path):
    status, out, _ = run(capsys, edited(tmp_path, "unroute_net.tcl", net="scan_enable"))
    assert status == 1
    assert re.search(r"^\d+ signal nets, 1 without a wire$", out, re.M), out
    assert "ifl_scan_chain: signal net scan_enable has no wire" in out.splitlines()


@pytest.mark.built
@pytest.mark.parametrize("status, step", [("PLACED", 0), ("FIRM", -480)])
def test_database_without_the_row_end_flop_fails(capsys, tmp_path, status, step):
    database = edited(tmp_path, "move_flop.tcl", status=status, step=str(step))
    result, out, _ = run(capsys, database)
    assert result == 1
    assert "ifl_scan_chain: no fixed ifl_sdfq_1 ends a row at the core edge" in out.splitlines()
