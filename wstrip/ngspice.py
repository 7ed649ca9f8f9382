"""One ngspice process per bench, driven through libngspice."""
import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that void a run
FATAL = ("error", "timestep too small", "aborted")
# harmless lines that contain one of the words above
BENIGN = ("error(s)", "no error", "errors and warnings", "reference value")


def _library():
    name = os.environ.get("WSTRIP_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    for candidate in (name, "/usr/local/lib/libngspice.so", "libngspice.so.0"):
        if not candidate:
            continue
        try:
            return ctypes.CDLL(candidate)
        except OSError:
            continue
    raise SimulationError("libngspice not found")


class Ngspice:
    """A simulator that keeps its circuit between analyses (alter, reset, rerun)."""

    _instance = None

    def __new__(cls):
        # libngspice holds global state, so one object serves a process
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start()
        return cls._instance

    def _start(self):
        self.lib = _library()
        self.output = []
        self._callbacks = (
            _PRINT(self._on_print),
            _STATUS(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            ctypes.cast(None, _DATA),
            ctypes.cast(None, _INIT),
            _RUNNING(lambda running, ident, user: 0),
        )
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.exited = False

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text, check=True):
        mark = len(self.output)
        self.lib.ngSpice_Command(text.encode())
        lines = self.output[mark:]
        if check:
            bad = [line for line in lines if _fatal(line)]
            if bad or self.exited:
                raise SimulationError(f"{text}: " + "; ".join(bad or ["ngspice exited"]))
        return lines

    def load(self, deck_lines):
        self.command("remcirc", check=False)
        lines = [line.encode() for line in deck_lines] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        mark = len(self.output)
        status = self.lib.ngSpice_Circ(array)
        bad = [line for line in self.output[mark:] if _fatal(line)]
        if status != 0 or bad:
            raise SimulationError("circuit not loaded: " + "; ".join(bad))

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.realdata:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def names(self, plot):
        """Names of every vector of a plot, exactly as ngspice keeps them."""
        array = self.lib.ngSpice_AllVecs(plot.encode())
        found = []
        index = 0
        while array and array[index]:
            found.append(array[index].decode())
            index += 1
        if not found:
            raise SimulationError(f"plot {plot} holds no vectors")
        return found


def _fatal(line):
    lower = line.lower()
    if any(word in lower for word in BENIGN):
        return False
    return any(word in lower for word in FATAL)


def spiceinit_lines():
    """The kit's OSDI models for a shared-library session (no .spiceinit is read)."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return lines
