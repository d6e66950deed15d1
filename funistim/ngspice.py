"""ngspice shared library driver."""

import ctypes
import math
import os
from pathlib import Path

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

# Printed text that voids a command, because ngspice returns a status of zero
# for most failures
FAILURES = (
    "error",
    "timestep too small",
    "simulation(s) aborted",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "no such vector",
    "unknown subckt",
    "could not find",
)


class SimulationError(RuntimeError):
    """ngspice failed, or returned no usable result."""


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def failure_lines(lines: list[str]) -> list[str]:
    """Lines of ngspice output that report a failure."""
    found = []
    for line in lines:
        text = line.lower()
        if text.startswith("warning") or "warning:" in text:
            continue
        if any(marker in text for marker in FAILURES):
            found.append(line)
    return found


class Ngspice:
    """One ngspice instance in this process, driven by commands."""

    def __init__(self, log: Path | None = None, library: str = LIBRARY):
        self.lines: list[str] = []
        self.exited = False
        self.log = open(log, "w") if log else None
        self.lib = ctypes.CDLL(library)
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                          BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self.callbacks = (SEND_CHAR(self._send_char), SEND_STAT(self._send_stat),
                          CONTROLLED_EXIT(self._exit), BG_RUNNING(self._running))
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                              self.callbacks[3], None)
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue"):
            self.command(setting)

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit_request, ident, user):
        self.exited = True
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    def _running(self, running, ident, user):
        return 0

    def command(self, text: str) -> list[str]:
        """Run one command and return what it printed; raise on a failure."""
        if self.exited:
            raise SimulationError("ngspice has exited")
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
            self.log.flush()
        status = self.lib.ngSpice_Command(text.encode())
        output = self.lines[start:]
        failures = failure_lines(output)
        if status != 0 or self.exited or failures:
            detail = "; ".join(failures[:5]) or f"status {status}"
            raise SimulationError(f"'{text}' failed: {detail}")
        return output

    def load(self, deck: Path) -> None:
        self.command(f"source {deck}")

    def vector(self, name: str) -> list[float]:
        """A real vector of the current plot, checked for length and finite values."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"vector {name} is missing")
        vector = info.contents
        if vector.v_length < 2 or not vector.v_realdata:
            raise SimulationError(f"vector {name} holds no real data")
        values = vector.v_realdata[:vector.v_length]
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"vector {name} holds a value that is not finite")
        return values

    def close(self) -> None:
        if self.log:
            self.log.close()
            self.log = None
