"""Levels held in one transient after a pd release: the staircase of a source, and each level's mean over the end of its hold."""

from dataclasses import dataclass

import numpy as np

from .spice import BenchError


@dataclass(frozen=True)
class Staircase:
    """count levels, the first held until first + hold and each next one for hold, read over the last window of each."""

    count: int
    hold: float
    first: float = 4e-6
    window: float = 200e-9
    edge: float = 5e-9

    def __post_init__(self):
        if self.count < 1 or not 0 < 2 * self.window <= self.hold - self.edge:
            raise BenchError(f"a staircase of {self.count} holds of {self.hold:g} s cannot be read over two windows of {self.window:g} s")

    @property
    def stop(self):
        return self.first + self.count * self.hold

    def ends(self):
        return [self.first + (index + 1) * self.hold for index in range(self.count)]

    def pwl(self, levels):
        """A pwl source that steps through levels, one a hold."""
        levels = list(levels)
        if len(levels) != self.count:
            raise BenchError(f"{len(levels)} levels for a staircase of {self.count}")
        points = [(0.0, levels[0])]
        for index in range(1, self.count):
            edge = self.first + index * self.hold
            points += [(edge, levels[index - 1]), (edge + self.edge, levels[index])]
        return "pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"


def mean(time, value, start, end):
    """Time average of a record over start to end, trapezoidal, with both ends interpolated."""
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three time points between {start:.6g} and {end:.6g} s")
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def levels(time, value, staircase):
    """Each level's mean over the last window of its hold, and the largest change from the window before it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise BenchError("a held record needs matching columns of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("a held record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time of a held record does not rise")
    if time[0] > 0 or time[-1] < staircase.stop * (1 - 1e-9):
        raise BenchError(f"the record covers {time[0]:.6g} to {time[-1]:.6g} s, not the staircase's 0 to {staircase.stop:.6g} s")
    found, drift = [], 0.0
    for end in staircase.ends():
        last = mean(time, value, end - staircase.window, end)
        before = mean(time, value, end - 2 * staircase.window, end - staircase.window)
        found.append(last)
        drift = max(drift, abs(last - before))
    return np.array(found), drift
