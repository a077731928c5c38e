"""Offset trim search of Romad, independent of the simulator that measures the part."""

import math
import operator
import re
from dataclasses import dataclass, field
from typing import Protocol

FULL_SCALE = 31

FALLBACK = re.compile(r"transient op\b", re.I)
STEPPING = re.compile(r"stepping failed", re.I)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|\berror:|no such (command|device)|interrupted due to error|cannot recover|"
                     r"timestep too small|unknown subckt|could not find|not available or has zero length|"
                     r"aren't any circuits", re.I)


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Measurement:
    vout_low: float
    vout_high: float
    supply_current: float
    log: tuple = ()


class Part(Protocol):
    def measure(self, code: int, temp: float) -> Measurement: ...


@dataclass(frozen=True)
class Settings:
    vin_low: float = 0.25
    vin_high: float = 0.65
    temp: float = 27.0
    cold: float = -40.0
    hot: float = 85.0
    nominal_current: float = 235e-6
    window: float = 0.060
    gain: float = 2.0
    gain_tolerance: float = 0.25

    def __post_init__(self):
        if not self.vin_low < self.vin_high:
            raise ValueError(f"vin_low ({self.vin_low} V) must be below vin_high ({self.vin_high} V)")
        if not self.cold < self.temp < self.hot:
            raise ValueError(f"the trim temperature {self.temp} C must lie between {self.cold} C and {self.hot} C")
        if self.nominal_current <= 0 or self.window <= 0 or self.gain <= 0:
            raise ValueError("nominal current, window and gain must be positive")


def pins(code):
    """Levels (0 or 1) of trim5..trim0 for a signed code, trim5 = 1 for a positive one."""
    try:
        code = operator.index(code)
    except TypeError:
        raise TrimError(f"trim code {code!r} is not an integer") from None
    if abs(code) > FULL_SCALE:
        raise TrimError(f"trim code {code} is outside -{FULL_SCALE}..{FULL_SCALE}")
    levels = {"trim5": int(code > 0)}
    for bit in range(4, -1, -1):
        levels[f"trim{bit}"] = (abs(code) >> bit) & 1
    return levels


def log_trouble(lines):
    """A message when a step's simulator log shows an error or a transient fallback of the operating point, else None."""
    lines = [str(line).strip() for line in lines]
    if any(FALLBACK.search(line) for line in lines):
        notes = [line for line in lines if FALLBACK.search(line) or STEPPING.search(line)]
        return "the operating point fell back to a transient (" + "; ".join(notes[:4]) + ")"
    errors = [line for line in lines if TROUBLE.search(line)]
    if errors:
        return "ngspice reported: " + "; ".join(errors[:3])
    return None


@dataclass(frozen=True)
class Step:
    code: int
    temp: float
    measurement: Measurement
    offset: float


@dataclass
class TrimResult:
    offset: float
    code: int
    trimmed_offset: float
    range_pos: float
    range_neg: float
    drift_cold: float
    drift_hot: float
    gain: float
    supply_current: float
    steps: list = field(default_factory=list)

    @property
    def range(self):
        return min(self.range_pos, self.range_neg)

    @property
    def drift(self):
        return self.drift_cold if abs(self.drift_cold) > abs(self.drift_hot) else self.drift_hot

    def figures(self, nominal_gain=2.0):
        return {
            "offset_mv": self.offset * 1e3,
            "trimmed_offset_uv": self.trimmed_offset * 1e6,
            "code": self.code,
            "range_mv": self.range * 1e3,
            "range_pos_mv": self.range_pos * 1e3,
            "range_neg_mv": self.range_neg * 1e3,
            "drift_uv_per_c": self.drift * 1e6,
            "drift_cold_uv_per_c": self.drift_cold * 1e6,
            "drift_hot_uv_per_c": self.drift_hot * 1e6,
            "gain_error_pct": (self.gain / nominal_gain - 1) * 100,
            "supply_ua": self.supply_current * 1e6,
            "operating_points": 2 * len(self.steps),
        }


