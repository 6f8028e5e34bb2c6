import subprocess
import sys

import pytest

from imprintflops.output import OutputError, write_text


def test_writes_whole_file(tmp_path):
    path = tmp_path / "sub" / "out.txt"
    write_text(path, "abc\n")
    assert path.read_text() == "abc\n"
    assert [p.name for p in path.parent.iterdir()] == ["out.txt"]


def test_folder_refused(tmp_path):
    with pytest.raises(OutputError, match="is a folder"):
        write_text(tmp_path, "abc")


def test_under_a_file_refused(tmp_path):
    (tmp_path / "file").write_text("x")
    with pytest.raises(OutputError, match="not a folder"):
        write_text(tmp_path / "file" / "out.txt", "abc")


def test_cut_write_leaves_old_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("old\n")
    script = ("import sys; from imprintflops.output import write_text, OutputError\n"
              "try:\n    write_text(sys.argv[1], 'x' * 100000)\n"
              "except OutputError as error:\n    print(error); sys.exit(1)\n")
    result = subprocess.run(["bash", "-c", f"ulimit -f 8; {sys.executable} -c \"$0\" {path}", script],
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert path.read_text() == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["out.txt"]
