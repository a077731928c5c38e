"""Batch ngspice runs of the model bench, one thread each, and what they print and write."""

import re
import subprocess
from pathlib import Path

import numpy as np

from romad_trim.ngspice import PREAMBLE
from romad_trim.search import log_trouble

INIT = (*PREAMBLE, "set numdgt=10")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w+\-]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A run or a fit that gives no usable figure."""


def write_init(folder, osdi=None):
    lines = list(INIT)
    if osdi:
        lines.append(f"osdi '{Path(osdi).resolve()}'")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text, timeout=600):
    """Runs NAME.sp in folder and returns its echoed figures; a failed run, or an error in its log, raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish within {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).splitlines()
    trouble = log_trouble(lines)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {trouble or '; '.join(lines[-3:])} (log {log})")
    return figures(lines, name)


def figures(lines, name="run"):
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{name}: '{line.strip()}' is not a number") from None
    return found


def need(found, keys, name):
    """The named figures of a run, each present and finite."""
    values = []
    for key in keys:
        value = found.get(key)
        if value is None:
            raise BenchError(f"{name}: the run printed no {key}")
        if not np.isfinite(value):
            raise BenchError(f"{name}: {key} is {value}")
        values.append(value)
    return values


def table(path, columns):
    """A wrdata file as an array of rows; wrdata repeats the scale before every vector, so only the first is kept."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise BenchError(f"{path} has {data.shape[1]} columns and {len(data)} rows, not {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return np.column_stack([data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)])


def named_table(path, names):
    """A wrdata file written with wr_vecnames: a header line of exactly these names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        found = " ".join(lines[0]) if lines else "nothing"
        raise BenchError(f"{path} begins with {found!r}, not the header {' '.join(names)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}, line {number}: {' '.join(fields)[:60]!r} is not a row of numbers") from None
        if len(row) != len(names):
            raise BenchError(f"{path}, line {number}: {len(row)} columns, not {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data
