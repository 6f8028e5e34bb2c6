import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from imprintflops import spice
from imprintflops.output import OutputError, write_text

SCRIPT = Path(__file__).parent / "magic" / "extract.tcl"

# A crash guard only: a flop extracts in under a second.
TIMEOUT = 300


class ExtractError(Exception):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set, so the sky130A magicrc cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def extract(gds, cell, ports, output):
    """Extract one cell of a GDS with extract.tcl into a flat subcircuit with the stated ports; its netlist."""
    executable = shutil.which("magic")
    if executable is None:
        raise ExtractError("magic is not on PATH")
    output = Path(output)
    log = output.with_suffix(".log")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.", suffix=".tmp")
    except (FileExistsError, NotADirectoryError):
        raise ExtractError(f"{output}: {output.parent} is not a folder") from None
    except OSError as error:
        raise ExtractError(f"{output}: cannot be written ({error.strerror})") from None
    os.close(handle)

    # extract.tcl writes to a temporary name, which becomes the output once its
    # netlist has been read and its ports checked.
    try:
        environment = dict(os.environ, GDS=str(gds), CELL=cell, PORTS=" ".join(ports), OUT=temporary)
        try:
            result = subprocess.run([executable, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)],
                                    env=environment, capture_output=True, text=True, timeout=TIMEOUT,
                                    stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise ExtractError(f"magic did not end within {TIMEOUT} s extracting {cell}") from None
        try:
            write_text(log, result.stdout + result.stderr)
        except OutputError as error:
            raise ExtractError(str(error)) from None
        if result.returncode != 0:
            raise ExtractError(f"extract.tcl failed on {cell} (exit {result.returncode}); see {log}")
        try:
            netlist = spice.read(temporary, cell)
        except spice.SpiceError as error:
            raise ExtractError(f"extract.tcl wrote no usable netlist of {cell} for {output}: {error}") from None
        if netlist.ports != list(ports):
            raise ExtractError(f"{output}: ports {' '.join(netlist.ports)}, not {' '.join(ports)}")
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return netlist
