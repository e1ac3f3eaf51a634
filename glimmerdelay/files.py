import json
import os
import tempfile
from pathlib import Path


class WriteError(Exception):
    pass


def read_object(path, error, hint="", parse=json.loads):
    """A JSON object (or what parse reads) from a file; a missing, garbled or non-object file raises error naming it."""
    path = Path(path)
    try:
        value = parse(path.read_text())
    except FileNotFoundError:
        raise error(f"{path} is missing{hint}") from None
    except (OSError, UnicodeDecodeError, ValueError) as failure:
        raise error(f"{path} cannot be read ({failure}){hint}") from None
    if not isinstance(value, dict):
        raise error(f"{path} is not a JSON object{hint}")
    return value


def remove(path):
    """A file removed where it exists; a refusal is a WriteError that names it."""
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise WriteError(f"cannot remove {path}: {error.strerror or error}") from None


def write_with(path, write, suffix=".part"):
    """A file written by write(temporary path) beside the target and renamed over it, so no reader sees half a file."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=suffix, dir=path.parent)
        os.close(handle)
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror or error}") from None
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException as error:
        Path(temporary).unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise WriteError(f"cannot write {path}: {error.strerror or error}") from None
        raise
    return path


def write_whole(path, text):
    """Text written whole: to a temporary name, flushed to disk, then renamed over the target."""
    def write(temporary):
        with open(temporary, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())

    return write_with(path, write)
