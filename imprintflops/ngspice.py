import ctypes
import ctypes.util
import math
import re
import shutil
import subprocess
from pathlib import Path

from .output import OutputError, write_text


class SimulationError(RuntimeError):
    pass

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


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR_WORDS = ("error", "timestep too small", "singular matrix", "aborted", "could not find")


def _load_library():
    name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
    try:
        library = ctypes.CDLL(name)
    except OSError as error:
        raise SimulationError(f"libngspice cannot be loaded: {error}") from error
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    return library


class Session:
    _library = None

    def __init__(self, log_path):
        # libngspice keeps its state in globals, so a process holds one session.
        if Session._library is not None:
            raise SimulationError("a process holds one ngspice session")
        self.log_path = Path(log_path)
        self.log_path.parent.mkdir(parents=True, exist_ok=True)
        self.log = open(self.log_path, "w")
        self.lines = []
        self.exited = None

        # Callbacks are kept on the object so that ctypes does not free them.
        self._send_char = _SEND_CHAR(self._on_text)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        library = _load_library()
        library.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)
        Session._library = library
        self.library = library
        self.circuit = False

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def _checked(self, start, status, what):
        new = self.lines[start:]
        errors = [line[7:] for line in new
                  if line.startswith("stderr") and any(word in line.lower() for word in ERROR_WORDS)]
        if status != 0 or self.exited is not None or errors:
            self.log.flush()
            shown = errors[0] if errors else " ".join(new[-5:])
            raise SimulationError(f"ngspice failed on {what}: {shown} (log {self.log_path})")
        return new

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        return self._checked(start, self.library.ngSpice_Command(text.encode()), f"'{text}'")

    def load(self, deck):
        if self.circuit:
            self.command("remcirc")
        for setting in SPICEINIT.splitlines():
            self.command(setting)
        start = len(self.lines)
        lines = [line.encode() for line in deck.splitlines()] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self._checked(start, self.library.ngSpice_Circ(array), "the deck")
        self.circuit = True

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"ngspice has no vector {name}")
        info = pointer.contents
        if info.v_length < 2 or not info.v_realdata:
            raise SimulationError(f"ngspice vector {name} is empty")
        values = info.v_realdata[: info.v_length]
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"ngspice vector {name} is not finite")
        return values

    def transient(self, step, stop, names, maximum_step=None):
        limit = f" 0 {maximum_step:.6g}" if maximum_step else ""
        self.command(f"tran {step:.6g} {stop:.12g}{limit}")
        time = self.vector("time")
        vectors = {name: self.vector(name) for name in names}
        for name, values in vectors.items():
            if len(values) != len(time):
                raise SimulationError(f"ngspice vector {name} has {len(values)} points against {len(time)}")
        if time[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
        self.command("destroy all")
        return time, vectors


# BATCH RUNS

# A failed measure prints these lines, and so does each measure that is computed from it.
MEASURE_FAILURE = re.compile(r"^\s*Error: measure\b.*$|^\s*\.meas\b.*failed!?\s*$|^\s*\w+\s*=\s*failed\s*$"
                             r"|^\s*Undefined parameter \[\w+\]\s*$",
                             re.IGNORECASE | re.MULTILINE)


def run(deck, folder, name="run", measures_may_fail=False):
    """Run a deck in batch mode in its own folder; the output, or SimulationError on any sign of failure.

    With measures_may_fail a failed measure prints as "NAME = failed" and the caller judges it."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    try:
        write_text(folder / ".spiceinit", SPICEINIT)
        write_text(path, deck)
    except OutputError as error:
        raise SimulationError(str(error)) from None
    try:
        result = subprocess.run([executable, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice did not end within {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    try:
        write_text(log, output)
    except OutputError as error:
        raise SimulationError(str(error)) from None
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {result.returncode}; see {log}")
    failure = FAILURE.search(MEASURE_FAILURE.sub("", output) if measures_may_fail else output)
    if failure:
        raise SimulationError(f"{path}: {failure.group(0).strip()!r}; see {log}")
    return output
