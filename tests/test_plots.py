import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = ROOT / "tests/cases/plots"
TAU_S = 30e-9


def wrdata(path, header, columns):
    rows = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in zip(*columns))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(header) + "\n" + rows + "\n")
    return path


def settle_record(path, bump=False):
    """0.5 to 1.3 V at 500 ns with a 30 ns time constant: inside 160 uV after 30 ns ln(5000) = 255.5 ns.
    The bump leaves the band again from 400 to 410 ns after the step."""
    time = np.unique(np.concatenate([np.linspace(0, 500e-9, 51), 500e-9 + np.geomspace(1e-12, 4e-6, 3000)]))
    after = np.clip(time - plots.STEP_S, 0, None)
    vout = 1.3 - 0.8 * np.exp(-after / TAU_S)
    if bump:
        vout = vout + np.where((after > 400e-9) & (after < 410e-9), 300e-6, 0)
    return wrdata(path, ["time", "v(vout)"], [time, vout])


def loop_record(path):
    """40 dB at 10 kHz falling 20 dB a decade, so 0 dB at 1 MHz; phase -90 deg falling 15 deg a
    decade from 10 kHz, so -120 deg and a 60 deg margin there."""
    frequency = np.logspace(0, 9, 361)
    decades = np.log10(frequency / 1e4)
    gain = np.where(decades < 0, 40.0, 40 - 20 * decades)
    phase = np.where(decades < 0, -90.0, -90 - 15 * decades)
    return wrdata(path, ["frequency", "tdb", "tph"], [frequency, gain, phase])


def inl_record(folder, bow_uv=80.0, printed=None):
    """A parabola through both end points with its top at vin 0.45 V: bow_uv there, 0.75 bow_uv at 0.35 and 0.55 V."""
    vin = np.round(np.linspace(0.25, 0.65, 41), 4)
    distance = bow_uv * (1 - ((vin - 0.45) / 0.2) ** 2)
    distance[[0, -1]] = 0
    path = wrdata(Path(folder) / "inl_distance.dat", ["vin", "distance_uv"], [vin, distance])
    (Path(folder) / "run.log").write_text(f"gain = 2.00007\ninl_uv = {abs(bow_uv) if printed is None else printed:g}\n")
    return path


# settle
def test_settle_crossing_known(tmp_path):
    time, vout = plots.read_settle(settle_record(tmp_path / "settle_vout.dat"))
    final, settle = plots.settle_time(time, vout)
    assert final == pytest.approx(1.3, abs=1e-6)
    assert settle == pytest.approx(TAU_S * math.log(0.8 / 160e-6), abs=0.5e-9)


def test_settle_takes_the_last_crossing(tmp_path):
    time, vout = plots.read_settle(settle_record(tmp_path / "settle_vout.dat", bump=True))
    _, settle = plots.settle_time(time, vout)
    assert settle == pytest.approx(410e-9, abs=1e-9)


def test_falling_step_is_not_a_rising_one(tmp_path):
    path = settle_record(tmp_path / "settle_vout.dat")
    time, vout = plots.read_settle(path)
    _, settle = plots.settle_time(time, 1.8 - vout)
    assert settle == pytest.approx(TAU_S * math.log(0.8 / 160e-6), abs=0.5e-9)
    with pytest.raises(plots.PlotError, match="never enters"):
        plots.settle_time(time, np.where(time > 2.4e-6, 1.3, 0.5))


