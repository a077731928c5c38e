"""Production offset trim of the Romad ADC driver."""

from .search import FULL_SCALE, Measurement, Settings, Step, TrimError, TrimResult, TrimSearch, input_offset, pins, trim

__all__ = ["FULL_SCALE", "Measurement", "Settings", "Step", "TrimError", "TrimResult", "TrimSearch", "input_offset",
           "pins", "trim"]
