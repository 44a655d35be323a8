# Whole-file writes and temporary folders

import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder, so that a failure leaves no part of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


@contextmanager
def own_temporary_folder(environment=None, prefix="upclat-"):
    """Yield a copy of the environment whose TMPDIR is a fresh folder, removed with all it holds when the block ends.

    The kit's PyCell library writes its preprocessed modules, and Python their bytecode unless PYTHONDONTWRITEBYTECODE
    is set, into the temporary folder. A run given a folder of its own leaves nothing in the folders it writes results
    into, even where TMPDIR names one of them, and parallel runs cannot remove each other's modules.
    """
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        yield dict(os.environ if environment is None else environment, TMPDIR=folder)
