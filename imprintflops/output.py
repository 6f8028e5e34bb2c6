import os
import tempfile
from pathlib import Path


class OutputError(Exception):
    pass


def write_text(path, text):
    """Write text to a temporary name beside path and rename it when whole,
    so that a failed write leaves no cut file under the final name."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path}: is a folder")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError):
        raise OutputError(f"{path}: {path.parent} is not a folder") from None
    except OSError as error:
        raise OutputError(f"{path}: {error.strerror}") from None
    temporary = None
    try:
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError as error:
        if temporary is not None and os.path.exists(temporary):
            os.unlink(temporary)
        raise OutputError(f"{path}: {error.strerror or error}") from None
