# ---------------------------------------------------------------------------
# ngspice_shared.py - one libngspice session through ctypes
# ---------------------------------------------------------------------------
import ctypes
import ctypes.util
import os
import re
import threading
import time
from pathlib import Path
from typing import IO, List, Optional, Tuple

LIBRARY_PATHS = (
    "/usr/local/lib/libngspice.so",
    "/usr/local/lib/libngspice.so.0",
    "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
    "/usr/lib/libngspice.so.0",
)

# Lines that end a run wherever they appear
FATAL_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"no such (vector|variable)", re.IGNORECASE),
    re.compile(r"not available or has zero length", re.IGNORECASE),
    re.compile(r"\bcan(no|')t\b", re.IGNORECASE),
)

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                          ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                           ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                         ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int,
                           ctypes.c_void_p)


class NgspiceError(RuntimeError):
    """ngspice failed, printed an error, exited or ran out of time."""


def find_library() -> str:
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        return named
    for path in LIBRARY_PATHS:
        if Path(path).exists():
            return path
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise NgspiceError("libngspice was not found (set NGSPICE_LIBRARY)")


def fatal_line(text: str) -> bool:
    return any(pattern.search(text) for pattern in FATAL_PATTERNS)


def check_lines(lines: List[str], what: str) -> None:
    """Raise on the first line that reports a failure."""
    for line in lines:
        if fatal_line(line):
            raise NgspiceError(f"{what}: {line.strip()}")


def split_stream(raw: str) -> Tuple[str, str]:
    for stream in ("stdout", "stderr"):
        if raw == stream:
            return stream, ""
        if raw.startswith(stream + " "):
            return stream, raw[len(stream) + 1:]
    return "stdout", raw


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

class Session:
    """A libngspice instance; every command is checked as it returns.

    ``library`` may be any object with ngSpice_Init, ngSpice_Command and
    ngSpice_running, so that a stand-in can replace the real library.
    """

    POLL_S = 0.05

    def __init__(self, library=None, transcript: Optional[IO[str]] = None,
                 workdir: Optional[str] = None):
        self._lock = threading.Lock()
        self._lines: List[str] = []
        self._transcript = transcript
        self._exit_status: Optional[int] = None
        self._finished = threading.Event()
        self._dead = False

        if library is None:
            library = ctypes.CDLL(find_library())
            library.ngSpice_Init.argtypes = [
                _PRINT, _STATUS, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                _THREAD, ctypes.c_void_p]
            library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            library.ngSpice_running.restype = ctypes.c_bool
        self._library = library

        # Callbacks stay referenced for the life of the library.
        self._callbacks = (_PRINT(self._on_print), _STATUS(self._on_status),
                           _EXIT(self._on_exit), _THREAD(self._on_thread))

        # ngSpice_nospiceinit crashes in ngspice 45, so the library starts
        # in a folder of the caller's that holds no .spiceinit.
        here = os.getcwd()
        if workdir is not None:
            os.chdir(workdir)
        try:
            status = library.ngSpice_Init(self._callbacks[0], self._callbacks[1],
                                          self._callbacks[2], None, None,
                                          self._callbacks[3], None)
        finally:
            os.chdir(here)
        lines = self._drain()
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")
        self._check(lines, "start-up")

    # Callbacks

    def _on_print(self, text, ident, user):
        if text is None:
            return 0
        stream, line = split_stream(text.decode("utf-8", "replace"))
        with self._lock:
            self._lines.append(line)
            if self._transcript is not None:
                prefix = "! " if stream == "stderr" else "  "
                self._transcript.write(prefix + line + "\n")
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        with self._lock:
            self._exit_status = int(status)
            self._dead = True
            if self._transcript is not None:
                self._transcript.write(f"! ngspice exit {status}\n")
        return 0

    def _on_thread(self, no_run, ident, user):
        if no_run:
            self._finished.set()
        return 0

    # Commands

    def _drain(self) -> List[str]:
        with self._lock:
            lines, self._lines = self._lines, []
        return lines

    def _check(self, lines: List[str], what: str) -> None:
        if self._exit_status is not None:
            raise NgspiceError(f"ngspice exited with status {self._exit_status}"
                               f" during {what}")
        check_lines(lines, what)

    def _send(self, text: str) -> int:
        if self._dead:
            raise NgspiceError("ngspice has already exited")
        if self._transcript is not None:
            with self._lock:
                self._transcript.write("> " + text + "\n")
        return self._library.ngSpice_Command(text.encode())

    def command(self, text: str) -> List[str]:
        status = self._send(text)
        lines = self._drain()
        self._check(lines, text)
        if status != 0:
            raise NgspiceError(f"{text}: ngSpice_Command returned {status}")
        return lines

    def background(self, text: str, timeout_s: float) -> List[str]:
        """Run one analysis in ngspice's own thread, at most timeout_s."""
        self._finished.clear()
        status = self._send("bg_" + text)
        if status != 0:
            self._check(self._drain(), text)
            raise NgspiceError(f"{text}: ngSpice_Command returned {status}")

        deadline = time.monotonic() + timeout_s
        while True:
            self._finished.wait(self.POLL_S)
            if self._dead:
                break
            if self._finished.is_set() and not self._library.ngSpice_running():
                break
            if time.monotonic() > deadline:
                self._library.ngSpice_Command(b"bg_halt")
                while self._library.ngSpice_running():
                    time.sleep(self.POLL_S)
                self._drain()
                raise NgspiceError(f"{text}: no result within {timeout_s:g} s")
        lines = self._drain()
        self._check(lines, text)
        return lines
