import math

import numpy as np
import pytest

from romad_model import bench, decks, fit, held, spice
from romad_model.spice import BenchError


def response(a0, f1, f2, fz, frequency=None):
    frequency = np.logspace(0, 9, 181) if frequency is None else frequency
    return frequency, fit.two_pole(frequency, fz)(a0, f1, f2)


def test_two_poles_recovered():
    frequency, gain = response(6000, 2e3, 18e6, 1e9)
    a0, f1, f2, misfit_db, misfit_deg = fit.fit_poles(frequency, gain, 1e9)
    assert a0 == pytest.approx(6000, rel=0.01)
    assert f1 == pytest.approx(2e3, rel=0.01)
    assert f2 == pytest.approx(18e6, rel=0.01)
    assert misfit_db < 0.01 and misfit_deg < 0.1


def test_poles_come_back_ordered_whatever_order_made_them():
    frequency, gain = response(6000, 18e6, 2e3, 1e9)
    _, f1, f2, _, _ = fit.fit_poles(frequency, gain, 1e9)
    assert f1 == pytest.approx(2e3, rel=0.01) and f2 == pytest.approx(18e6, rel=0.01)


def test_more_poles_at_the_crossover_fail_the_fit():
    frequency, gain = response(6000, 2e3, 40e6, 1e9)
    with pytest.raises(BenchError, match="more than two poles"):
        fit.fit_poles(frequency, gain / (1 + 1j * frequency / 10e6) ** 2, 1e9)


def test_swapped_poles_in_a_parameter_set_are_refused(tmp_path):
    parameters = good_parameters()
    parameters["fp1"], parameters["fp2"] = parameters["fp2"], parameters["fp1"]
    with pytest.raises(BenchError, match="out of order"):
        bench.check_parameters(parameters)


def test_response_without_unity_crossing_fails():
    frequency, gain = response(6000, 2e3, 18e6, 1e9, np.logspace(0, 3, 40))
    with pytest.raises(BenchError, match="never falls"):
        fit.fit_poles(frequency, gain, 1e9)


def test_garbled_response_fails():
    frequency, gain = response(6000, 2e3, 18e6, 1e9)
    gain[50] = np.nan
    with pytest.raises(BenchError, match="not a clean sweep"):
        fit.fit_poles(frequency, gain, 1e9)
    with pytest.raises(BenchError):
        fit.fit_poles(frequency[::-1], gain[::-1], 1e9)


def test_zero_from_stage2():
    assert fit.zero_from_stage2(400, 2e-12, 5e-3) == pytest.approx(1 / (2 * math.pi * 2e-12 * 200))
    with pytest.raises(BenchError, match="right half-plane"):
        fit.zero_from_stage2(150, 2e-12, 5e-3)


def test_trim_step_with_its_sign():
    gain = 2.0
    right = {code: 0.9 + gain * 0.3e-3 * code for code in (1, -1, 2, -2, 4, -4, 8, -8, 16, -16)}
    weights, step = fit.trim_table(right, gain)
    assert step == pytest.approx(0.3e-3, rel=1e-9)
    assert weights[4] == pytest.approx(16 * 0.3e-3, rel=1e-9)

    # a wrong-signed DAC is a figure, not an error
    wrong = {code: 0.9 - gain * 0.3e-3 * code for code in right}
    weights, step = fit.trim_table(wrong, gain)
    assert step == pytest.approx(-0.3e-3, rel=1e-9)


def test_trim_table_refuses_a_missing_or_garbled_code():
    codes = {code: 0.9 for code in (1, -1, 2, -2, 4, -4, 8, -8, 16)}
    with pytest.raises(BenchError, match="-16"):
        fit.trim_table(codes, 2.0)
    codes[-16] = math.nan
    with pytest.raises(BenchError, match="not a number"):
        fit.trim_table(codes, 2.0)


def test_quadratic_through_three_levels_in_any_order():
    levels = [0.25, 0.45, 0.65]
    values = [2.0 * (1 + 0.5 * (x - 0.45) - 3.0 * (x - 0.45) ** 2) for x in levels]
    assert fit.quadratic(levels, values, 0.45) == pytest.approx((0.5, -3.0))
    assert fit.quadratic(levels[::-1], values[::-1], 0.45) == pytest.approx((0.5, -3.0))
    with pytest.raises(BenchError):
        fit.quadratic(levels, [1.0, -1.0, 1.0], 0.45)
    with pytest.raises(BenchError):
        fit.quadratic(levels[:2], values[:2], 0.45)


