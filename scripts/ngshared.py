"""A thin ctypes binding to ngspice's shared library (libngspice), so that one ngspice session can run many
analyses of one circuit (one parse, one mismatch draw) while a Python procedure decides the next step.

Only what the project needs: load a deck, run a command, read a real vector, collect the output.
"""
import ctypes
import ctypes.util
import os

import numpy as np


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgspiceError(RuntimeError):
    pass


class Ngspice:
    """One ngspice session. Output lines are kept in self.log (and echoed to log_file if given)."""

    def __init__(self, log_file=None):
        path = os.environ.get("NGSPICE_LIBRARY_PATH") or ctypes.util.find_library("ngspice")
        if not path:
            raise NgspiceError("libngspice not found (set NGSPICE_LIBRARY_PATH)")
        self.lib = ctypes.CDLL(path)
        self.log = []
        self.errors = []
        self._log_file = open(log_file, "w") if log_file else None
        self._cb = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda *_: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda *_: 0),
            _SEND_INIT(lambda *_: 0),
            _BG_RUNNING(lambda *_: 0),
        )
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], self._cb[3], self._cb[4], self._cb[5], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        if self._log_file:
            self._log_file.write(line + "\n")
        low = line.lower()
        if low.startswith("error") or "error:" in low or "timestep too small" in low:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.errors.append(f"ngspice asked to exit with status {status}")
        return 0

    def cmd(self, command):
        """Run one ngspice command; raise on an error reported while it ran."""
        before = len(self.errors)
        self.lib.ngSpice_Command(command.encode())
        if len(self.errors) > before:
            raise NgspiceError(f"{command}: " + "; ".join(self.errors[before:]))

    def vector_names(self):
        """The names of the vectors in the current plot."""
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        names, k = [], 0
        vecs = self.lib.ngSpice_AllVecs(self.lib.ngSpice_CurPlot())
        while vecs[k]:
            names.append(vecs[k].decode())
            k += 1
        return names

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise NgspiceError(f"no real vector {name}")
        n = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(n,)).copy()

    def close(self):
        if self._log_file:
            self._log_file.close()
