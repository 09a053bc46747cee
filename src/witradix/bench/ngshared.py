"""ngspice's shared library through ctypes. A point that fails in any way raises, and nothing is read from it."""

import ctypes
import math
import os
import re

LIBRARY = os.environ.get("WITRADIX_LIBNGSPICE", "libngspice.so.0")

# ngspice prints these to stderr for a point that did not give an answer
FAILED = re.compile(r"error|not converge|singular|timestep too small|gmin stepping failed|source stepping failed"
                    r"|aborted|no such vector|cannot|unknown|fatal", re.IGNORECASE)
# stderr lines that ngspice prints on a good load or point
QUIET = re.compile(r"^\s*$|^Note: |^Warning: .*(?:unrecognized parameter|ignored)|^Using SPARSE|^Using KLU",
                   re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_session = None


def session():
    """The ngspice of this process, started on first use."""
    return _session or Session()


class Session:
    """The one ngspice of this process. ngspice keeps its state in globals, so a second Session is refused."""

    def __init__(self, library=None, log=None):
        global _session
        if _session is not None:
            raise SpiceError("this process already holds an ngspice session")
        name = library or LIBRARY
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load ngspice's shared library {name}: {error}") from None
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.stdout = []
        self.stderr = []
        self.notes = []            # stderr of the last operating point
        self.exited = None
        self.log = log
        # the callbacks must live as long as the library holds them
        self._callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _SEND_DATA(lambda *_: 0), _SEND_INIT(lambda *_: 0), _BG_RUNNING(lambda *_: 0))
        if self._lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise SpiceError("ngSpice_Init failed")
        _session = self
        self.command("set num_threads=1")

    def _send_char(self, text, ident, user):
        line = text.decode("utf-8", "replace")
        if self.log is not None:
            self.log.write(line + "\n")
        if line.startswith("stderr "):
            self.stderr.append(line[len("stderr "):])
        else:
            self.stdout.append(line[len("stdout "):] if line.startswith("stdout ") else line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command; raise on a non-zero return, an exit or an error line on stderr."""
        if self.exited is not None:
            raise SpiceError(f"ngspice has exited (status {self.exited})")
        self.stdout.clear()
        self.stderr.clear()
        status = self._lib.ngSpice_Command(text.encode())
        errors = [line for line in self.stderr if not QUIET.search(line) and FAILED.search(line)]
        if self.exited is not None:
            raise SpiceError(f"ngspice exited (status {self.exited}) on '{text}'")
        if status != 0 or errors:
            said = "; ".join(errors or self.stderr[-3:]) or f"return {status}"
            raise SpiceError(f"ngspice: '{text}' failed: {said}")
        return list(self.stdout)

    def plot(self):
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vectors(self, plot):
        """Names of every vector of a plot."""
        found = self._lib.ngSpice_AllVecs(plot.encode())
        names = []
        while found and found[len(names)]:
            names.append(found[len(names)].decode())
        return names

    def vector(self, name):
        """The real values of a vector of the current plot, each a finite number."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name} in plot {self.plot()}")
        vector = info.contents
        if not vector.v_realdata or vector.v_length < 1:
            raise SpiceError(f"ngspice's vector {name} holds no real value")
        values = [vector.v_realdata[k] for k in range(vector.v_length)]
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"ngspice's vector {name} holds a value that is not a finite number: {values[:4]}")
        return values

    def operating_point(self, names):
        """Run op and return the named vectors' values; the point's plot is destroyed once read (finding N2)."""
        before = self.plot()
        self.command("op")
        self.notes = list(self.stderr)
        plot = self.plot()
        if not plot.startswith("op") or plot == before:
            raise SpiceError(f"op gave no new operating-point plot (current plot {plot or 'none'})")
        try:
            values = {}
            for name in names:
                found = self.vector(name)
                if len(found) != 1:
                    raise SpiceError(f"{name} holds {len(found)} values at an operating point")
                values[name] = found[0]
        finally:
            self.command(f"destroy {plot}")
        return values
