"""ngspice as a library, so that one process can simulate, decide and simulate again on one mismatch draw."""

import ctypes
import math
import os
import re

ERRORS = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation interrupted|timestep too small|circuit not parsed|"
                    r"no such vector|unable to find definition|too (few|many) parameters|could not find a valid modelname")


PAUSED = re.compile(r"condition met: stop")
INTERRUPTED = re.compile(r"^\s*(tran )?simulation interrupted\s*$")


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One loaded circuit. Every command's output goes to the log, and an error line raises."""

    def __init__(self, log_path):
        self.lib = ctypes.CDLL("libngspice.so.0")
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.log = open(log_path, "w")
        self.lines = []
        # the callbacks must outlive every call into the library
        self._callbacks = (_PRINT(self._print), _STATUS(lambda text, ident, user: 0), _EXIT(self._exit))
        if self.lib.ngSpice_Init(*self._callbacks, None, None, None) != 0:
            raise SimulationError("libngspice did not start")
        self._start_up_file()

    def _print(self, text, ident, user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.log.write(line + "\n")
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.lines.append(f"Error: ngspice quit with status {status}")
        return 0

    def _start_up_file(self):
        # the library reads no .spiceinit, so the sign-off start-up lines (osdi models, threads) are run here
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise SimulationError("SPICE_USERINIT_DIR is not set, so the kit's compiled models can't be loaded")
        for line in open(os.path.join(folder, ".spiceinit")):
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def command(self, text, paused=False):
        """Run one command. With paused, the run must end at a breakpoint set by stop, whose interruption is no error."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        lines = self.lines[start:]
        if paused:
            if not any(PAUSED.search(line) for line in lines):
                raise SimulationError(f"'{text}' did not stop at its breakpoint")
            lines = [line for line in lines if not INTERRUPTED.search(line)]
        bad = [line for line in lines if ERRORS.search(line)]
        if bad:
            self.log.flush()
            raise SimulationError(f"'{text}': {bad[0].strip()}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"no real vector {name}")
        values = [info.contents.real[index] for index in range(info.contents.length)]
        if not all(map(math.isfinite, values)):
            raise SimulationError(f"vector {name} is not finite")
        return values

    def close(self):
        self.log.close()
