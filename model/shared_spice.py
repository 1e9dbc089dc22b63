# ==============================================================================
# shared_spice.py    ngspice as a library, paused and resumed
# ==============================================================================

import ctypes
import ctypes.util
import re
from pathlib import Path

import numpy as np

from model import spice
from model.spice import SpiceError

# ------------------------------------------------------------------------------
# Shared ngspice
# ------------------------------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class SharedSpice:
    """ngspice as a library in this process, so that a transient can pause, take new source
    values and resume. Take it from shared_session()."""

    def __init__(self, log_path=None):
        name = ctypes.util.find_library("ngspice")
        if name is None:
            raise SpiceError("libngspice is not installed")
        self.library = ctypes.CDLL(name)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.checked = 0
        self.exit_status = None
        self.log_path = Path(log_path) if log_path else None
        # ctypes frees a callback that nothing refers to
        self._print = _PRINT(self._on_print)
        self._exit = _EXIT(self._on_exit)
        self.library.ngSpice_Init(self._print, None, self._exit, None, None, None, None)
        osdi = spice.device_library()
        for text in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {osdi}"):
            self.command(text)

    def _on_print(self, text, identity, user):
        line = text.decode(errors="replace")
        self.lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _on_exit(self, status, unload, quit_, identity, user):
        self.exit_status = status
        return 0

    def _check(self, what):
        fresh = self.lines[self.checked:]
        self.checked = len(self.lines)
        if self.exit_status is not None:
            raise SpiceError(f"{what}: ngspice exited with status {self.exit_status}")
        for line in fresh:
            for pattern in spice.FATAL_PATTERNS:
                if re.search(pattern, line, re.IGNORECASE):
                    raise SpiceError(f"{what}: {line.strip()}")

    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"{text}: ngspice returned {status}")
        self._check(text)

    def load(self, deck_text):
        lines = deck_text.splitlines()
        if not lines or not lines[-1].strip().lower().startswith(".end"):
            raise SpiceError("a deck ends with .end")
        # a pause left by an earlier session would stop this one
        self.command("delete all")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        if status != 0:
            raise SpiceError(f"ngspice could not load the deck ({status})")
        self._check("deck")

    def remove(self):
        """Free the current circuit and its vectors."""
        self.command("destroy all")
        self.command("remcirc")

    def _vector(self, name):
        # ngGet_Vec_Info fills one static record, so it is read before the next call
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"vector {name} missing")
        length = info.contents.v_length
        if length < 1:
            raise SpiceError(f"vector {name} is empty")
        return length, info.contents.v_realdata[length - 1]

    def last(self, name):
        """Last value of a saved vector; the vector must run as long as time."""
        points, _ = self._vector("time")
        length, value = self._vector(name)
        if length != points:
            raise SpiceError(f"vector {name} has {length} points, time has {points}")
        if not np.isfinite(value):
            raise SpiceError(f"vector {name} is not finite")
        return value

    def points(self):
        return self._vector("time")[0]

    def run_to(self, stop, start_command=None):
        """Run the transient (start_command) or resume it, up to exactly stop."""
        # Only a running transient may lose its saves along with the old pause.
        if start_command is None:
            self.command("delete all")
        self.command(f"stop when time = {stop:.9e}")
        self.command(start_command or "resume")
        _, reached = self._vector("time")
        if abs(reached - stop) > 1e-16:
            raise SpiceError(f"transient paused at {reached:.6g} s, not at {stop:.6g} s")

    def write_log(self):
        if self.log_path:
            self.log_path.write_text("\n".join(self.lines) + "\n")


_SESSION = None


def shared_session(log_path=None):
    """The process's one ngspice library, with its log restarted.

    A second initialisation in one process loads the device models again, and ngspice then
    finds no definition of nmos_lvt and the others, so every session reuses the first.
    """
    global _SESSION
    if _SESSION is None:
        _SESSION = SharedSpice(log_path)
    else:
        _SESSION.lines = []
        _SESSION.checked = 0
        _SESSION.log_path = Path(log_path) if log_path else None
    return _SESSION

