"""ctypes binding of the C bring-up routine in sw/."""

import ctypes
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from enum import IntEnum
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "sw" / "aubclk_bringup.c"
LIBRARY = "libaubclk_bringup.so"
FLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared"]
LIBRARY_ENV = "AUBCLK_BRINGUP_LIBRARY"
TABLE_LENGTH = 16
BUILD_S = 120

UNSIGNED_MAX = 2 ** (8 * ctypes.sizeof(ctypes.c_uint)) - 1
REGISTER_MAX = 0xFFFF


class BuildError(RuntimeError):
    pass


class Code(IntEnum):
    """The routine's results, as enum aubclk_result in sw/aubclk_bringup.h."""

    OK = 0
    ERROR_ARGUMENT = 1
    ERROR_BUS = 2
    ERROR_READBACK = 3
    ERROR_SEARCH_FAILED = 4
    ERROR_REFERENCE_LOST = 5
    ERROR_LOSS_OF_LOCK = 6
    ERROR_POLL_BOUND = 7


def build(folder):
    """Compile the routine into folder; returns the library's path."""
    gcc = shutil.which("gcc")
    if gcc is None:
        raise BuildError("gcc is not installed, so the bring-up routine cannot be built")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / LIBRARY
    command = [gcc, *FLAGS, f"-I{SOURCE.parent}", "-o", str(target), str(SOURCE)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_S)
    except subprocess.TimeoutExpired:
        raise BuildError(f"gcc did not finish within {BUILD_S} s") from None
    if result.returncode:
        raise BuildError(f"gcc exited with {result.returncode}:\n{result.stdout}{result.stderr}".rstrip())
    return target


READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.POINTER(ctypes.c_uint16))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint16)


class _Io(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class _Lock(ctypes.Structure):
    _fields_ = [("band", ctypes.c_uint), ("trim", ctypes.c_uint), ("count", ctypes.c_uint), ("polls", ctypes.c_uint)]


class Io:
    """Register callbacks for the routine: read(address) returns the value, write(address, value).

    A callback left as None reaches the routine as a null pointer. A callback that raises fails its
    access, and the exception is kept in errors, because none may cross back into C.
    """

    def __init__(self, read, write):
        self.read = read
        self.write = write
        self.accesses = 0
        self.errors = []
        # the ctypes wrappers live as long as this object, so C never calls a freed thunk
        self._read = READ(self._on_read) if read is not None else READ()
        self._write = WRITE(self._on_write) if write is not None else WRITE()
        self.struct = _Io(self._read, self._write, None)

    def _on_read(self, context, address, value):
        self.accesses += 1
        try:
            data = self.read(address)
            if isinstance(data, bool) or not isinstance(data, int) or not 0 <= data <= REGISTER_MAX:
                raise ValueError(f"read of {address:#04x} gave {data!r}, not a 16-bit value")
            value[0] = data
        except BaseException as error:
            self.errors.append(error)
            return 1
        return 0

    def _on_write(self, context, address, value):
        self.accesses += 1
        try:
            self.write(address, value)
        except BaseException as error:
            self.errors.append(error)
            return 1
        return 0


@dataclass
class Outcome:
    code: Code
    band: int
    trim: int
    count: int
    polls: int


def _unsigned(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= UNSIGNED_MAX:
        raise ValueError(f"{name} {value!r} does not fit an unsigned int")
    return value


class Routine:
    """The built library, with its argument and result types declared."""

    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise BuildError(f"no bring-up library at {path}")
        library = ctypes.CDLL(str(path.resolve()))
        library.aubclk_bring_up.argtypes = [ctypes.POINTER(_Io), ctypes.c_uint, ctypes.POINTER(ctypes.c_uint),
                                            ctypes.c_bool, ctypes.c_uint, ctypes.POINTER(_Lock)]
        library.aubclk_bring_up.restype = ctypes.c_int
        library.aubclk_check_lock.argtypes = [ctypes.POINTER(_Io)]
        library.aubclk_check_lock.restype = ctypes.c_int
        library.aubclk_error_name.argtypes = [ctypes.c_int]
        library.aubclk_error_name.restype = ctypes.c_char_p
        self.library = library
        self.path = path

    def bring_up(self, io, bias, table, relock=False, bound=1, with_result=True):
        """The routine's result; io, table or the result struct may be None to pass a null pointer."""
        bias = _unsigned(bias, "bias")
        bound = _unsigned(bound, "poll bound")
        codes = None
        if table is not None:
            if len(table) != TABLE_LENGTH:
                raise ValueError(f"the trim table has {len(table)} codes, not {TABLE_LENGTH}")
            codes = (ctypes.c_uint * TABLE_LENGTH)(*(_unsigned(code, "trim code") for code in table))
        lock = _Lock()
        code = self.library.aubclk_bring_up(None if io is None else ctypes.byref(io.struct), bias, codes, bool(relock),
                                            bound, ctypes.byref(lock) if with_result else None)
        return Outcome(Code(code), lock.band, lock.trim, lock.count, lock.polls)

    def check_lock(self, io):
        return Code(self.library.aubclk_check_lock(None if io is None else ctypes.byref(io.struct)))

    def name(self, code):
        return self.library.aubclk_error_name(int(code)).decode()


def load():
    """The library that the logic bench built, named by AUBCLK_BRINGUP_LIBRARY."""
    path = os.environ.get(LIBRARY_ENV)
    if not path:
        raise BuildError(f"{LIBRARY_ENV} names no bring-up library")
    return Routine(path)


if __name__ == "__main__":
    try:
        print(build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "sw"))
    except BuildError as error:
        print(f"bring-up routine: {error}", file=sys.stderr)
        sys.exit(1)
