import ctypes
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sw" / "libwimquad.so"

READ32 = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE32 = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT_REF = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32)

STEPS = {0: "", 1: "reset", 2: "band", 3: "lock", 4: "trim"}
LIMITS = ("reset", "band", "lock", "trim")


class Bus(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read32", READ32), ("write32", WRITE32), ("wait_ref", WAIT_REF)]


class Report(ctypes.Structure):
    _fields_ = [("step", ctypes.c_uint32), ("polls", ctypes.c_uint32), ("status", ctypes.c_uint32),
                ("state", ctypes.c_uint32), ("cause", ctypes.c_uint32), ("ending", ctypes.c_uint32),
                ("band", ctypes.c_uint32), ("codes", ctypes.c_int32 * 4), ("address", ctypes.c_uint32)]


def build():
    """Builds the library with make when a source is newer; a failed build raises."""
    try:
        done = subprocess.run(["make", "--no-print-directory", "-s", "sw"], cwd=ROOT, capture_output=True,
                              text=True)
    except OSError as error:
        raise RuntimeError(f"bring-up library not built: {error}") from error
    if done.returncode != 0 or not LIBRARY.exists():
        raise RuntimeError(f"bring-up library not built:\n{done.stdout}{done.stderr}")
    return LIBRARY


class Library:
    def __init__(self, path=None):
        self.lib = ctypes.CDLL(str(build() if path is None else path))
        bus = ctypes.POINTER(Bus)
        report = ctypes.POINTER(Report)
        signatures = {
            "wq_reset": [bus, report],
            "wq_band_search": [bus, ctypes.c_uint32, report],
            "wq_lock_wait": [bus, report],
            "wq_trim": [bus, ctypes.c_uint32, report],
            "wq_bringup": [bus, ctypes.c_uint32, report],
        }
        for name, arguments in signatures.items():
            function = getattr(self.lib, name)
            function.argtypes = arguments
            function.restype = ctypes.c_int
        self.lib.wq_result_name.argtypes = [ctypes.c_int]
        self.lib.wq_result_name.restype = ctypes.c_char_p
        self.lib.wq_cause_name.argtypes = [ctypes.c_uint32]
        self.lib.wq_cause_name.restype = ctypes.c_char_p
        self.limits = {step: (ctypes.c_uint32.in_dll(self.lib, f"wq_{step}_polls").value,
                              ctypes.c_uint32.in_dll(self.lib, f"wq_{step}_interval").value)
                       for step in LIMITS}

    def result_name(self, result):
        return self.lib.wq_result_name(result).decode()

    def cause_name(self, cause):
        return self.lib.wq_cause_name(cause).decode()

    def call(self, name, port, *arguments):
        """Runs one function of the library on a port with read(address), write(address, data)
        that returns True when the write is refused, and wait(cycles). Returns the result's
        name and the report as a dict. An exception in a callback fails that bus access and
        is raised again once the library returns."""
        errors = []

        def guarded(function):
            def wrapper(*args):
                try:
                    return function(*args)
                except Exception as error:
                    errors.append(error)
                    return 1
            return wrapper

        def read(_, address, data):
            data[0] = port.read(address) & 0xFFFFFFFF
            return 0

        def write(_, address, data):
            return 1 if port.write(address, data) else 0

        def wait(_, cycles):
            port.wait(cycles)
            return 0

        bus = Bus(None, READ32(guarded(read)), WRITE32(guarded(write)), WAIT_REF(guarded(wait)))
        report = Report()
        result = getattr(self.lib, name)(ctypes.byref(bus), *arguments, ctypes.byref(report))
        if errors:
            raise errors[0]
        return self.result_name(result), self.decode(report)

    def decode(self, report):
        return {"step": STEPS.get(report.step, "unknown"), "polls": report.polls, "status": report.status,
                "state": report.state, "cause": self.cause_name(report.cause), "ending": report.ending,
                "band": report.band, "codes": list(report.codes), "address": report.address}
