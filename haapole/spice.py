# ------------------------------------------------------------------------
# spice.py  in-process ngspice session through libngspice
# ------------------------------------------------------------------------
"""One circuit kept loaded, so a trim search alters sources without
re-parsing the deck and every step sees the same mismatch draw."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SpiceError(RuntimeError):
    """ngspice reported an error or returned no data."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(ctypes.c_double)),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Settings the kit's models expect, as signoff's own .spiceinit gives them
SETUP = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1")

ERROR = re.compile(r"^(stderr )?(error|fatal)", re.I)


def _library():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
    try:
        return ctypes.CDLL(name)
    except OSError as error:
        raise SpiceError(f"libngspice not found ({name}): {error}") from error


class Session:
    """A loaded deck. Every command's output is kept in `log`."""

    def __init__(self, deck_lines):
        self.log = []
        self._lib = _library()
        self._callbacks = (
            _PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit),
            _DATA(lambda *args: 0), _INIT_DATA(lambda *args: 0), _RUNNING(lambda *args: 0))
        self._lib.ngSpice_Init(*self._callbacks, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        for line in SETUP:
            self.command(line)
        lines = [line.encode() for line in deck_lines] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self._errors = []
        if self._lib.ngSpice_Circ(array) != 0 or self._errors:
            raise SpiceError("the deck did not load: " + " | ".join(self.log[-12:]))

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.append(line)
        if ERROR.match(line) and "warning" not in line.lower():
            self._errors.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one ngspice command; any error line it prints fails."""
        self._errors = []
        self._lib.ngSpice_Command(text.encode())
        if self._errors:
            raise SpiceError(f"'{text}': " + " | ".join(self._errors))

    def vector(self, name):
        """A vector of the current plot, complex where the analysis is."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SpiceError(f"no vector {name} after '{self.log[-1] if self.log else ''}'")
        count = info.contents.length
        if info.contents.complex:
            pairs = np.ctypeslib.as_array(info.contents.complex, shape=(2 * count,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        return np.ctypeslib.as_array(info.contents.real, shape=(count,)).copy()


# ------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------

INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+['"]?([^'"\s]+)""", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def subcircuits(path):
    """Lower-case names of the subcircuits that a netlist file defines."""
    with open(path) as handle:
        return {match[1].lower() for match in map(SUBCKT.match, handle) if match}


def inline(path, skip, seen=None):
    """A file's lines with its includes written out, less the subcircuits named in skip.

    A command bench gets the signed-off cells (schematic or extracted) in one
    netlist, so the project's own definitions of those cells must not follow."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    lines, dropping = [], False
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            include, subckt = INCLUDE.match(line), SUBCKT.match(line)
            if subckt:
                dropping = subckt[1].lower() in skip
            if include and not dropping:
                lines += inline(os.path.join(os.path.dirname(path), include[1]), skip, seen)
            elif not dropping:
                lines.append(line)
            if dropping and re.match(r"^\.ends\b", line, re.I):
                dropping = False
    return lines