class TrimSearch:
    """Runs the production search on one part, measuring each (code, temperature) once."""

    def __init__(self, part, settings=Settings()):
        self.part = part
        self.settings = settings
        self.steps = []
        self.known = {}
        self.line = None

    def offset(self, code, temp=None):
        temp = self.settings.temp if temp is None else temp
        pins(code)
        key = (code, temp)
        if key not in self.known:
            measurement = self.part.measure(code, temp)
            self.check(code, temp, measurement)
            offset = input_offset(measurement, self.settings)
            self.known[key] = offset
            self.steps.append(Step(code, temp, measurement, offset))
        return self.known[key]

    def check(self, code, temp, measurement):
        settings = self.settings
        where = f"code {code:+d} at {temp:g} C"
        trouble = log_trouble(measurement.log)
        if trouble:
            raise TrimError(f"{where}: {trouble}")

        values = {"vout at vin low": measurement.vout_low, "vout at vin high": measurement.vout_high,
                  "supply current": measurement.supply_current}
        for name, value in values.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise TrimError(f"{where}: {name} is missing or not a number ({value!r})")

        if measurement.supply_current < settings.nominal_current / 2:
            raise TrimError(f"{where}: supply current {measurement.supply_current * 1e6:.1f} uA is under half the nominal "
                            f"{settings.nominal_current * 1e6:g} uA, so the bias has likely landed on its zero-current state")

        if (code, temp) == (0, settings.temp):
            slope = (measurement.vout_high - measurement.vout_low) / (settings.vin_high - settings.vin_low)
            if abs(slope / settings.gain - 1) > settings.gain_tolerance:
                raise TrimError(f"{where}: closed-loop gain {slope:.4g} is far from {settings.gain:g}, so the amplifier "
                                f"is not working")
            self.line = (measurement.vout_low, measurement.vout_high)
            return
        if self.line is None:
            raise TrimError(f"{where}: code zero at {settings.temp:g} C must be measured first")

        # distance from the code-zero line
        for vin, vout, expected in ((settings.vin_low, measurement.vout_low, self.line[0]),
                                    (settings.vin_high, measurement.vout_high, self.line[1])):
            if abs(vout - expected) > settings.window:
                raise TrimError(f"{where}: vout {vout:.4f} V at vin {vin:g} V is {(vout - expected) * 1e3:+.1f} mV from "
                                f"the code-zero line, outside the {settings.window * 1e3:g} mV window")

    def run(self):
        settings = self.settings
        zero = self.offset(0)
        untrimmed = self.steps[0].measurement

        # successive approximation, trim5 against the offset
        direction = -1 if zero > 0 else 1
        magnitude = 0
        for bit in (16, 8, 4, 2, 1):
            trial = magnitude | bit
            if self.offset(direction * trial) * zero > 0:
                magnitude = trial

        # neighbours for DNL
        centre = direction * magnitude
        candidates = [centre] + [code for code in (centre - 1, centre + 1) if abs(code) <= FULL_SCALE]
        code = min(candidates, key=lambda candidate: abs(self.offset(candidate)))
        trimmed = self.offset(code)

        # full-scale corrections
        range_pos = abs(self.offset(FULL_SCALE) - zero)
        range_neg = abs(self.offset(-FULL_SCALE) - zero)

        # drift of the trimmed part
        drift_cold = (self.offset(code, settings.cold) - trimmed) / (settings.cold - settings.temp)
        drift_hot = (self.offset(code, settings.hot) - trimmed) / (settings.hot - settings.temp)

        gain = (untrimmed.vout_high - untrimmed.vout_low) / (settings.vin_high - settings.vin_low)
        return TrimResult(zero, code, trimmed, range_pos, range_neg, drift_cold, drift_hot, gain,
                          untrimmed.supply_current, list(self.steps))


def input_offset(measurement, settings):
    """Input-referred intercept of the transfer line through the two points."""
    slope = (measurement.vout_high - measurement.vout_low) / (settings.vin_high - settings.vin_low)
    if slope <= 0:
        raise TrimError(f"transfer slope {slope:.4g} is not positive")
    return measurement.vout_low / slope - settings.vin_low


def trim(part, settings=Settings()):
    return TrimSearch(part, settings).run()
