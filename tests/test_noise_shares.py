import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_shares.py"
sys.path.insert(0, str(ROOT / "benches"))

from noise_shares import GROUPS, NoiseError, read_raw, shares  # noqa: E402

PDK = "msky130_fd_pr__"

# known case: device totals in uV^2 of output noise power, 40000 in all (200 uV rms)
DEVICES = {
    "bias": [("mos", "xdut.xamp.xbias.xm1", "nfet_01v8_lvt", 3000),
             ("mos", "xdut.xamp.xbias.xmp1", "pfet_01v8", 2000),
             ("res", "xdut.xamp.xbias.xrs1.x0.rbody", None, 1000)],
    "pair": [("mos", "xdut.xamp.xcore.x24", "pfet_01v8_lvt", 2800),
             ("mos", "xdut.xamp.xcore.x33", "pfet_01v8_lvt", 2800)],
    "mirror": [("mos", "xdut.xamp.xcore.x0", "nfet_01v8_lvt", 5000),
               ("res", "xdut.xamp.xcore.x27.x0.rbody", None, 3000),
               ("res", "xdut.xamp.xcore.x27.x0.rhead", None, 2000)],
    "tail_trim": [("mos", "xdut.xamp.xcore.x7", "pfet_01v8", 1000),
                  ("mos", "xdut.xamp.xcore.x6", "nfet_01v8", 400)],
    "stage2": [("mos", "xdut.xamp.xstage2.x0", "nfet_01v8_lvt", 4000),
               ("mos", "xdut.xamp.xstage2.x1", "pfet_01v8", 2000),
               ("res", "xdut.xamp.xstage2.x2.x0.rbody", None, 400)],
    "power_down": [("mos", "xdut.xamp.xpd.x3", "pfet_01v8_lvt", 600)],
    "divider": [("res", "xdut.xfb.x0.x0.rbody", None, 5000),
                ("res", "xdut.xfb.x1.x0.rhead", None, 3000)],
    "source": [("res", None, None, 2000)],
}
PERCENT = {"bias": 15, "pair": 14, "mirror": 25, "tail_trim": 3.5, "stage2": 16, "power_down": 1.5,
           "divider": 20, "source": 5}


def contributions(kind, path, device_type, power):
    """The device's total and its sources, as ngspice names them, in V rms."""
    if kind == "mos":
        name = f"onoise_total.m.{path}.{PDK}{device_type}"
        split = {"id": 0.6, "1overf": 0.3, "rd": 0.1, "igs": 0.0}
        separator = "."
    else:
        name = "onoise_total_rin" if path is None else f"onoise_total_r.{path}"
        split = {"thermal": 0.8, "1overf": 0.2}
        separator = "_"
    vectors = {name: math.sqrt(power) * 1e-6}
    for part, fraction in split.items():
        vectors[f"{name}{separator}{part}"] = math.sqrt(power * fraction) * 1e-6
    return vectors


def plot(devices=DEVICES, total=None):
    vectors = {}
    for group in devices.values():
        for device in group:
            vectors |= contributions(*device)
    power = sum(device[3] for group in devices.values() for device in group)
    vectors["onoise_total"] = math.sqrt(power if total is None else total) * 1e-6

    # input-referred noise and the deck's own vector, which must be left out
    vectors["inoise_total"] = 0.1
    vectors[f"inoise_total.m.xdut.xamp.xcore.x24.{PDK}pfet_01v8_lvt"] = 0.05
    vectors["inoise_total_rin"] = 0.02
    vectors["total_uv"] = vectors["onoise_total"] * 1e6
    return vectors


def raw_text(vectors):
    names = "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(vectors))
    values = "".join(f"{' 0' if index == 0 else ''}\t{value:.15e}\n" for index, value in enumerate(vectors.values()))
    return ("Title: * run at tt, 1.8 v, 27 c\nDate: today\nCommand: ngspice-45\nPlotname: Integrated Noise\n"
            f"Flags: real\nNo. Variables: {len(vectors)}\nNo. Points: 1\nVariables:\n{names}Values:\n{values}")


def without(group):
    return {name: devices for name, devices in DEVICES.items() if name != group}


def write(folder, vectors):
    path = folder / "noise_total.raw"
    path.write_text(raw_text(vectors))
    return path


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_case_sums_to_total():
    assert sum(PERCENT.values()) == pytest.approx(100)
    assert set(PERCENT) == set(GROUPS) == set(DEVICES)


def test_known_shares(tmp_path):
    groups, total = shares(read_raw(write(tmp_path, plot())))
    assert total == pytest.approx(200e-6, rel=1e-12)
    for group, percent in PERCENT.items():
        assert groups[group] == pytest.approx(math.sqrt(400 * percent) * 1e-6, rel=1e-9), group