def test_gain_against_output():
    vout = np.linspace(0.5, 1.3, 41)
    # A falls from 8000 at mid-scale towards the rails: dvid/dvout = (1 + 2 (v - 0.9)^2)/8000
    vid = 1e-3 + ((vout - 0.9) + 2 * (vout - 0.9) ** 3 / 3) / 8000
    gain = fit.gain_against_output(vid, vout, [0.5, 0.9, 1.3])
    assert gain == pytest.approx([8000 / 1.32, 8000, 8000 / 1.32], rel=1e-3)
    with pytest.raises(BenchError, match="positive DC gain"):
        fit.gain_against_output(-vid, vout, [0.5, 0.9, 1.3])


def test_slew_takes_both_directions():
    assert fit.slew(10e6, 14e6) == pytest.approx(12e6)
    assert fit.slew(14e6, 10e6) == pytest.approx(12e6)
    with pytest.raises(BenchError):
        fit.slew(-10e6, 14e6)


def good_parameters():
    return {"a0": 6790, "fp1": 1973, "fp2": 17.8e6, "fz": 1.05e9, "cc": 2e-12, "cin": 0.7e-12, "vmid": 0.898,
            "vcm_mid": 0.45, "isat": 23.8e-6, "isource": 179e-6, "isink": 5e-3, "headroom": 0.2, "footroom": 0.05,
            "gm1_k1": -0.14, "gm1_k2": -0.04, "gout_k1": -0.02, "gout_k2": 0.2, "vos0": -941e-6, "vos_k1": 277e-6,
            "vos_k2": -658e-6, "vos_k3": 120e-6, "vos_k4": 0.0, "vos_k5": 0.0, "vos_k6": 0.0, "vcm_low": 0.25,
            "vcm_high": 0.65, "trim_w0": 379e-6, "trim_w1": 759e-6, "trim_w2": 1517e-6, "trim_w3": 3035e-6,
            "trim_w4": 6071e-6, "tau_wake": 212e-9, "iq": 229e-6, "gpark": 10e-3}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.csv"
    bench.write_parameters(path, good_parameters())
    assert bench.read_parameters(path) == pytest.approx(good_parameters(), rel=1e-8)


def test_parameter_file_missing_garbled_or_short(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        bench.read_parameters(tmp_path / "none.csv")

    path = tmp_path / "parameters.csv"
    bench.write_parameters(path, good_parameters())
    text = path.read_text()
    path.write_text(text.replace("fp2,", "fp2,fast"))
    with pytest.raises(BenchError, match="not a number"):
        bench.read_parameters(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("tau_wake")))
    with pytest.raises(BenchError, match="tau_wake"):
        bench.read_parameters(path)
    path.write_text(text.replace("name,value", "parameter,number"))
    with pytest.raises(BenchError, match="header"):
        bench.read_parameters(path)


def test_card_refuses_a_parameter_that_is_not_a_number(tmp_path):
    parameters = good_parameters()
    parameters["isat"] = float("nan")
    with pytest.raises(BenchError, match="isat"):
        bench.write_card(tmp_path / "card.lib", parameters)
    parameters["isat"] = "23u"
    with pytest.raises(BenchError, match="isat"):
        bench.write_card(tmp_path / "card.lib", parameters)


