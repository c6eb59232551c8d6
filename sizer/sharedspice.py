# ==============================================================================
# sharedspice.py
# Warm ngspice operating points through the shared library
# ==============================================================================

import ctypes
import ctypes.util
import re

from . import spice
from .errors import SimulationError

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_LIBRARY = None


class SharedSpice:
    """One ngspice inside this process: a circuit is loaded once, then altered and solved.

    The library keeps one circuit state per process, so a single instance is shared.
    """

    def __init__(self):
        global _LIBRARY
        if _LIBRARY is not None:
            raise SimulationError("the ngspice shared library is already in use in this process")
        path = ctypes.util.find_library("ngspice")
        if not path:
            raise SimulationError("no ngspice shared library (libngspice) on this machine")
        library = ctypes.CDLL(path)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library = library
        self.output = []
        self.exited = False

        # The callbacks must outlive the library, so they are kept on the instance
        self._callbacks = (_PRINT(self._print), _PRINT(lambda *_: 0), _EXIT(self._exit), None, None,
                           _RUNNING(lambda *_: 0))
        if library.ngSpice_Init(*self._callbacks, None) != 0:
            raise SimulationError("ngspice shared library did not start")
        _LIBRARY = self
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        kit = spice.kit_root()
        for name in spice.OSDI_MODELS:
            self.command(f"osdi {kit / 'osdi' / name}")

    def _print(self, text, _ident, _user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, _immediate, _quit, _ident, _user):
        self.exited = True
        return 0

    def mark(self):
        return len(self.output)

    def check(self, since, what):
        text = "\n".join(self.output[since:])
        for pattern in spice.FAILURE_PATTERNS:
            match = re.search(pattern, text, re.IGNORECASE)
            if match:
                line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
                raise SimulationError(f"ngspice failed on '{what}': '{line.strip()}'")

    def command(self, text):
        since = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        if status != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text}'")
        self.check(since, text)

    def load(self, deck_text):
        since = len(self.output)
        lines = [line.encode() for line in deck_text.splitlines() if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        if self.library.ngSpice_Circ(array) != 0 or self.exited:
            raise SimulationError("ngspice did not load the circuit")
        self.check(since, "circuit")

    def run(self, text):
        """A command without the log scan, for timed loops; the caller checks its results."""
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")

    def value(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise SimulationError(f"ngspice holds no real vector {name}")
        return info.contents.v_realdata[info.contents.v_length - 1]


def shared():
    """The process's one SharedSpice, started on first use."""
    return _LIBRARY if _LIBRARY is not None else SharedSpice()


# ------------------------------------------------------------------------------
# Warm operating points
# ------------------------------------------------------------------------------

def device_deck(devices, header):
    """Devices with their own gate and drain sources, as a deck for the shared library."""
    lines = ["sizer warm operating points", header.rstrip()]
    saves = []
    for index, device in enumerate(devices):
        model, inner = spice.device_model(device["type"])
        sign = 1 if device["type"] == "nmos" else -1
        lines.append(f"vg{index} g{index} 0 {sign * device['vgs']:.9g}")
        lines.append(f"vd{index} d{index} 0 {sign * device['vds']:.9g}")
        lines.append(f"xm{index} d{index} g{index} 0 0 {model} "
                     f"w={device['w']:.6g}u l={device['l']:.6g}u ng={device['ng']}")
        saves += [f"vd{index}#branch", f"@n.xm{index}.{inner}[gm]"]
    lines += spice.save_lines(saves, prefix=".save ")
    lines += [".end"]
    return "\n".join(lines)


class WarmPoints:
    """A set of devices loaded once, whose biases are altered between operating points."""

    def __init__(self, devices, header):
        self.devices = [dict(device) for device in devices]
        self.spice = shared()
        self.spice.load(device_deck(self.devices, header))
        self.names = []
        for index, device in enumerate(self.devices):
            _, inner = spice.device_model(device["type"])
            self.names.append((f"vd{index}#branch", f"@n.xm{index}.{inner}[gm]"))

    def solve(self, biases):
        """IDS (A) and gm (S) of every device at its (vgs, vds), magnitudes as in the tables."""
        run = self.spice.run
        for index, (device, (vgs, vds)) in enumerate(zip(self.devices, biases)):
            sign = 1 if device["type"] == "nmos" else -1
            run(f"alter vg{index} dc = {sign * vgs:.9g}")
            run(f"alter vd{index} dc = {sign * vds:.9g}")
        run("op")
        results = []
        for device, (current, gm) in zip(self.devices, self.names):
            sign = 1 if device["type"] == "nmos" else -1
            results.append((-sign * self.spice.value(current), self.spice.value(gm)))
        # Each op leaves a plot behind, so the caller drops them between timed points
        return results

    def drop_plots(self):
        self.spice.command("destroy all")
