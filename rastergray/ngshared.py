"""A small binding to ngspice's shared library (libngspice), so that one ngspice process can run a
trim search and the measurement that follows it: the circuit, and with it the mismatch draw, is parsed
once, and each analysis continues in the same simulator.

Only what the project needs: load a circuit, send commands, read real vectors, and keep every line
that ngspice prints, so that a caller can fail on an error and count the points that needed gmin or
source stepping. Every analysis runs through one call, NgSpice.cmd; a transient that pauses at a
`stop when` and resumes runs through NgSpice.run_until, the one place where ngspice's halt lines
are a pause and not an error.
"""
import ctypes
import ctypes.util
import os
import re

import numpy as np

# Lines that fail a command: ngspice reported an error.
ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"doAnalyses: ", re.I),
    re.compile(r"timestep too small", re.I),
    # a singular matrix met inside gmin or source stepping is printed as a warning and stepped
    # past; a failed analysis also prints doAnalyses or an error line, caught above
    re.compile(r"^(?!\s*warning).*singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"could not find", re.I),
)
STEPPING_PATTERNS = (
    re.compile(r"gmin stepping", re.I),
    re.compile(r"source stepping", re.I),
)


# What ngspice prints when a transient halts at a `stop when` condition: the condition, then two lines
# that read like a failure (the first reads 'Too many iterations without convergence' or 'pause
# requested'). They are a pause only right after a stop that run_until set.
HALT_CONDITION = re.compile(r"condition met: stop\s+when time > ", re.I)
HALT_LINES = (re.compile(r"^doAnalyses: (Too many iterations without convergence|pause requested)\s*$", re.I),
              re.compile(r"^(tran )?simulation interrupted\s*$", re.I))
SV_VOLTAGE = 3          # ngspice's vector type of a node voltage
PWL_REL = 1e-12         # a PWL read back differs from what was sent by at most this share


class SpiceError(RuntimeError):
    """ngspice reported an error, or a point needed gmin or source stepping."""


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
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def _library_path():
    for name in (os.environ.get("RASTERGRAY_LIBNGSPICE"), "/usr/local/lib/libngspice.so",
                 ctypes.util.find_library("ngspice")):
        if name and os.path.exists(name):
            return name
    raise SpiceError("libngspice not found (set RASTERGRAY_LIBNGSPICE)")