def test_order_does_not_matter(tmp_path):
    vectors = dict(reversed(list(plot().items())))
    groups, _ = shares(read_raw(write(tmp_path, vectors)))
    for group, percent in PERCENT.items():
        assert groups[group] == pytest.approx(math.sqrt(400 * percent) * 1e-6, rel=1e-9), group


def test_command_prints_every_group(tmp_path):
    write(tmp_path, plot())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert len(figures) == 2 * len(GROUPS) + 1
    for group, percent in PERCENT.items():
        assert figures[f"noise_{group}_pct"] == pytest.approx(percent, abs=1e-3), group
        assert figures[f"noise_{group}_uv_rms"] == pytest.approx(math.sqrt(400 * percent), rel=1e-4), group
    assert abs(figures["noise_sum_error_pct"]) < 1e-6


@pytest.mark.parametrize("total, passes", [(40000 / 1.005, True), (40000 / 0.995, True),
                                           (40000 / 1.015, False), (40000 / 0.985, False),
                                           (40000 / 2, False), (40000 * 2, False)])
def test_sum_against_total(total, passes):
    vectors = plot(total=total)
    if passes:
        shares(vectors)
    else:
        with pytest.raises(NoiseError, match="sum to"):
            shares(vectors)


def test_unsummed_powers_fail(tmp_path):
    vectors = plot()
    del vectors[f"onoise_total.m.xdut.xamp.xstage2.x0.{PDK}nfet_01v8_lvt"]
    for part in ("id", "1overf", "rd", "igs"):
        del vectors[f"onoise_total.m.xdut.xamp.xstage2.x0.{PDK}nfet_01v8_lvt.{part}"]
    write(tmp_path, vectors)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "sum to -10%" in result.stderr


def test_part_without_total_fails():
    vectors = plot()
    del vectors[f"onoise_total.m.xdut.xamp.xstage2.x0.{PDK}nfet_01v8_lvt"]
    with pytest.raises(NoiseError, match="no total for its device"):
        shares(vectors)


@pytest.mark.parametrize("name", [
    f"onoise_total.m.xdut.xamp.xtrim.x0.{PDK}nfet_01v8",
    f"onoise_total.m.xdut.x5.{PDK}pfet_01v8",
    "onoise_total_r.xdut.xamp.x9.x0.rbody",
    "onoise_total_rload",
    "onoise_total_rload_thermal",
    "onoise_total.d.xdut.xamp.xpd.x1.dsky130_fd_pr__diode_pw2nd_05v5",
    "onoise_total.q1",
])
def test_unplaceable_name_fails(tmp_path, name):
    vectors = plot(total=40000 + 100) | {name: 10e-6}
    with pytest.raises(NoiseError, match="cannot be placed|not a contribution"):
        shares(vectors)
    write(tmp_path, vectors)
    result = run(tmp_path)
    assert result.returncode == 1
    assert name in result.stderr


def test_unknown_core_type_fails():
    vectors = plot(total=40000 + 100) | {f"onoise_total.m.xdut.xamp.xcore.x9.{PDK}nfet_g5v0d10v5": 10e-6}
    with pytest.raises(NoiseError, match="unexpected type nfet_g5v0d10v5"):
        shares(vectors)


@pytest.mark.parametrize("group", GROUPS)
def test_missing_group_fails(group):
    vectors = plot(without(group))
    with pytest.raises(NoiseError, match=f"no {group} contribution"):
        shares(vectors)


def test_negative_contribution_fails():
    vectors = plot()
    vectors["onoise_total_r.xdut.xfb.x0.x0.rbody"] *= -1
    with pytest.raises(NoiseError, match="negative"):
        shares(vectors)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_missing_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("damage", ["count", "value", "plot", "truncated", "duplicate", "infinite", "total", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    vectors = plot()
    text = raw_text(vectors)
    count = f"No. Variables: {len(vectors)}"
    first = next(iter(vectors))
    if damage == "count":
        text = text.replace(count, f"No. Variables: {len(vectors) + 1}")
    elif damage == "value":
        text = text.replace("e-05\n", "e-0x\n", 1)
    elif damage == "plot":
        text = text.replace("Integrated Noise", "Noise Spectral Density Curves")
    elif damage == "truncated":
        text = text[:len(text) * 2 // 3]
    elif damage == "duplicate":
        text = text.replace("v(onoise_total)", f"v({first})")
    elif damage == "infinite":
        text = text.replace("e-05\n", "e+999\n", 1)
    elif damage == "total":
        text = text.replace("v(onoise_total)", "v(onoise_sum)")
    else:
        text = ""
    (tmp_path / "noise_total.raw").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith("noise_shares: ")
    assert result.stdout == ""
