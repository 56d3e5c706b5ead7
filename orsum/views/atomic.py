"""Atomic file writes: a view is either the old file or the whole new one, never half of either."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path


def _read_umask() -> int:
    # Read once, at import: os.umask can only be read by setting it, which is not thread-safe.
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


_UMASK = _read_umask()


def write_atomic(path: Path | str, data: str | bytes) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(data, bytes) else "w"
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        os.chmod(tmp, 0o666 & ~_UMASK)       # mkstemp makes 0600; a view is an ordinary file
        with os.fdopen(fd, mode) as handle:
            handle.write(data)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def write_all_atomic(files: dict[Path, str | bytes]) -> list[Path]:
    """Render every view first (the caller does), then move each into place.

    The caller builds all contents before calling, so an error while generating leaves every old view
    untouched; only an OS error between two replaces can leave a mixed set, and then the exception
    propagates.
    """
    return [write_atomic(path, data) for path, data in files.items()]
