"""Distortion of a sine record written by ngspice wrdata after linearize."""

import argparse
import sys
from pathlib import Path

import numpy

HARMONICS = range(2, 10)
MIN_SAMPLES = 64
# Whole periods to within a millionth: a record off by d periods leaks about d of the fundamental
# into its neighbouring bins, which SFDR would read as a spur.
COHERENCE = 1e-6
# wrdata prints nine digits by default, so a linearized time step wobbles by a few parts in 1e5 of itself
UNIFORMITY = 1e-3


class SpectrumError(Exception):
    pass


def read_record(path, column=1):
    """Time and value of one column of a wrdata file; time is the file's first column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(rows[-1]) != len(rows[0]):
            raise SpectrumError(f"{path}:{number}: {len(rows[-1])} columns where the first row has {len(rows[0])}")
    if not rows:
        raise SpectrumError(f"{path} holds no samples")

    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise SpectrumError(f"{path} holds a value that is not finite")
    if not 0 < column < table.shape[1]:
        raise SpectrumError(f"{path} has no value column {column} (columns 1 to {table.shape[1] - 1})")
    return table[:, 0], table[:, column]


def coherent(time, value, frequency, skip_periods=0):
    """The samples of the whole periods after skip_periods, and how many periods they hold."""
    if frequency <= 0:
        raise SpectrumError(f"signal frequency {frequency} is not positive")
    if len(time) < MIN_SAMPLES:
        raise SpectrumError(f"{len(time)} samples, fewer than {MIN_SAMPLES}")

    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > UNIFORMITY * step:
        worst = numpy.argmax(numpy.abs(steps - step))
        raise SpectrumError(f"time step not uniform: {steps[worst]:.6g} s at {time[worst]:.6g} s against {step:.6g} s "
                            "(linearize the record before wrdata)")

    if skip_periods < 0:
        raise SpectrumError(f"{skip_periods} periods to skip")
    skip = round(skip_periods / frequency / step)
    time, value = time[skip:], value[skip:]
    if len(time) < MIN_SAMPLES:
        raise SpectrumError(f"{len(time)} samples after skipping {skip_periods} periods, fewer than {MIN_SAMPLES}")

    # linearize writes both ends of its window, and the last sample then repeats the phase of the first
    span = (time[-1] - time[0]) * frequency
    whole = span + step * frequency
    if round(span) >= 1 and abs(span - round(span)) <= COHERENCE:
        return value[:-1], round(span)
    if round(whole) >= 1 and abs(whole - round(whole)) <= COHERENCE:
        return value, round(whole)
    raise SpectrumError(f"record not coherent: {len(time)} samples of {step:.6g} s hold {whole:.6f} periods "
                        f"of {frequency:.6g} Hz (or {span:.6f} without the last sample)")


def folded(bin_index, count):
    """The bin of a real record that a frequency bin_index lands in, after aliasing."""
    bin_index %= count
    return min(bin_index, count - bin_index)


def distortion(value, periods):
    """Fundamental amplitude in V, THD, SFDR and harmonics 2 and 3 in dB, of a record of whole periods."""
    count = len(value)
    if 2 * periods >= count:
        raise SpectrumError(f"{count} samples for {periods} periods: the fundamental is not below Nyquist")
    spectrum = numpy.abs(numpy.fft.rfft(value)) / count
    spectrum[1:(count + 1) // 2] *= 2

    harmonics = {}
    for order in HARMONICS:
        landing = folded(order * periods, count)
        if landing in (0, periods) or landing in harmonics.values():
            raise SpectrumError(f"record too short: harmonic {order} aliases onto bin {landing}, "
                                f"which DC, the fundamental or a lower harmonic holds; sample faster")
        harmonics[order] = landing

    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise SpectrumError("no signal at the fundamental")
    spurs = spectrum.copy()
    spurs[[0, periods]] = 0
    power = sum(spectrum[landing] ** 2 for landing in harmonics.values())
    with numpy.errstate(divide="ignore"):
        return {
            "thd_db": 10 * numpy.log10(power / fundamental ** 2),
            "sfdr_db": 20 * numpy.log10(fundamental / spurs.max()),
            "h2_db": 20 * numpy.log10(spectrum[harmonics[2]] / fundamental),
            "h3_db": 20 * numpy.log10(spectrum[harmonics[3]] / fundamental),
            "fundamental_v": fundamental,
        }


def measure(path, frequency, column=1, skip_periods=0):
    time, value = read_record(path, column)
    value, periods = coherent(time, value, frequency, skip_periods)
    return distortion(value, periods)


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 -m romad_model.spectrum",
                                      description="THD, SFDR and harmonics 2 and 3 of a coherent sine record.")
    options.add_argument("file", help="wrdata file of linearized vectors: time value [time value ...]")
    options.add_argument("--frequency", type=float, required=True, help="signal frequency in Hz")
    options.add_argument("--column", type=int, default=1, help="column of the output, counted from 0 (default 1)")
    options.add_argument("--skip-periods", type=int, default=0, help="whole periods to drop at the start")
    arguments = options.parse_args(argv)

    try:
        figures = measure(arguments.file, arguments.frequency, arguments.column, arguments.skip_periods)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
