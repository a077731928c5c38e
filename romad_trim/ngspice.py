"""One ngspice session per part, through the shared library, measuring the awake circuit at operating points."""

import ctypes
import math
import os
import re
import sys
from pathlib import Path

from .search import Measurement, TrimError, log_trouble, pins

LIBRARY = "/usr/local/lib/libngspice.so"
PREAMBLE = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue")
TRIM_PINS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


def write_deck(path, header, netlist, cells, vin=0.25):
    lines = ["* romad production trim", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{cell}"' for cell in cells]
    lines += [
        "",
        "Vsupply vdd 0 {vdd}",
        f"Vinput vin_drive 0 dc {vin}",
        "Rinput vin_drive vin 2k",
        "Vpd pd_drive 0 dc 0",
        "Rpd pd_drive pd 10k",
    ]
    for pin in TRIM_PINS:
        lines += [f"V{pin} {pin}_drive 0 dc 0", f"R{pin} {pin}_drive {pin} 1k"]
    lines += [
        "Xdut vdd 0 vin vout pd " + " ".join(TRIM_PINS) + " romad",
        "Cload vout 0 4p",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Library:
    """libngspice, initialised once per process. Every printed line is kept in self.lines."""

    _loaded = {}

    @classmethod
    def get(cls, path=LIBRARY):
        path = str(path)
        if path not in cls._loaded:
            cls._loaded[path] = cls(path)
        return cls._loaded[path]

    def __init__(self, path):
        try:
            self.dll = ctypes.CDLL(path)
        except OSError as error:
            raise TrimError(f"cannot load ngspice from {path}: {error}") from None
        self.lines = []
        self.exited = None
        self.has_circuit = False
        self.dll.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                          ctypes.c_void_p, ctypes.c_void_p]
        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_Command.restype = ctypes.c_int
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.dll.ngSpice_CurPlot.restype = ctypes.c_char_p

        # ctypes frees a callback whose Python object dies, so they are kept here
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *args: 0), _EXIT(self._exit))
        self.dll.ngSpice_Init(*self._callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        self.lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        if not on_quit:
            self.exited = status
        return 0

    def command(self, text):
        if self.exited is not None:
            raise TrimError(f"ngspice stopped on an error (status {self.exited}) and cannot take '{text}'")
        start = len(self.lines)
        status = self.dll.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        if status != 0 or self.exited is not None:
            raise TrimError(f"ngspice failed on '{text}': " + "; ".join(printed[-3:]))
        return printed

    def plot(self):
        name = self.dll.ngSpice_CurPlot()
        return name.decode() if name else ""

    def value(self, plot, vector):
        info = self.dll.ngGet_Vec_Info(f"{plot}.{vector}".encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            return math.nan
        return info.contents.v_realdata[0]


class _Console:
    """Sends what the library writes straight to file descriptors 1 and 2 into a file, away from the figures."""

    def __init__(self, path):
        self.path = path
        self.saved = None

    def __enter__(self):
        sys.stdout.flush()
        sys.stderr.flush()
        target = os.open(self.path, os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
        self.saved = (os.dup(1), os.dup(2))
        os.dup2(target, 1)
        os.dup2(target, 2)
        os.close(target)
        return self

    def __exit__(self, *exc):
        ctypes.CDLL(None).fflush(None)
        for fd, saved in zip((1, 2), self.saved):
            os.dup2(saved, fd)
            os.close(saved)
        return False


class Session:
    """Loads the deck once and then changes only the trim sources, vin and the temperature."""

    def __init__(self, deck, vdd, vin_low=0.25, vin_high=0.65, library=LIBRARY, folder=None):
        self.deck = Path(deck).resolve()
        self.vdd = float(vdd)
        self.vin_low = vin_low
        self.vin_high = vin_high
        self.library_path = library
        self.folder = Path(folder) if folder else self.deck.parent
        self.library = None
        self.console = None
        self.levels = {}
        self.vin = None
        self.temp = None
        self.log = []

    def __enter__(self):
        self.open()
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def open(self):
        self.console = _Console(self.folder / "console.log")
        self.console.__enter__()
        try:
            self.library = Library.get(self.library_path)
            if self.library.has_circuit:
                self._send("remcirc")
                self._send("destroy all")
            for line in PREAMBLE:
                self._send(line)
            printed = self._send(f"source {self.deck}")
            self.library.has_circuit = True
            trouble = log_trouble(printed)
            if trouble:
                raise TrimError(f"loading {self.deck}: {trouble}")
            if not any(line.startswith("Circuit:") for line in printed):
                raise TrimError(f"loading {self.deck}: ngspice read no circuit")
            self.levels = dict.fromkeys(TRIM_PINS, 0)
        except BaseException:
            self.close()
            raise

    def close(self):
        if self.console:
            self.console.__exit__(None, None, None)
            self.console = None
        if self.library:
            (self.folder / "ngspice.log").write_text("\n".join(self.log) + "\n")

    def _send(self, text):
        printed = self.library.command(text)
        self.log += [f"> {text}", *printed]
        return printed

    def measure(self, code, temp):
        levels = pins(code)
        printed = []
        if self.temp != temp:
            printed += self._send(f"option temp={temp:g}")
            self.temp = temp
        for pin, level in levels.items():
            if self.levels[pin] != level:
                printed += self._send(f"alter v{pin} dc={level * self.vdd:g}")
                self.levels[pin] = level

        outputs = []
        for vin in (self.vin_low, self.vin_high):
            if self.vin != vin:
                printed += self._send(f"alter vinput dc={vin:g}")
                self.vin = vin
            vout, current, step = self._op(code, temp)
            outputs.append((vout, current))
            printed += step
        (vout_low, current_low), (vout_high, current_high) = outputs

        # the smaller of the two supply currents is judged
        return Measurement(vout_low, vout_high, min(current_low, current_high), tuple(printed))

    def _op(self, code, temp):
        before = self.library.plot()
        printed = self._send("op")
        plot = self.library.plot()
        where = f"code {code:+d} at {temp:g} C"
        trouble = log_trouble(printed)
        if trouble:
            raise TrimError(f"{where}: {trouble}")
        if plot == before or not plot.startswith("op"):
            raise TrimError(f"{where}: the operating point made no new plot ({plot or 'none'}): " + "; ".join(printed[-3:]))

        # a temperature that silently failed to take effect would fake the drift
        found = [float(match[1]) for match in map(ANALYSIS_TEMP.search, printed) if match]
        if not found or abs(found[-1] - temp) > 1e-6:
            raise TrimError(f"{where}: ngspice did not report analysis at {temp:g} C (it said {found or 'nothing'})")

        vout = self.library.value(plot, "vout")
        supply = self.library.value(plot, "vdd")
        current = -self.library.value(plot, "vsupply#branch")
        if not math.isfinite(supply) or abs(supply - self.vdd) > 1e-3:
            raise TrimError(f"{where}: the supply node sits at {supply} V, not the {self.vdd:g} V that the trim pins are driven to")
        return vout, current, printed
