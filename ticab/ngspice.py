"""ngspice shared library through ctypes."""

import ctypes
import re
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

# Lines that ngspice prints when a command did not do its work
ERROR_LINE = re.compile(
    r"error|no such vector|no such command|is not available|not found|\bfailed[!:]|aborted|"
    r"there aren't any circuits",
    re.IGNORECASE,
)

VECTOR_COMPLEX = 2

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


class NgSpiceError(RuntimeError):
    pass


class Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real_data", ctypes.POINTER(ctypes.c_double)),
        ("complex_data", ctypes.POINTER(Complex)),
        ("length", ctypes.c_int),
    ]


class NgSpice:
    """One ngspice in this process: commands, vectors and the lines it printed."""

    started = False

    def __init__(self, library=LIBRARY):
        # libngspice keeps global state, so a second instance would share and corrupt it
        if NgSpice.started:
            raise NgSpiceError("libngspice is not re-entrant: only one NgSpice per process")
        self.lines = []
        self.stopped = None
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # Keep the callbacks referenced for as long as the library may call them
        self.callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status), CONTROLLED_EXIT(self._exit))
        status = self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)
        if status != 0:
            raise NgSpiceError(f"ngSpice_Init returned {status}")
        NgSpice.started = True
        self.command("set num_threads=1")

    def _print(self, text, identity, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _status(self, text, identity, user):
        return 0

    def _exit(self, status, unload, quit, identity, user):
        self.stopped = status
        return 0

    def command(self, line):
        """Run one command and return the lines that it printed."""
        if self.stopped is not None:
            raise NgSpiceError(f"ngspice has stopped (status {self.stopped}) and cannot run {line!r}")
        start = len(self.lines)
        status = self.library.ngSpice_Command(line.encode())
        printed = self.lines[start:]
        if status != 0 or self.stopped is not None:
            raise NgSpiceError(f"{line!r} failed: " + " | ".join(printed))
        errors = [text for text in printed if ERROR_LINE.search(text)]
        if errors:
            raise NgSpiceError(f"{line!r}: " + " | ".join(errors))
        return printed

    def source(self, path):
        """Load a deck file."""
        path = Path(path).resolve()
        if not path.is_file():
            raise FileNotFoundError(f"no deck {path}")
        # ngspice splits the command at white space and takes no quotes
        if re.search(r"\s", str(path)):
            raise ValueError(f"ngspice cannot source a path with white space: {path}")
        return self.command(f"source {path}")

    def vector(self, name):
        """Copy of a vector of the current plot, real or complex."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise NgSpiceError(f"no such vector: {name}")
        info = pointer.contents
        if info.length <= 0:
            raise NgSpiceError(f"vector {name} is empty")
        if info.flags & VECTOR_COMPLEX:
            pairs = np.ctypeslib.as_array(ctypes.cast(info.complex_data, ctypes.POINTER(ctypes.c_double)), (info.length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        return np.ctypeslib.as_array(info.real_data, (info.length,)).copy()

    def value(self, name):
        """Real value of a vector of one point, such as a node after op."""
        data = self.vector(name)
        if data.size != 1:
            raise NgSpiceError(f"vector {name} has {data.size} points, not one")
        if np.iscomplexobj(data):
            raise NgSpiceError(f"vector {name} is complex")
        return float(data[0])
