import ctypes
import ctypes.util
import os
import re
from pathlib import Path

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|failed!|interrupted due to error|no simulations run|timestep too small|"
    r"singular matrix|no such (vector|variable|command)|undefined parameter|unable to open|could not find|"
    r"not a valid .* line|unknown subckt|unknown model|cannot find",
    re.I,
)


class NgspiceError(RuntimeError):
    pass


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
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def kit_init_lines():
    """The commands of the kit's spinit for the combined models, comments dropped."""
    spinit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "spinit"
    if not spinit.is_file():
        raise NgspiceError(f"no kit spinit at {spinit}")
    return [line.strip() for line in spinit.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def models_path():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"no kit models at {path}")
    return path


class Session:
    """One libngspice instance in this process, on one thread.

    libngspice keeps global state, so a process holds at most one session. Every command's output is
    scanned for errors, and an error raises NgspiceError.
    """

    _open = False

    def __init__(self, library=None):
        if Session._open:
            raise NgspiceError("this process already holds an ngspice session")
        name = library or ctypes.util.find_library("ngspice")
        if not name:
            raise NgspiceError("libngspice is not on this machine")
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise NgspiceError(f"cannot load {name}: {error}") from None
        self.lines = []
        self._exited = None
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _EXIT(self._on_exit), _BG_RUNNING(self._on_bg))
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                           _BG_RUNNING, ctypes.c_void_p]
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, self._callbacks[3], None)
        Session._open = True
        for line in kit_init_lines():
            self.command(line)
        self.command("set num_threads=1")

    # CALLBACKS
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = status
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    # COMMANDS
    def command(self, text):
        """Run one command and return its output lines."""
        if self._exited is not None:
            raise NgspiceError(f"ngspice has exited with status {self._exited}")
        start = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        output = self.lines[start:]
        errors = [line.strip() for line in output if ERROR_LINE.search(line)]
        if status != 0 or errors or self._exited is not None:
            detail = "; ".join(errors[:3]) or f"status {status}"
            raise NgspiceError(f"ngspice command '{text}' failed: {detail}")
        return output

    def vector(self, name):
        """A real vector of the current plot as a list."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise NgspiceError(f"ngspice has no real vector '{name}'")
        length = info.contents.v_length
        if length < 1:
            raise NgspiceError(f"ngspice vector '{name}' is empty")
        return info.contents.v_realdata[:length]
