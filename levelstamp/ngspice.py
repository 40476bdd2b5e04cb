"""ngspice as a shared library, with a paused transient that forks into one process a conversion."""

import ctypes
import os
import re

import numpy as np

ERROR = re.compile(r"^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                   r"|no such command|no such vector|meas.* failed!", re.I)


class SimulationError(RuntimeError):
    """ngspice reported an error, or a run could not be read."""


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Simulator:
    """One circuit in libngspice. Every command's output is kept, and logged when a log is given."""

    def __init__(self, log=None):
        self.library = ctypes.CDLL("libngspice.so")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.log = open(log, "a") if log else None
        self.callbacks = (PRINT(self._print), STATUS(lambda text, ident, user: 0),
                          EXIT(lambda status, unload, quit, ident, user: 0))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace").removeprefix("stdout ").removeprefix("stderr ")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def command(self, text):
        """Run one command, and raise on any error it printed."""
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        self.library.ngSpice_Command(text.encode())
        found = [line for line in self.lines[start:] if ERROR.search(line)]
        if found:
            raise SimulationError(f"{text}: {found[0].strip()}")

    def vector(self, name):
        """A real vector of the current plot as an array."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def time(self):
        return self.vector("time")[-1]

    def pause_after(self, moment):
        """Let the paused transient run on until just past this time."""
        self.command("delete all")
        self.command(f"stop when time > {moment:.9e}")
        self.command("resume")

    def fork(self, work):
        """Run work(simulator) in a copy of this process from the paused state; return what it returns.

        The copy shares the whole simulated history so far, so each conversion costs only the time
        after its own stop edge. work returns a list of numbers, or raises."""
        if self.log:
            self.log.flush()
        read, write = os.pipe()
        child = os.fork()
        if child == 0:
            os.close(read)
            try:
                numbers = work(self)
                message = "ok " + " ".join(f"{value:.12e}" for value in numbers)
            except Exception as error:  # the parent reports it
                message = f"failed {type(error).__name__}: {error}"
            if self.log:
                self.log.flush()
            os.write(write, message.encode())
            os.close(write)
            os._exit(0)
        os.close(write)
        chunks = []
        while chunk := os.read(read, 65536):
            chunks.append(chunk)
        os.close(read)
        os.waitpid(child, 0)
        message = b"".join(chunks).decode()
        if not message.startswith("ok"):
            raise SimulationError(message or "a forked conversion ended without a result")
        return [float(word) for word in message.split()[1:]]
