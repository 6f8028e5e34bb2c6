import pytest

from imprintflops import mag
from imprintflops.output import OutputError


def cell():
    drawn = mag.Cell("ifl_case", 100, 200)
    drawn.add("metal1", 0, 0, 100, 20)
    return drawn


def test_written_file_is_the_returned_text(tmp_path):
    path = tmp_path / "mag" / "ifl_case.mag"
    text = mag.write(cell(), path)
    assert path.read_text() == text
    assert "rect 0 0 100 20" in text.splitlines()
    assert [entry.name for entry in path.parent.iterdir()] == ["ifl_case.mag"]


def test_path_that_is_a_folder_fails(tmp_path):
    (tmp_path / "ifl_case.mag").mkdir()
    with pytest.raises(OutputError, match="ifl_case.mag: is a folder"):
        mag.write(cell(), tmp_path / "ifl_case.mag")


def test_path_under_a_file_fails(tmp_path):
    (tmp_path / "mag").write_text("")
    with pytest.raises(OutputError, match="mag is not a folder"):
        mag.write(cell(), tmp_path / "mag" / "ifl_case.mag")