def test_settle_missing_and_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_settle(tmp_path / "absent.dat")
    path = settle_record(tmp_path / "settle_vout.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="settle_vout.dat"):
        plots.read_settle(path)
    path.write_text(" time v(out)\n 0 0\n 1 1\n 2 2\n")
    with pytest.raises(plots.PlotError, match=r"column v\(vout\) missing"):
        plots.read_settle(path)
    path.write_text(" time v(vout)\n 0 0\n 2 1\n 1 2\n")
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_settle(path)


# loop
def test_loop_crossing_known(tmp_path):
    frequency, gain, phase = plots.read_loop(loop_record(tmp_path / "loop_low.dat"))
    unity, margin = plots.crossover(frequency, gain, phase)
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(60, abs=0.01)


def test_loop_missing_and_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_loop(tmp_path / "absent.dat")
    path = loop_record(tmp_path / "loop_low.dat")
    path.write_text(path.read_text().replace(" tph", " phase"))
    with pytest.raises(plots.PlotError, match="column tph missing"):
        plots.read_loop(path)
    path.write_text(" frequency tdb tph\n 1 10 0\n 2 nan 0\n 3 -1 -10\n")
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_loop(path)
    path.write_text(" frequency tdb tph\n 1 -1 0\n 2 -2 0\n 3 -3 -10\n")
    with pytest.raises(plots.PlotError, match="never falls through 0 dB"):
        plots.crossover(*plots.read_loop(path))


# linearity
def test_inl_known(tmp_path):
    vin, distance = plots.read_inl(inl_record(tmp_path))
    assert len(vin) == 41 and vin[0] == 0.25 and vin[-1] == 0.65
    assert distance[10] == pytest.approx(60.0)
    at, worst = plots.inl_worst(vin, distance)
    assert (at, worst) == (pytest.approx(0.45), pytest.approx(80.0))
    _, _, (at, worst) = plots.read_inl_run(tmp_path)
    assert (at, worst) == (pytest.approx(0.45), pytest.approx(80.0))


def test_inl_worst_sign_and_order():
    vin = np.array([0.25, 0.35, 0.45, 0.55, 0.65])
    assert plots.inl_worst(vin, np.array([0, 50.0, 0, -80.0, 0])) == (0.55, -80.0)
    assert plots.inl_worst(vin, np.array([0, -80.0, 0, 50.0, 0])) == (0.35, -80.0)
    assert plots.inl_worst(vin, np.array([0, 80.0, 0, -50.0, 0])) == (0.35, 80.0)


def test_inl_missing_and_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_inl(tmp_path / "inl_distance.dat")
    path = inl_record(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("distance_uv", "distance"))
    with pytest.raises(plots.PlotError, match="column distance_uv missing"):
        plots.read_inl(path)
    lines = text.splitlines()
    path.write_text("\n".join(lines[:20] + [lines[20].replace("e", "x", 1)] + lines[21:]) + "\n")
    with pytest.raises(plots.PlotError, match="inl_distance.dat"):
        plots.read_inl(path)
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(plots.PlotError, match="not over the input range"):
        plots.read_inl(path)

    # vout in place of its distance, or vin in mV
    vin = np.linspace(0.25, 0.65, 41)
    wrdata(path, ["vin", "distance_uv"], [vin, 2 * vin])
    with pytest.raises(plots.PlotError, match="end points"):
        plots.read_inl(path)
    wrdata(path, ["vin", "distance_uv"], [vin * 1e3, np.zeros(41)])
    with pytest.raises(plots.PlotError, match="not over the input range"):
        plots.read_inl(path)


def test_inl_log_must_agree(tmp_path):
    inl_record(tmp_path, bow_uv=-80.0)
    assert plots.read_inl_run(tmp_path)[2][1] == pytest.approx(-80.0)
    inl_record(tmp_path, printed=40)
    with pytest.raises(plots.PlotError, match="inl_uv = 40"):
        plots.read_inl_run(tmp_path)
    (tmp_path / "run.log").write_text("gain = 2\n")
    with pytest.raises(plots.PlotError, match="no inl_uv line"):
        plots.read_inl_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="run.log: no such file"):
        plots.read_inl_run(tmp_path)


# trim
def test_steps_known(tmp_path):
    part = plots.read_steps(CASES / "steps.csv")
    assert part["code"] == -7
    assert part["untrimmed_uv"] == pytest.approx(2190)
    assert part["trimmed_uv"] == pytest.approx(94)
    assert part["drift_cold_uv_per_c"] == pytest.approx(-2.0)
    assert part["drift_hot_uv_per_c"] == pytest.approx(5.0)


def test_steps_missing_and_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_steps(tmp_path / "steps.csv")
    path = tmp_path / "steps.csv"
    path.write_text((CASES / "steps.csv").read_text().replace("-7,85,0.5013,1.3013,259.7,384", "-7,85,0.5013,1.3013,259.7,3 84"))
    with pytest.raises(plots.PlotError, match="steps.csv"):
        plots.read_steps(path)
    path.write_text((CASES / "steps.csv").read_text().replace("-7,85,", "-6,85,"))
    with pytest.raises(plots.PlotError, match="chosen code"):
        plots.read_steps(path)
    with pytest.raises(plots.PlotError, match="no sample folders"):
        plots.read_trim(tmp_path)


# model against transistors
def test_compare_known():
    time, transistors, model = plots.read_compare(CASES / "settle_compare.csv")
    assert len(time) == 61 and time[-1] == 600
    assert transistors[0] == model[0] == 0.5
    assert transistors[20] == pytest.approx(0.5 + 0.8 * (1 - math.exp(-100 / 40)), abs=1e-6)
    assert model[20] == pytest.approx(0.5 + 0.8 * (1 - math.exp(-100 / 36)), abs=1e-6)


