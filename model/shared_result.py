# ==============================================================================
# shared_result.py    one corner's training shared by its benches
# ==============================================================================

import fcntl
import hashlib
import os
import pickle
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FOLDER  = ROOT / "build/shared"
SOURCES = ("model/*.py", "rtl/*.sv", "circuits/*.sp", "benches/lib/*")


class SharedError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def deck_lines(text):
    """Lines of a SPICE file that bear on a run, without comments or blank lines."""
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def key(setting, *parts, root=ROOT, sources=SOURCES):
    """Digest of the corner's header and netlist, of every model, RTL and circuit source,
    and of the parts given, so that a change to any of them makes a new result."""
    digest = hashlib.sha256()
    for name in ("header", "netlist"):
        path = Path(setting[name])
        if not path.is_file():
            raise SharedError(f"{name} {path} is missing")
        digest.update(name.encode() + b"\0")
        for line in deck_lines(path.read_text(errors="replace")):
            digest.update(line.encode() + b"\n")
    for pattern in sources:
        found = sorted(Path(root).glob(pattern))
        if not found:
            raise SharedError(f"no source matches {pattern} under {root}")
        for source in found:
            digest.update(source.relative_to(root).as_posix().encode() + b"\0" + source.read_bytes())
    for part in parts:
        digest.update(b"\0" + repr(part).encode())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

def load(path, digest):
    try:
        with open(path, "rb") as stored:
            entry = pickle.load(stored)
    except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ImportError, ValueError) as problem:
        raise SharedError(f"shared result {path} is unreadable: {problem}") from None
    if not isinstance(entry, dict) or set(entry) != {"key", "maker", "value"}:
        raise SharedError(f"shared result {path} is not one of this module's entries")
    if entry["key"] != digest:
        raise SharedError(f"shared result {path} was made for another key")
    return entry["value"], entry["maker"]


def shared(label, digest, compute, maker, folder=FOLDER):
    """(value, maker, made here) of the entry under the key: read when another run has made
    it, else computed here and stored. The first run to take the entry's lock makes it and
    every other run waits for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{label}_{digest[:24]}.pickle"
    with open(folder / f"{label}_{digest[:24]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            value, made_by = load(path, digest)
            return value, made_by, False
        value = compute()
        partial = path.with_suffix(".partial")
        with open(partial, "wb") as stored:
            pickle.dump({"key": digest, "maker": str(maker), "value": value}, stored,
                        protocol=pickle.HIGHEST_PROTOCOL)
        os.replace(partial, path)
        return value, str(maker), True
