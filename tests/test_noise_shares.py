import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from noise_shares import NoiseError, read_raw, shares  # noqa: E402

CORE = "xdut.xamp.xcore"


def raw_text(vectors):
    names = "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(vectors))
    values = "".join(f"{' 0' if index == 0 else ''}\t{value!r}\n" for index, value in enumerate(vectors.values()))
    return ("Title: * noise\nDate: today\nPlotname: Integrated Noise\nFlags: real\n"
            f"No. Variables: {len(vectors)}\nNo. Points: 1\nVariables:\n{names}Values:\n{values}")


def plot():
    """Pair 3 and 4 uV (5 in all), mirror 6 uV with an 8 uV resistor (10 in all), tail 2 uV,
    divider 7 and 24 uV units (25 in all), total 40 uV."""
    return {
        "onoise_total": 40e-6,
        f"onoise_total.m.{CORE}.x0.msky130_fd_pr__pfet_01v8_lvt": 3e-6,
        f"onoise_total.m.{CORE}.x0.msky130_fd_pr__pfet_01v8_lvt.id": 2.9e-6,
        f"onoise_total.m.{CORE}.x7.msky130_fd_pr__pfet_01v8_lvt": 4e-6,
        f"onoise_total.m.{CORE}.x3.msky130_fd_pr__nfet_01v8_lvt": 6e-6,
        f"onoise_total_r.{CORE}.x14.x0.rbody": 8e-6,
        f"onoise_total_r.{CORE}.x14.x0.rbody_thermal": 8e-6,
        f"onoise_total.m.{CORE}.x1.msky130_fd_pr__pfet_01v8": 2e-6,
        "onoise_total.m.xdut.xamp.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt": 9e-6,
        "onoise_total_r.xdut.xfb.xrf1.x0.rbody": 7e-6,
        "onoise_total_r.xdut.xfb.xrg4.x0.rhead": 24e-6,
        "onoise_total_r.xdut.xfb.xrg4.x0.rhead_thermal": 24e-6,
        f"inoise_total.m.{CORE}.x0.msky130_fd_pr__pfet_01v8_lvt": 1e-3,
    }


def test_known_shares(tmp_path):
    path = tmp_path / "noise_total.raw"
    path.write_text(raw_text(plot()))
    groups, total = shares(read_raw(path))
    assert total == pytest.approx(40e-6)
    assert groups["divider"] == pytest.approx(25e-6)
    assert groups["pair"] == pytest.approx(5e-6)
    assert groups["mirror"] == pytest.approx(10e-6)
    assert groups["tail_trim"] == pytest.approx(2e-6)


def test_order_does_not_matter(tmp_path):
    path = tmp_path / "noise_total.raw"
    path.write_text(raw_text(dict(reversed(list(plot().items())))))
    groups, _ = shares(read_raw(path))
    assert (groups["divider"], groups["pair"], groups["mirror"]) == pytest.approx((25e-6, 5e-6, 10e-6))


def test_command_prints_percent(tmp_path):
    (tmp_path / "noise_total.raw").write_text(raw_text(plot()))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["noise_divider_pct"]) == pytest.approx(39.06, abs=0.01)
    assert float(figures["noise_pair_pct"]) == pytest.approx(1.562, abs=0.001)
    assert float(figures["noise_mirror_pct"]) == pytest.approx(6.25)
    assert float(figures["noise_mirror_uv_rms"]) == pytest.approx(10.0)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_shares.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("damage", ["count", "value", "plot"])
def test_garbled_file_fails(tmp_path, damage):
    text = raw_text(plot())
    if damage == "count":
        text = text.replace("No. Variables: 13", "No. Variables: 14")
    elif damage == "value":
        text = text.replace("4e-06", "4e-0x")
    else:
        text = text.replace("Integrated Noise", "Noise Spectral Density Curves")
    path = tmp_path / "noise_total.raw"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_raw(path)


def test_unknown_core_device_fails():
    vectors = plot() | {f"onoise_total.m.{CORE}.x9.msky130_fd_pr__nfet_g5v0d10v5": 1e-6}
    with pytest.raises(NoiseError, match="unexpected type"):
        shares(vectors)


def test_core_without_pair_fails():
    vectors = {name: value for name, value in plot().items() if "pfet_01v8_lvt" not in name}
    with pytest.raises(NoiseError, match="no pair"):
        shares(vectors)


def test_plot_without_divider_fails():
    vectors = {name: value for name, value in plot().items() if ".xfb." not in name}
    with pytest.raises(NoiseError, match="no divider"):
        shares(vectors)
