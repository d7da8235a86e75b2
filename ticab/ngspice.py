"""ngspice shared library through ctypes."""

import ctypes
import ctypes.util
import os
import re
import shutil
from pathlib import Path

import numpy as np

NAMES = ("libngspice.so", "libngspice.so.0")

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


def kit_settings():
    """The set commands of the kit's ngspice start-up file."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise NgSpiceError(f"the kit's ngspice start-up file {path} is missing; set PDK_ROOT")
    lines = [line.strip() for line in path.read_text().splitlines()]
    settings = [line for line in lines if line and not line.startswith("*")]
    if not settings or not all(line.startswith("set ") for line in settings):
        raise NgSpiceError(f"{path} holds more than set commands: {settings}")
    return settings


def find_library():
    """libngspice: NGSPICE_LIBRARY if set, else beside the ngspice program, else on the loader's path."""
    given = os.environ.get("NGSPICE_LIBRARY")
    if given:
        if not Path(given).is_file():
            raise NgSpiceError(f"NGSPICE_LIBRARY={given} is not a file")
        return given
    program = shutil.which("ngspice")
    if program:
        for name in NAMES:
            path = Path(program).resolve().parent.parent / "lib" / name
            if path.is_file():
                return str(path)
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise NgSpiceError("libngspice was not found beside the ngspice program or on the loader's path; "
                       "build ngspice with --with-ngshared, or set NGSPICE_LIBRARY to the library")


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

    def __init__(self, library=None):
        # libngspice keeps global state, so a second instance would share and corrupt it
        if NgSpice.started:
            raise NgSpiceError("libngspice is not re-entrant: only one NgSpice per process")
        self.lines = []
        self.stopped = None
        library = library or find_library()
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise NgSpiceError(f"cannot load libngspice from {library}: {error}") from None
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

        # Take the kit's start-up settings, as ngspice -b does from .spiceinit: without HSPICE
        # compatibility the kit reads W of a multi-finger device differently and a seed draws other mismatch.
        for line in kit_settings():
            self.command(line)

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
