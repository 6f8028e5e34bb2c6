import os
import re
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
    ('index_2 ("0.001, 0.01, 0.1");', 'index_2 ("0.001, 0.01, 0.1, 1.0");', "values do not fill the 2 x 4 grid"),
    ('index_1 ("0.01, 0.5");\n                    index_2 ("0.001, 0.01, 0.1");', 'index_1 ("0.01, 0.5, 1.0");',
     "values do not fill the 3 x 3 grid"),
    ('index_1 ("0.01, 0.5");\n                    index_2 ("0.001, 0.01, 0.1");', 'index_2 ("0.001, 0.01");',
     "values do not fill the 2 x 2 grid"),
])
def test_table_that_does_not_fill_its_indices_fails(old, new, message):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(LibertyError, match=f"^table.lib:29: cell_rise.* {message}"):
        liberty.parse(text.replace(old, new, 1), "table.lib")


def test_table_that_fills_its_template_reads():
    text = SMALL.read_text().replace('index_1 ("0.01, 0.5");\n                    index_2 ("0.001, 0.01, 0.1");', "")
    table = liberty.parse(text, "table.lib").subgroup("cell", "ifl_case_inv").subgroup("pin", "Y")\
        .subgroup("timing").subgroup("cell_rise").table()
    assert table.rows == [[0.011, 0.012, 0.013], [0.021, 0.022, -0.023]]


def test_one_index_takes_one_row():
    text = SMALL.read_text().replace('index_1 ("0.01, 0.5");\n                    index_2 ("0.001, 0.01, 0.1");',
                                     'index_1 ("0.01, 0.5, 1.0");').replace('"0.011, 0.012, 0.013", \\\n', "")
    table = liberty.parse(text.replace('cell_rise ("delay_2x3")', 'cell_rise ("scalar")'), "table.lib").subgroup("cell", "ifl_case_inv")\
        .subgroup("pin", "Y").subgroup("timing").subgroup("cell_rise").table()
    assert (table.index_1, table.index_2, table.rows) == ([0.01, 0.5, 1.0], None, [[0.021, 0.022, -0.023]])


def test_one_index_that_its_row_does_not_fill_fails():
    text = SMALL.read_text().replace('index_1 ("0.01, 0.5");\n                    index_2 ("0.001, 0.01, 0.1");',
                                     'index_1 ("0.01, 0.5, 1.0");').replace('"0.011, 0.012, 0.013", \\\n', "")
    text = text.replace('cell_rise ("delay_2x3")', 'cell_rise ("scalar")').replace("0.022, -2.3e-2", "0.022")
    with pytest.raises(LibertyError, match="^table.lib:29: cell_rise: values do not fill the 1 x 3 grid"):
        liberty.parse(text, "table.lib")


def test_table_without_values_fails_when_read():
    text = SMALL.read_text().replace("values (", "numbers (", 1)
    cell = liberty.parse(text, "table.lib").subgroup("cell", "ifl_case_inv")
    with pytest.raises(LibertyError, match="^table.lib:29: cell_rise has no values"):
        cell.subgroup("pin", "Y").subgroup("timing").subgroup("cell_rise").table()


# NUMBERS AND REPEATS

@pytest.mark.parametrize("word", ["nan", "NaN", "inf", "-inf", "+inf", "Infinity", "1e999", "-1e999", "1.8e308"])
@pytest.mark.parametrize("old, new, line", [
    ('"0.021, 0.022, -2.3e-2"', '"0.021, {word}, -2.3e-2"', 32),
    ('index_2 ("0.001, 0.01, 0.1");', 'index_2 ("0.001, {word}, 0.1");', 31),
    ('index_1 ("1, 2");', 'index_1 ("1, {word}");', 11),
    ("area : 1.5984;", "area : {word};", 15),
    ("capacitance : 0.0021;", 'capacitance : "{word}";', 22),
    ('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", {word});', 7),
])
def test_number_that_is_not_finite_fails_naming_the_line(old, new, line, word):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(LibertyError, match=f"^infinite.lib:{line}: .*'{re.escape(word)}' is not a finite number"):
        liberty.parse(text.replace(old, new.format(word=word), 1), "infinite.lib")


@pytest.mark.parametrize("word, value", [("1.7e308", 1.7e308), ("-1.7e308", -1.7e308), ("1e-999", 0.0)])
def test_number_just_inside_the_float_range_reads(word, value):
    text = SMALL.read_text().replace('"0.021, 0.022, -2.3e-2"', f'"0.021, 0.022, {word}"', 1)
    table = liberty.parse(text, "large.lib").subgroup("cell", "ifl_case_inv").subgroup("pin", "Y")\
        .subgroup("timing").subgroup("cell_rise").table()
    assert table.rows[1][2] == value


def test_simple_number_reads():
    cell = liberty.read(SMALL).subgroup("cell", "ifl_case_inv")
    assert cell.number("area") == 1.5984
    assert cell.number("nokit") is None


def test_simple_attribute_that_is_no_number_fails_when_read_as_one():
    cell = liberty.read(SMALL).subgroup("cell", "ifl_case_inv")
    with pytest.raises(LibertyError, match=f"^{SMALL}:26: pin Y: function: '!A' is not a number"):
        cell.subgroup("pin", "Y").number("function")


@pytest.mark.parametrize("old, new, line, message", [
    ("area : 1.5984;", "area : 1.5984;\n        area : 1.6;", 16, "area is given twice in cell \\(ifl_case_inv\\), "
                                                                "first on line 15"),
    ('direction : input;', 'direction : input;\n            direction : "output";', 22,
     "direction is given twice in pin \\(A\\), first on line 21"),
    ('time_unit : "1ns";', 'time_unit : "1ns";\n    time_unit : "1ns";', 6, "time_unit is given twice in library"),
    ('values (', 'values ("1, 2, 3", "4, 5, 6");\n                    values (', 33, "values is given twice in cell_rise"),
    ('index_1 ("1, 2");', 'index_1 ("1, 2");\n        index_1 ("1, 2");', 12,
     "index_1 is given twice in lu_table_template \\(delay_2x3\\), first on line 11"),
])
def test_attribute_given_twice_in_one_group_fails(old, new, line, message):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(LibertyError, match=f"^twice.lib:{line}: {message}"):
        liberty.parse(text.replace(old, new, 1), "twice.lib")


def test_attribute_in_two_groups_reads():
    text = SMALL.read_text().replace('direction : "output";', 'direction : "output";\n            capacitance : 0.0021;')
    cell = liberty.parse(text, "two.lib").subgroup("cell", "ifl_case_inv")
    assert [cell.subgroup("pin", name).number("capacitance") for name in "AY"] == [0.0021, 0.0021]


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


def test_folder_fails(tmp_path):
    (tmp_path / "nokit.lib").mkdir()
    with pytest.raises(LibertyError, match="nokit.lib: Is a directory"):
        liberty.read(tmp_path / "nokit.lib")