class NgSpice:
    """One ngspice instance in this process. Every printed line is kept in self.log."""

    _instance = None

    def __init__(self, logfile=None):
        if NgSpice._instance is not None:
            raise SpiceError("one ngspice instance a process")
        NgSpice._instance = self
        self.log = []
        self.logfile = open(logfile, "w") if logfile else None
        self._mark = 0
        self.exited = False
        self._lib = ctypes.CDLL(_library_path())
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_running.restype = ctypes.c_bool
        self._cb_char = _SEND_CHAR(self._on_char)
        self._cb_stat = _SEND_STAT(lambda s, i, u: 0)
        self._cb_exit = _EXIT(self._on_exit)
        self._cb_data = _SEND_DATA(self._on_data)
        self._cb_init = _SEND_INIT(lambda v, i, u: 0)
        self.points = 0          # points of the running analysis delivered so far
        self.stepped_at = []     # the value of self.points at each stepping note
        self._lib.ngSpice_Init(self._cb_char, self._cb_stat, self._cb_exit, self._cb_data,
                               self._cb_init, None, None)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        if any(p.search(line) for p in STEPPING_PATTERNS):
            self.stepped_at.append(self.points)
        if self.logfile:
            self.logfile.write(line + "\n")
            self.logfile.flush()
        return 0

    def _on_data(self, values, count, ident, user):
        self.points += 1
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def new_lines(self):
        """Lines printed since the last call."""
        lines = self.log[self._mark:]
        self._mark = len(self.log)
        return lines

    def check(self, lines, what):
        for line in lines:
            for pat in ERROR_PATTERNS:
                if pat.search(line):
                    raise SpiceError(f"{what}: ngspice said: {line.strip()}")

    def cmd(self, command, what=None):
        """Send one command and wait for it; raise on an error line. Returns the points of the
        command's analysis, if any, that needed gmin or source stepping, past its first (R1): the
        first point of an analysis has no point before it to continue from, is found cold and may
        need stepping; a later one was not continued from the point before it. The caller decides
        what such points void; a point that no stepping reached ends the analysis with an error
        line, which raises here."""
        self.new_lines()
        self.points, self.stepped_at = 0, []
        rc = self._lib.ngSpice_Command(command.encode())
        lines = self.new_lines()
        if rc != 0 or self.exited:
            raise SpiceError(f"command failed: {command}")
        self.check(lines, what or command)
        return sorted({k for k in self.stepped_at if k > 0})

    def run_until(self, command, t_stop, what=None):
        """Run a transient command (`tran ...` or `resume`) until the first time point past t_stop,
        where it pauses; the circuit's state is kept for the next `resume`. Earlier stops are
        deleted first, or each would halt the run again. The halt's lines are accepted only when
        the condition that this call set is what halted it, and the run reached t_stop; any other
        error line, or a transient that ended without halting, raises."""
        what = what or command
        self.cmd("delete all")
        self.cmd(f"stop when time > {t_stop:.12e}")
        self.new_lines()
        rc = self._lib.ngSpice_Command(command.encode())
        lines = self.new_lines()
        if rc != 0 or self.exited:
            raise SpiceError(f"command failed: {command}")
        halt = [i for i, ln in enumerate(lines) if HALT_CONDITION.search(ln)]
        if not halt:
            self.check(lines, what)
            raise SpiceError(f"{what}: the transient ended without reaching its stop at {t_stop:.4e} s")
        i = halt[-1]
        tail = [ln for ln in lines[i + 1:] if ln.strip()]
        if len(tail) != len(HALT_LINES) or not all(p.match(ln.strip()) for p, ln in zip(HALT_LINES, tail)):
            self.check(lines[i + 1:], what)
            raise SpiceError(f"{what}: unexpected lines after the stop: {tail!r}")
        self.check(lines[:i], what)
        t_end = self.value("time", -1)
        if t_end <= t_stop:
            raise SpiceError(f"{what}: halted at {t_end:.4e} s, before its stop at {t_stop:.4e} s")
        return t_end

    def set_pwl(self, source, points):
        """Give a source's PWL the points [(t, value)], through a vector built one element a
        command (a PWL typed on one `alter` line is cut near 1,024 characters), and read it back:
        a PWL that ngspice did not take as sent (to PWL_REL) raises. source: the instance, as 'ipd'."""
        flat = [float(x) for p in points for x in p]
        if len(flat) < 4 or len(flat) % 2:
            raise SpiceError(f"a PWL needs at least two (t, value) points: {points!r}")
        self.cmd(f"let rg_pwl = vector({len(flat)})")
        for i, x in enumerate(flat):
            self.cmd(f"let rg_pwl[{i}] = {x!r}")
        self.cmd(f"alter @{source}[pwl] = rg_pwl")
        self.cmd(f"let rg_pwl = @{source}[pwl]")
        back = self.vector("rg_pwl")
        self.cmd("unlet rg_pwl")
        # equal to the last few bits (ngspice's number parser rounds 0.7 to 0.7000000000000001)
        if len(back) != len(flat) or any(abs(a - b) > PWL_REL * abs(b) for a, b in zip(back, flat)):
            raise SpiceError(f"the PWL of {source} reads back as {back!r}, not {flat!r}")

    def load(self, deck_text):
        """Parse a whole deck (title first, .end last)."""
        lines = [ln.encode() for ln in deck_text.splitlines()] + [None]
        arr = (ctypes.c_char_p * len(lines))(*lines)
        self.new_lines()
        rc = self._lib.ngSpice_Circ(arr)
        out = self.new_lines()
        if rc != 0:
            raise SpiceError("circuit not loaded")
        self.check(out, "loading the circuit")
        return out

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        v = info.contents
        if not v.v_realdata or v.v_length <= 0:
            raise SpiceError(f"vector {name} is empty or complex")
        return [v.v_realdata[i] for i in range(v.v_length)]

    def array(self, name):
        """A real vector as a numpy copy."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SpiceError(f"no real vector {name}")
        v = info.contents
        return np.ctypeslib.as_array(v.v_realdata, (v.v_length,)).copy()

    def voltage_names(self):
        """The node voltages of the current plot (every saved node)."""
        out = []
        for name in self.vectors():
            info = self._lib.ngGet_Vec_Info(name.encode())
            if info and info.contents.v_type == SV_VOLTAGE and info.contents.v_realdata:
                out.append(name)
        return out

    def state(self, names, index):
        """The values of the named vectors at one point (index as in Python, -1 the last)."""
        return np.array([self.value(n, index) for n in names])

    def value(self, name, index):
        """One value of a real vector (index as in Python, -1 the last)."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SpiceError(f"no real vector {name}")
        n = info.contents.v_length
        if not -n <= index < n:
            raise SpiceError(f"vector {name} has {n} points, no point {index}")
        return info.contents.v_realdata[index % n]

    def cur_plot(self):
        """The name of the current plot (a new analysis makes a new one)."""
        return self._lib.ngSpice_CurPlot().decode()

    def vectors(self):
        plot = self._lib.ngSpice_CurPlot()
        arr = self._lib.ngSpice_AllVecs(plot)
        names = []
        i = 0
        while arr[i]:
            names.append(arr[i].decode())
            i += 1
        return names
