import re
import shutil
import subprocess
from pathlib import Path

# The same settings as signoff's own runs, one thread each.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A crash guard only: a flop deck of 20 ns takes about 10 s with the model load.
TIMEOUT = 600

# ngspice exits 0 after a failed measure or an unknown parameter, and says so
# only in its output.
FAILURE = re.compile(r"^\s*Error\b|failed!?\s*$|^\s*Undefined parameter|could not find a valid modelname",
                     re.IGNORECASE | re.MULTILINE)


class NgspiceError(Exception):
    pass


def run(deck, folder, name="run"):
    """Run a deck in batch mode in its own folder; the output, or NgspiceError on any sign of failure."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run([executable, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{path}: ngspice did not end within {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"{path}: ngspice exited {result.returncode}; see {log}")
    failure = FAILURE.search(output)
    if failure:
        raise NgspiceError(f"{path}: {failure.group(0).strip()!r}; see {log}")
    return output
