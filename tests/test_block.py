import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from imprintflops import block
from imprintflops.block import Block, BlockError, Master, Violation, failures, parse, violations
from imprintflops.cli import main

ROOT = Path(__file__).parent.parent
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
block: master ifl_fill_8 1 3840 3330 CORE_SPACER
block: row ROW_0 ifl_hs R0
block: row ROW_1 ifl_hs MX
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
    assert "die 15.84 x 13.32 um, core 12.96 x 6.66 um" in out
    assert "utilisation 48.1 % without fills, 75.9 % with them" in out
    assert out.splitlines()[-1] == "violations = 0"


def test_one_row_and_one_instance_pass(capsys, tmp_path):
    status, out, _ = run_case(capsys, tmp_path, "one_row_one_instance")
    assert status == 0, out
    assert "1 row on ifl_hs: 1 R0" in out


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
                              "ifl_fill_8": Master(1, 3840, 3330, "CORE_SPACER")}
    assert result.rows == {"ROW_0": ("ifl_hs", "R0"), "ROW_1": ("ifl_hs", "MX")}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("block: units 1000", "block: units 1000 um"), "unparsed"),
    (REPORT.replace("block: units 1000", "block: units 0"), "unparsed"),
    (REPORT.replace("block: master ifl_fill_8", "block: master ifl_tap_1"), "repeated"),
    (REPORT.replace("block: row ROW_1", "block: row ROW_0"), "repeated"),
    (REPORT.replace("block: core", "block: die"), "repeated"),
    (REPORT + "block: markers 0\n", "after the end"),
    (REPORT.replace("block: done\n", ""), "no end"),
    (REPORT.replace("block: markers 0\n", ""), "no markers"),
    (REPORT.replace("block: core 1440 3330 14400 9990\n", ""), "no core"),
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

def good_block(**changes):
    result = Block(design="ifl_case", units=1000, die=(0, 0, 100, 100), core=(0, 0, 100, 100), markers=0,
                   masters={"ifl_tap_1": Master(1, 480, 3330, "CORE_WELLTAP")}, rows={"ROW_0": ("ifl_hs", "R0")})
    for name, value in changes.items():
        setattr(result, name, value)
    return result


def test_good_block_has_no_failures():
    assert failures(good_block(), []) == []


@pytest.mark.parametrize("rows", [
    {"ROW_0": ("ifl_hs", "R0"), "ROW_1": ("unit", "MX")},
    {"ROW_1": ("unit", "MX"), "ROW_0": ("ifl_hs", "R0")},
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
