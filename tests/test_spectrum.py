import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from romad_model.spectrum import SpectrumError, measure  # noqa: E402

FREQUENCY = 10e3
AMPLITUDE = 0.4


def sine(harmonics, periods=5, samples=1000, extra=1, offset=0.9, shift=0.0):
    """Time and value of a sine of AMPLITUDE with harmonics given as {order: dB below the fundamental},
    linearize style: samples + extra points, the last one closing the window."""
    time = numpy.arange(samples + extra) * periods / FREQUENCY / samples
    phase = 2 * math.pi * FREQUENCY * (time + shift)
    value = offset + AMPLITUDE * numpy.sin(phase)
    for order, level in harmonics.items():
        value += AMPLITUDE * 10 ** (level / 20) * numpy.cos(order * phase + 0.3 * order)
    return time, value


def write(path, *columns):
    rows = numpy.column_stack(columns)
    path.write_text("".join(" ".join(f"{number: .8e}" for number in row) + " \n" for row in rows))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "romad_model.spectrum", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def thd(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def test_second_harmonic_largest(tmp_path):
    path = write(tmp_path / "vout.txt", *sine({2: -60, 3: -70, 5: -80}))
    figures = measure(path, FREQUENCY)
    assert figures["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert figures["thd_db"] == pytest.approx(thd(-60, -70, -80), abs=0.1)
    assert figures["h2_db"] == pytest.approx(-60, abs=0.1)
    assert figures["h3_db"] == pytest.approx(-70, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.1)


def test_third_harmonic_largest(tmp_path):
    path = write(tmp_path / "vout.txt", *sine({2: -75, 3: -65}))
    figures = measure(path, FREQUENCY)
    assert figures["thd_db"] == pytest.approx(thd(-75, -65), abs=0.1)
    assert figures["h2_db"] == pytest.approx(-75, abs=0.1)
    assert figures["h3_db"] == pytest.approx(-65, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(65, abs=0.1)


def test_spur_off_the_harmonics_sets_sfdr(tmp_path):
    time, value = sine({2: -70})
    value += AMPLITUDE * 10 ** (-55 / 20) * numpy.sin(2 * math.pi * 2.2 * FREQUENCY * time)
    figures = measure(write(tmp_path / "vout.txt", time, value), FREQUENCY)
    assert figures["sfdr_db"] == pytest.approx(55, abs=0.1)
    assert figures["thd_db"] == pytest.approx(-70, abs=0.1)


def test_window_without_closing_sample(tmp_path):
    path = write(tmp_path / "vout.txt", *sine({2: -60, 3: -70}, extra=0))
    figures = measure(path, FREQUENCY)
    assert figures["h2_db"] == pytest.approx(-60, abs=0.1)
    assert figures["h3_db"] == pytest.approx(-70, abs=0.1)


def test_skipped_periods_leave_the_start(tmp_path):
    time, value = sine({3: -70}, periods=4, samples=800)
    value += 0.05 * numpy.exp(-time * FREQUENCY * 20)
    assert measure(write(tmp_path / "raw.txt", time, value), FREQUENCY)["sfdr_db"] < 60
    figures = measure(tmp_path / "raw.txt", FREQUENCY, skip_periods=1)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.1)


def test_harmonic_beyond_nyquist_folds_back(tmp_path):
    # 7 periods in 100 samples: harmonic 9 at bin 63 lands on bin 37, between the others
    path = write(tmp_path / "vout.txt", *sine({2: -70, 9: -50}, periods=7, samples=100))
    figures = measure(path, FREQUENCY)
    assert figures["thd_db"] == pytest.approx(thd(-70, -50), abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.1)
    assert figures["h2_db"] == pytest.approx(-70, abs=0.1)


def test_command_picks_its_column(tmp_path):
    time, quiet = sine({2: -90})
    _, loud = sine({3: -40})
    path = write(tmp_path / "vout.txt", time, quiet, time, loud)
    done = run(path, "--frequency", FREQUENCY, "--column", 3)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["thd_db", "sfdr_db", "h2_db", "h3_db", "fundamental_v"]
    assert float(figures["h3_db"]) == pytest.approx(-40, abs=0.1)
    assert float(figures["sfdr_db"]) == pytest.approx(40, abs=0.1)
    assert float(figures["fundamental_v"]) == pytest.approx(AMPLITUDE, rel=1e-4)


def refused(path, match, **options):
    with pytest.raises(SpectrumError, match=match):
        measure(path, FREQUENCY, **options)
    done = run(path, "--frequency", FREQUENCY, *(f"--{key.replace('_', '-')}={value}" for key, value in options.items()))
    assert done.returncode != 0
    assert "thd_db" not in done.stdout
    assert done.stderr.startswith("spectrum: ")


def test_not_coherent(tmp_path):
    time, value = sine({2: -60})
    refused(write(tmp_path / "vout.txt", time * 1.1, value), "not coherent")


def test_non_uniform_time(tmp_path):
    time, value = sine({2: -60})
    time[400] += 0.1 * (time[1] - time[0])
    refused(write(tmp_path / "vout.txt", time, value), "not uniform")


def test_too_short_for_the_harmonics(tmp_path):
    # 8 samples a period: harmonic 8 aliases onto DC
    refused(write(tmp_path / "vout.txt", *sine({}, periods=10, samples=80)), "too short")


def test_too_few_samples(tmp_path):
    refused(write(tmp_path / "vout.txt", *sine({}, periods=1, samples=40)), "fewer than")


def test_garbled_value(tmp_path):
    path = write(tmp_path / "vout.txt", *sine({2: -60}))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(path, "not a number")


def test_ragged_columns(tmp_path):
    path = write(tmp_path / "vout.txt", *sine({2: -60}))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].split()[0]
    path.write_text("\n".join(lines) + "\n")
    refused(path, "columns")


def test_empty_file(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text("\n")
    refused(path, "no samples")


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.txt", "cannot read")
