"""ctypes binding of the bring-up library."""
import ctypes
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sw" / "libwurtap_bringup.so"
LAST_RESULT = 63

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class Port(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Sweep(ctypes.Structure):
    _fields_ = [("first", ctypes.c_uint32), ("last", ctypes.c_uint32), ("samples", ctypes.c_uint32),
                ("slave", ctypes.c_uint32)]


class Characterization(ctypes.Structure):
    _fields_ = [("lock_code", ctypes.c_uint32), ("width", ctypes.c_uint32), ("transitions", ctypes.c_uint32)]


class BringupError(RuntimeError):
    pass


class BusFault(Exception):
    """Raised by a register function for a failed transfer, which the library sees as a bus error."""


def build(always=False):
    """Make the library, every time with always. A missing compiler or a failed build raises."""
    command = ["make", "--no-print-directory", "-C", str(ROOT), "bringup"] + (["-B"] if always else [])
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BringupError(f"cannot run make: {error}") from None
    if result.returncode != 0:
        raise BringupError(f"the bring-up library did not build:\n{result.stdout}{result.stderr}")
    return LIBRARY


class Registers:
    """Python read(address) and write(address, value) as the library's port.

    ctypes prints an exception raised in a callback and carries on, so we keep it and raise it
    again once the library returns.
    """

    def __init__(self, read, write):
        self.read, self.write = read, write
        self.error = None
        self.callbacks = READ(self.on_read), WRITE(self.on_write)
        self.port = Port(*self.callbacks, None)

    def on_read(self, context, address, value):
        try:
            value[0] = self.read(address) & 0xFFFFFFFF
            return 0
        except BusFault:
            return 1
        except BaseException as error:
            self.error = error
            return 1

    def on_write(self, context, address, value):
        try:
            self.write(address, value)
            return 0
        except BusFault:
            return 1
        except BaseException as error:
            self.error = error
            return 1

    def reraise(self):
        if self.error is not None:
            error, self.error = self.error, None
            raise error


class Bringup:
    """The library's calls, each returning the result's name ("ok", "range_error", ...)."""

    def __init__(self, path=LIBRARY):
        path = Path(path)
        if not path.is_file():
            raise BringupError(f"no bring-up library at {path}")
        library = ctypes.CDLL(str(path))
        pointer = ctypes.POINTER
        signatures = {
            "wurtap_result_name": ([ctypes.c_int], ctypes.c_char_p),
            "wurtap_reset": ([pointer(Port), ctypes.c_uint32], ctypes.c_int),
            "wurtap_set_range": ([pointer(Port), ctypes.c_uint32, ctypes.c_uint32, ctypes.c_uint32], ctypes.c_int),
            "wurtap_lock": ([pointer(Port), ctypes.c_uint32], ctypes.c_int),
            "wurtap_read_code": ([pointer(Port), pointer(ctypes.c_uint32), pointer(ctypes.c_uint32)], ctypes.c_int),
            "wurtap_characterize": ([pointer(Port), pointer(Sweep), ctypes.c_uint32, pointer(Characterization)],
                                    ctypes.c_int),
        }
        for name, (arguments, result) in signatures.items():
            function = getattr(library, name)
            function.argtypes, function.restype = arguments, result
        self.library = library

    def name(self, result):
        return self.library.wurtap_result_name(result).decode()

    def results(self):
        """Every result code of the library and its name."""
        named = {code: self.name(code) for code in range(LAST_RESULT + 1)}
        return {code: name for code, name in named.items() if name != "unknown"}

    def call(self, registers, function, *arguments):
        result = function(ctypes.byref(registers.port), *arguments)
        registers.reraise()
        return self.name(result)

    def reset(self, registers, max_reads):
        return self.call(registers, self.library.wurtap_reset, max_reads)

    def set_range(self, registers, low, high, max_reads):
        return self.call(registers, self.library.wurtap_set_range, low, high, max_reads)

    def lock(self, registers, max_reads):
        return self.call(registers, self.library.wurtap_lock, max_reads)

    def read_code(self, registers):
        """(result, code, state)"""
        code, state = ctypes.c_uint32(), ctypes.c_uint32()
        result = self.call(registers, self.library.wurtap_read_code, ctypes.byref(code), ctypes.byref(state))
        return result, code.value, state.value

    def characterize(self, registers, first, last, samples, slave, max_reads):
        """(result, lock code, width, transitions)"""
        sweep = Sweep(first, last, samples, slave)
        found = Characterization()
        result = self.call(registers, self.library.wurtap_characterize, ctypes.byref(sweep), max_reads,
                           ctypes.byref(found))
        return result, found.lock_code, found.width, found.transitions
