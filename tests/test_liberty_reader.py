import os
import time
from pathlib import Path

import pytest

from imprintflops import liberty
from imprintflops.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
KIT_LIBERTY = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"


def test_small_library_reads_whole():
    library = liberty.read(SMALL)
    assert library.kind == "library" and library.name == "ifl_case"
    assert library.get("delay_model") == "table_lookup"
    assert library.complex_values("capacitive_load_unit") == [["1.0", "pf"]]

    cell = library.subgroup("cell", "ifl_case_inv")
    assert float(cell.get("area")) == 1.5984
    assert cell.subgroup("pin", "A").get("direction") == "input"
    assert cell.subgroup("pin", "Y").get("function") == "!A"

    table = cell.subgroup("pin", "Y").subgroup("timing").subgroup("cell_rise").table()
    assert table.index_1 == [0.01, 0.5]
    assert table.index_2 == [0.001, 0.01, 0.1]
    assert table.rows == [[0.011, 0.012, 0.013], [0.021, 0.022, -0.023]]
    assert table.line == 29


def test_platform_library_reads_whole_in_reasonable_time():
    start = time.monotonic()
    library = liberty.read(KIT_LIBERTY)
    seconds = time.monotonic() - start
    cell = library.subgroup("cell", "sky130_fd_sc_hs__sdfxtp_1")
    arc = cell.subgroup("pin", "Q").subgroup("timing")
    assert arc.get("timing_type") == "rising_edge"
    table = arc.subgroup("cell_rise").table()
    assert len(table.rows) == len(table.index_1) and len(table.rows[0]) == len(table.index_2)
    assert seconds < 60, f"{seconds:.1f} s"


@pytest.mark.parametrize("cut, line, message", [
    ('delay_model : "table_lo', 4, "string is not closed"),
    ("area :", 15, "file ends after area :"),
    ('cell ("ifl_case_inv") {', 14, "file ends inside cell \\(ifl_case_inv\\) of line 14"),
    ('"0.011, 0.012, 0.013", \\\n', 32, "file ends after values \\("),
    ("    }\n", 37, "file ends inside library \\(ifl_case\\) of line 2"),
])
def test_truncated_file_fails_naming_the_line(cut, line, message):
    text = SMALL.read_text()
    end = text.rindex(cut) + len(cut)
    with pytest.raises(LibertyError, match=f"^truncated.lib:{line}: .*{message}"):
        liberty.parse(text[:end], "truncated.lib")


def test_comment_cut_off_fails():
    text = SMALL.read_text()
    with pytest.raises(LibertyError, match="^truncated.lib:1: comment is not closed"):
        liberty.parse(text[:20], "truncated.lib")


@pytest.mark.parametrize("old, new, line, message", [
    ('"0.021, 0.022, -2.3e-2"', '"0.021, 0.0x22, -2.3e-2"', 32, "values: '0.0x22' is not a number"),
    ("area : 1.5984;", "area : 1.5984", 16, "';' should follow area : 1.5984"),
    ('index_2 ("1, 2, 3");', 'index_2 ("1, 2, 3";', 12, "',' or '\\)' should follow index_2"),
    ("        }\n        pin (\"Y\")", "        }}\n        pin (\"Y\")", 38, "'}' closes no group"),
    ("function : \"!A\";", "function : \"!A;", 26, "string is not closed"),
    ("direction : input;", "direction : in\\put;", 21, "cannot read"),
])
def test_garbled_file_fails_naming_the_line(old, new, line, message):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(LibertyError, match=f"^garbled.lib:{line}: .*{message}"):
        liberty.parse(text.replace(old, new, 1), "garbled.lib")


@pytest.mark.parametrize("old, new, message", [
    ('"0.021, 0.022, -2.3e-2"', '"0.021, 0.022"', "values do not fill the 2 x 3 grid"),
    ('"0.011, 0.012, 0.013", \\\n                            ', "", "values do not fill the 2 x 3 grid"),
    ('index_1 ("0.01, 0.5");', 'index_1 ("0.01, 0.5, 1.0");', "values do not fill the 3 x 3 grid"),
    ("values (", "numbers (", "has no values"),
])
def test_table_that_does_not_fill_its_indices_fails(old, new, message):
    text = SMALL.read_text()
    assert old in text
    cell = liberty.parse(text.replace(old, new, 1), "table.lib").subgroup("cell", "ifl_case_inv")
    with pytest.raises(LibertyError, match=f"^table.lib:29: cell_rise.* {message}"):
        cell.subgroup("pin", "Y").subgroup("timing").subgroup("cell_rise").table()


def test_attribute_outside_the_library_fails():
    with pytest.raises(LibertyError, match="^top.lib:1: attribute area outside the library group"):
        liberty.parse('area : 1;\nlibrary ("x") {\n}\n', "top.lib")


def test_two_libraries_fail():
    with pytest.raises(LibertyError, match="2 top-level groups"):
        liberty.parse('library ("a") {\n}\nlibrary ("b") {\n}\n', "two.lib")


@pytest.mark.parametrize("text, message", [("", "empty"), ("  \n", "empty")])
def test_empty_file_fails(tmp_path, text, message):
    path = tmp_path / "empty.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=f"empty.lib: {message}"):
        liberty.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib: no such file"):
        liberty.read(tmp_path / "nokit.lib")
