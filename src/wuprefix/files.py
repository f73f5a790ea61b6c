"""Writing a file that other processes or threads may be reading."""
from __future__ import annotations

import os
import threading
from pathlib import Path


def write_atomic(path: Path, text: str) -> Path:
    """Write ``text`` to a private temporary file beside ``path``, then rename it
    over ``path``: a reader sees the old file or the whole new one, never half."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
