import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run(arguments, blocks=None):
    """A command from the repository root, under a file size limit of blocks KiB when given."""
    arguments = [str(argument) for argument in arguments]
    if blocks is not None:
        arguments = ["bash", "-c", f'ulimit -f {blocks}; exec "$@"', "bash", *arguments]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=60)


def one_error(result, message, prefix):
    """Exit 1 with one line on stderr that starts with the command's name and matches message."""
    assert result.returncode == 1, result.stderr
    assert result.stdout == "", result.stdout
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert re.match(f"{re.escape(prefix)}: .*{message}", result.stderr), result.stderr
