"""One ngspice process for a whole bench, through libngspice and ctypes.

A command bench loads the circuit once, so one mismatch draw serves every step of the trim:
codes change by `alter`, temperature by `option temp`, and every analysis is checked for fresh
results of the expected length (design review R9). Any ngspice error stops the bench.
"""
import ctypes
import ctypes.util
import os
import re

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    pass


class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGRUN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice lines that void a run: errors, and a failed operating point replaced by a transient one
_FATAL = re.compile(r"(^|\W)(error|fatal)\b|singular matrix|timestep too small|"
                    r"transient op started|no such vector|unknown (device|parameter)", re.I)
_BENIGN = re.compile(r"warning|^stdout\s*$|there (are|were) no|gmin stepping|source stepping", re.I)


class NgSpice:
    """A loaded circuit. log: every line ngspice wrote, for the bench's run folder."""

    def __init__(self, log_path=None):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise SpiceError("libngspice not found: the bench needs ngspice 45 with its shared library")
        self.lib = ctypes.CDLL(name)
        self.lines = []
        self.exited = False
        self._log = open(log_path, "w") if log_path else None
        self._cb = (_SEND_CHAR(self._char), _SEND_STAT(lambda *a: 0), _EXIT(self._exit),
                    _DATA(lambda *a: 0), _INIT(lambda *a: 0), _BGRUN(lambda *a: 0))
        self.lib.ngSpice_Init(*self._cb, None)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.cmd("set num_threads=1")
        self.cmd("set ngbehavior=hsa")
        osdi = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for f in OSDI:
            path = os.path.join(osdi, f)
            if not os.path.isfile(path):
                raise SpiceError(f"kit model library missing: {f} (is PDK_ROOT set?)")
            self.cmd(f"osdi '{path}'")

    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        elif line.startswith("stderr "):
            line = line[7:]
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def cmd(self, command, check=True):
        """Run one command; fail on any error line that it printed."""
        start = len(self.lines)
        if self._log:
            self._log.write(f"# {command}\n")
        rc = self.lib.ngSpice_Command(command.encode())
        new = self.lines[start:]
        bad = [ln for ln in new if _FATAL.search(ln) and not _BENIGN.search(ln)]
        if check and (rc != 0 or bad or self.exited):
            raise SpiceError(f"ngspice failed on '{command}': " + " | ".join(bad or new[-5:] or ["(no output)"]))
        return new

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def vec(self, name, length=None):
        """A real or complex vector of the current plot; fail where it is absent or of another length."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no result vector '{name}' in plot {self.plot()}")
        v = info.contents
        n = v.v_length
        if v.v_realdata:
            out = np.ctypeslib.as_array(v.v_realdata, shape=(n,)).copy()
        elif v.v_compdata:
            raw = ctypes.cast(v.v_compdata, ctypes.POINTER(ctypes.c_double))
            pairs = np.ctypeslib.as_array(raw, shape=(2 * n,)).copy()
            out = pairs[0::2] + 1j * pairs[1::2]
        else:
            raise SpiceError(f"result vector '{name}' holds no data")
        if length is not None and n != length:
            raise SpiceError(f"result vector '{name}' has {n} points, expected {length}")
        if not np.all(np.isfinite(out)):
            raise SpiceError(f"result vector '{name}' holds a non-finite value")
        return out

    def analysis(self, command, kind):
        """Run an analysis and check that it made a new plot of its kind (op, ac, tran)."""
        before = self.plot()
        self.cmd(command)
        after = self.plot()
        if after == before or not after.startswith(kind):
            raise SpiceError(f"'{command}' made no new {kind} plot (current plot {after})")
        return after

    def op(self):
        self.analysis("op", "op")

    def close(self):
        if self._log:
            self._log.close()