def test_run_tables(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.25 1e-3 0.25 0.5\n0.26 1.1e-3 0.26 0.52\n")
    assert spice.table(path, 2).tolist() == [[0.25, 1e-3, 0.5], [0.26, 1.1e-3, 0.52]]
    with pytest.raises(BenchError, match="columns"):
        spice.table(path, 3)
    path.write_text("0.25 1e-3 0.25\n0.26 x 0.26 0.52\n")
    with pytest.raises(BenchError, match="garbled"):
        spice.table(path, 2)
    with pytest.raises(BenchError, match="not written"):
        spice.table(tmp_path / "none.txt", 2)


def test_figures_of_a_log():
    assert spice.figures(["gm5 = 3.7e-3", "noise", "i6 = 1.8e-4"]) == {"gm5": 3.7e-3, "i6": 1.8e-4}
    with pytest.raises(BenchError, match="not a number"):
        spice.figures(["gm5 = fast"])
    with pytest.raises(BenchError, match="no i6"):
        spice.need({"gm5": 1.0}, ("gm5", "i6"), "open_loop")
    with pytest.raises(BenchError, match="nan"):
        spice.need({"gm5": math.nan}, ("gm5",), "open_loop")


def test_bench_without_inputs_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "no header" in capsys.readouterr().err

    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert bench.main(["--header", str(header), "--netlist", str(tmp_path / "cells.spice")]) == 1
    assert "cells.spice not found" in capsys.readouterr().err


def test_an_ngspice_error_stops_the_bench(tmp_path):
    spice.write_init(tmp_path)
    deck = "* broken deck\nV1 a 0 1\nR1 a b nosuchmodel\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        spice.run(tmp_path, "broken", deck)
    good = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    assert spice.run(tmp_path, "divider", good)["vb"] == pytest.approx(0.5)


def test_model_bench_settles_on_the_settle_bench_stimulus():
    from pathlib import Path
    from romad_model import decks

    bench = (Path(__file__).resolve().parents[1] / "benches/settle.sp").read_text()
    assert f"Vin vin_src 0 {decks.SETTLE_INPUT}" in bench
    deck = decks.settle("", "settle")
    for line in ("Rin vin_src vin 2k", "Cs vout 0 4p", "tran 0.1n 4.5u 0 0.5n", ".option reltol=1e-5 method=gear"):
        assert line in bench and line in deck


def settling(staircase, levels, tau=50e-9):
    """A record that settles on each level with time constant tau, sampled unevenly as a simulator would."""
    steps = np.unique(np.concatenate([np.linspace(0, 1, 100), np.linspace(0, 1, 100) ** 3]))
    time = [0.0]
    for index in range(staircase.count):
        start = 0.0 if index == 0 else staircase.first + index * staircase.hold
        end = staircase.first + (index + 1) * staircase.hold
        time += list(start + (end - start) * steps)[1:]
    time = np.array(time)
    value = np.full_like(time, levels[0])
    for index in range(1, staircase.count):
        edge = staircase.first + index * staircase.hold
        after = time > edge
        value[after] += (levels[index] - levels[index - 1]) * (1 - np.exp(-(time[after] - edge) / tau))
    return time, value


def test_held_levels_of_a_settling_record():
    staircase = held.Staircase(3, hold=2e-6)
    time, value = settling(staircase, [0.5, 0.9, 1.3])
    found, drift = held.levels(time, value, staircase)
    assert found == pytest.approx([0.5, 0.9, 1.3], abs=1e-12)
    assert drift < 1e-12


def test_held_mean_of_a_ramp_is_its_middle():
    time = np.array([0.0, 1e-6, 1.3e-6, 1.35e-6, 1.9e-6, 2.2e-6, 3e-6])
    assert held.mean(time, 2 * time / 1e-6, 1.1e-6, 2.1e-6) == pytest.approx(3.2, rel=1e-12)
    assert held.mean(time, -2 * time / 1e-6, 1.1e-6, 2.1e-6) == pytest.approx(-3.2, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_held_drift_is_the_worst_hold_in_either_order(order):
    staircase = held.Staircase(2, hold=2e-6)
    time, value = settling(staircase, [0.5, 0.9])
    slow = 0.0 * time
    slopes = [3e-3, 1e-3][::order]
    for index, slope in enumerate(slopes):
        start = 0.0 if index == 0 else staircase.first + staircase.hold
        inside = (time > start) & (time <= staircase.first + (index + 1) * staircase.hold)
        slow[inside] = slope * (time[inside] - start)
    _, drift = held.levels(time, value + slow, staircase)
    assert drift == pytest.approx(3e-3 * staircase.window, rel=1e-6)


def test_held_record_missing_short_or_garbled_fails():
    staircase = held.Staircase(3, hold=2e-6)
    time, value = settling(staircase, [0.5, 0.9, 1.3])
    with pytest.raises(BenchError, match="not the staircase"):
        held.levels(time[:-20], value[:-20], staircase)
    with pytest.raises(BenchError, match="does not rise"):
        held.levels(time[::-1], value[::-1], staircase)
    garbled = value.copy()
    garbled[7] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        held.levels(time, garbled, staircase)
    with pytest.raises(BenchError, match="matching"):
        held.levels(time, value[1:], staircase)
    sparse = np.array([0.0, 5e-6, 9e-6, 1e-5])
    with pytest.raises(BenchError, match="fewer than three"):
        held.levels(sparse, sparse, staircase)
    with pytest.raises(BenchError, match="two windows"):
        held.Staircase(3, hold=300e-9)


def test_staircase_source():
    staircase = held.Staircase(3, hold=2e-6, first=4e-6)
    assert staircase.stop == pytest.approx(10e-6)
    assert staircase.pwl([0.25, 0.45, -0.1]) == "pwl(0 0.25 6e-06 0.25 6.005e-06 0.45 8e-06 0.45 8.005e-06 -0.1)"
    with pytest.raises(BenchError, match="2 levels"):
        staircase.pwl([0.25, 0.45])


def test_staircase_held_through_ngspice(tmp_path):
    """The staircase source, the tolerance switch of the held decks and the averaging, on an RC."""
    staircase = held.Staircase(3, hold=1e-6)
    deck = (f"* staircase\n.option method=gear\n.tran 50n {staircase.stop:.9g}\nV1 a 0 {staircase.pwl([0.5, 0.9, 1.3])}\n"
            f"R1 a b 1k\nC1 b 0 20p\n.control\nsave v(b)\n{decks.TIGHT_RUN}let points = length(time)\n"
            f"echo \"points = $&points\"\nwrdata held.txt v(b)\n.endc\n.end\n")
    spice.write_init(tmp_path)
    tight = spice.run(tmp_path, "tight", deck)["points"]
    record = spice.table(tmp_path / "held.txt", 1)
    found, drift = held.levels(record[:, 0], record[:, 1], staircase)
    assert found == pytest.approx([0.5, 0.9, 1.3], abs=1e-8)
    assert drift < 1e-8
    loose = spice.run(tmp_path, "loose", deck.replace("option reltol=1e-6\n", ""))["points"]
    assert tight > 1.2 * loose


def test_trim_code_bits_and_the_closed_loop_pins():
    assert decks.code_bits(5) == [1, 0, 0, 1, 0, 1]
    assert decks.code_bits(-16) == [0, 1, 0, 0, 0, 0]
    assert decks.code_bits(0) == [0, 0, 0, 0, 0, 0]
    with pytest.raises(BenchError, match="outside"):
        decks.code_bits(32)
    staircase = held.Staircase(3, hold=2e-6)
    deck = decks.closed_loop("/kit/header.spice", "/run/core.spice", [], 1.8, [(0.25, 0), (0.45, 1), (0.45, -2)], staircase)
    pins = {line.split()[1]: line for line in deck.splitlines() if line.startswith("Vtrim")}
    assert pins["trim5"].endswith(staircase.pwl([0, 1.8, 0]))
    assert pins["trim0"].endswith(staircase.pwl([0, 1.8, 0]))
    assert pins["trim1"].endswith(staircase.pwl([0, 0, 1.8]))
    assert f"Vin vin 0 {staircase.pwl([0.25, 0.45, 0.45])}" in deck


def test_transconductance_with_its_sign():
    assert fit.transconductance(0.18e-6, -0.18e-6, 1e-3) == pytest.approx(180e-6)
    assert fit.transconductance(-0.18e-6, 0.18e-6, 1e-3) == pytest.approx(-180e-6)
    with pytest.raises(BenchError, match="not positive"):
        fit.transconductance(0.18e-6, -0.18e-6, 0)
    with pytest.raises(BenchError, match="numbers"):
        fit.transconductance(math.nan, -0.18e-6, 1e-3)


def test_drift_over_the_limit_fails():
    assert bench.check_drift("closed_loop", 0.5 * bench.DRIFT) == 0.5 * bench.DRIFT
    with pytest.raises(BenchError, match="closed_loop"):
        bench.check_drift("closed_loop", 2 * bench.DRIFT)
    with pytest.raises(BenchError, match="first_stage"):
        bench.check_drift("first_stage", math.nan)