def test_compare_missing_and_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="model bench writes it"):
        plots.read_compare(tmp_path / "settle_compare.csv")
    path = tmp_path / "settle_compare.csv"
    text = (CASES / "settle_compare.csv").read_text()
    path.write_text(text.replace("time_ns,transistors_v,model_v", "time_ns,model_v,transistors_v"))
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_compare(path)
    path.write_text(text.replace("\n300,", "\n300x,"))
    with pytest.raises(plots.PlotError, match="settle_compare.csv"):
        plots.read_compare(path)
    with pytest.raises(plots.PlotError, match="settle_compare.csv"):
        plots.plot_model(tmp_path / "model_tt", tmp_path)


# every plot written
def test_every_plot_written(tmp_path):
    runs = tmp_path / "runs"
    for corner in plots.CORNERS:
        settle_record(runs / f"settle_{corner}/spec/settle/{corner}/settle_vout.dat")
    for end in ("low", "high"):
        loop_record(runs / f"loop_tt/spec/loop/tt/loop_{end}.dat")
        time = np.linspace(0, 5e-6, 501)
        on = time > plots.RELEASE_S
        wrdata(runs / f"wake_tt/spec/wake/tt/wake_{end}.dat",
               ["time", "v(pd)", "v(vout)", "v(xdut.xamp.xbias.rs)", "v(xdut.xamp.vbp)"],
               [time, np.where(on, 0, 1.8), np.where(time > 1.6e-6, 0.5, 0), np.where(on, 0.05, 0), np.where(on, 0.69, 1.8)])
    (runs / "wake_tt/spec/wake/tt/run.log").write_text("release_ns = 553\nwake_low_ns = 801\nwake_high_ns = 883\n")
    frequency = np.logspace(2, 9, 141)
    wrdata(runs / "noise_tt/spec/noise/tt/noise_density.dat", ["frequency", "onoise_spectrum"], [frequency, 5e-8 / (1 + frequency / 1e7)])
    (runs / "noise_tt/spec/noise/tt/run.log").write_text("noise_uv_rms = 193.7\n")
    for sample in (1, 2, 10):
        folder = runs / f"trim_tt/spec/trim/tt_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "steps.csv", folder)
    model = runs / "model_tt/spec/model/tt"
    model.mkdir(parents=True)
    shutil.copy(CASES / "settle_compare.csv", model)
    for corner, bow in (("tt", 80), ("ss_cold", 15), ("ff_hot", 450), ("fs_hot_low", 4600)):
        inl_record(runs / f"inl_{corner}/spec/inl/{corner}", bow_uv=bow)

    out = tmp_path / "plots"
    argv = ["--runs", str(runs), "--out", str(out), "--model", str(runs / "model_tt"), "--inl-crossing", "fs_hot_low"]
    assert plots.main(argv) == 0
    for name in ("settle", "loop", "wake", "offset_trim", "drift", "noise", "inl", "model"):
        path = out / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 60_000


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"), "--inl-crossing", "fs_hot_low"]) == 1
    assert "settle_tt" in capsys.readouterr().err


def test_missing_crossing_run_fails(tmp_path, capsys):
    for corner in plots.CORNERS:
        inl_record(tmp_path / f"inl_{corner}/spec/inl/{corner}")
    with pytest.raises(plots.PlotError, match=r"signoff sim signoff/romad_crossings.toml inl --corner fs_hot_low"):
        plots.plot_inl(tmp_path, tmp_path, "fs_hot_low")
    assert not (tmp_path / "inl.png").exists()


# sources named in the captions
def test_sources_skip_document_commits(tmp_path):
    def git(*words):
        return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words], cwd=tmp_path,
                              capture_output=True, text=True, check=True).stdout.strip()

    git("init", "-q")
    assert plots.sources(tmp_path) == "sources unknown"
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/romad_core.spice").write_text("* core\n")
    git("add", "-A")
    git("commit", "-qm", "cells")
    circuit = git("rev-parse", "--short", "HEAD")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/datasheet.rst").write_text("Romad\n")
    git("add", "-A")
    git("commit", "-qm", "docs")
    assert git("rev-parse", "--short", "HEAD") != circuit
    assert plots.sources(tmp_path) == f"sources {circuit}"
    (tmp_path / "cells/romad_core.spice").write_text("* core, changed\n")
    assert plots.sources(tmp_path) == f"sources {circuit} dirty"


def test_netlist_words(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    assert plots.netlist_words(tmp_path) == "leaf netlists unknown"
    for leaf in plots.LEAVES:
        (netlists / f"{leaf}.schematic.spice").write_text("*\n")
    assert plots.netlist_words(tmp_path) == "schematics"
    (netlists / "romad_core.spice").write_text("*\n")
    assert plots.netlist_words(tmp_path) == "romad_core extracted, the rest schematic"
    for leaf in plots.LEAVES:
        (netlists / f"{leaf}.spice").write_text("*\n")
    assert plots.netlist_words(tmp_path) == "every leaf extracted"
