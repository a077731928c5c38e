import math
from pathlib import Path

import numpy as np
import pytest

from romad_model import decks, fit, spice
from romad_model.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
LEVELS = np.linspace(0.25, 0.65, 41)
DIVIDER = 0.5

# the model's own nonlinearity, about the size fitted at tt
OWN = {"a0": 6550.0, "fp1": 2045.0, "cc": 2.0e-12, "vmid": 0.9, "vcm_mid": 0.45, "gm1_k1": -0.14, "gm1_k2": -0.04,
       "gout_k1": -0.02, "gout_k2": 0.2}
FLAT = {**OWN, "gm1_k1": 0.0, "gm1_k2": 0.0, "gout_k1": 0.0, "gout_k2": 0.0}


def knee(height, corner=0.25, width=0.04):
    """An input-referred offset that bends up by height at one end of the range, as a pair device entering triode."""
    return lambda vin: -1.1e-3 + 300e-6 * (vin - 0.45) + height * np.exp(-np.abs(vin - corner) / width)


def transfer(parameters, offset, vin):
    """vout of the model at DC, solved from vin - inn = leak/gm1 - vos with inn = DIVIDER vout."""
    vout = vin / DIVIDER
    for _ in range(60):
        vout = (vin - fit.input_difference(parameters, vin, vout) + offset(vin)) / DIVIDER
    return vout


def end_points(vin, vout):
    """Gain and distance from the line through the end points, as benches/inl.sp prints them."""
    gain = (vout[-1] - vout[0]) / (vin[-1] - vin[0])
    return gain, vout - vout[0] - gain * (vin - vin[0])


def fitted(parameters, offset, part=None):
    """The bench's fit of a part that behaves as the model of part (default: parameters) with this offset,
    and the distance that the fitted model gives back."""
    vout = transfer(part or parameters, offset, LEVELS)
    distance = end_points(LEVELS, vout)[1]
    coefficients, degree, residual = fit.offset_against_level(parameters, LEVELS, vout, LEVELS - DIVIDER * vout)
    polynomial = np.polynomial.Polynomial(coefficients)
    model = transfer(parameters, lambda vin: polynomial(vin - parameters["vcm_mid"]), LEVELS)
    return distance, end_points(LEVELS, model)[1], degree, residual


@pytest.mark.parametrize("corner", [0.25, 0.65])
def test_a_knee_at_either_end_is_given_back(corner):
    distance, model, degree, residual = fitted(OWN, knee(1e-3, corner))
    peak = np.max(np.abs(distance))
    assert peak > 1e-3
    assert degree == fit.MAX_DEGREE
    # a degree-6 polynomial follows a 40 mV knee to within 2% of its bow
    assert np.max(np.abs(model - distance)) < 0.02 * peak
    # input-referred residual r moves each level by r / DIVIDER, and the end-point line by as much again
    assert np.max(np.abs(model - distance)) <= 2 * residual / DIVIDER
    assert np.argmax(np.abs(model)) == np.argmax(np.abs(distance))


def test_a_knee_of_the_other_sign_keeps_its_sign():
    # a knee that raises vout at the low end leaves the rest of the range under the end-point line
    raised, model_raised, _, _ = fitted(OWN, knee(1e-3))
    lowered, model_lowered, _, _ = fitted(OWN, knee(-1e-3))
    assert np.min(raised) < -1e-3 and np.max(raised) < 1e-9
    assert np.max(lowered) > 1e-3 and np.min(lowered) > -1e-9
    assert np.min(model_raised) == pytest.approx(np.min(raised), rel=0.02)
    assert np.max(model_lowered) == pytest.approx(np.max(lowered), rel=0.02)


def test_a_straight_part_gives_a_straight_model_whatever_the_model_bends():
    # the model's own gain and gm1 curves, here about ten times those fitted at tt, bow its output by
    # 27 uV; the offset must cancel that bow, not add it to the part's
    line = lambda vin: -1.1e-3 + 300e-6 * (vin - 0.45)
    bent = {**OWN, "gm1_k1": -1.0, "gm1_k2": -0.4, "gout_k1": -0.2, "gout_k2": 2.0}
    own_bow = end_points(LEVELS, transfer(bent, line, LEVELS))[1]
    assert np.max(np.abs(own_bow)) > 25e-6

    distance, model, degree, _ = fitted(FLAT, line)
    assert np.max(np.abs(distance)) < 1e-12 and np.max(np.abs(model)) < 1e-9 and degree == fit.MIN_DEGREE

    distance, model, _, residual = fitted(bent, line, part=FLAT)
    assert np.max(np.abs(distance)) < 1e-12
    assert np.max(np.abs(model)) < 4 * residual / DIVIDER + 1e-9
    assert np.max(np.abs(model)) < 2e-6


def test_a_cubic_is_found_at_degree_three_with_its_coefficients():
    y = LEVELS - 0.45
    offsets = -1e-3 + 250e-6 * y - 700e-6 * y ** 2 + 2.5e-3 * y ** 3
    coefficients, degree, residual = fit.offset_polynomial(LEVELS[::-1][::-1], offsets, 0.45)
    assert degree == 3 and residual < 1e-12
    assert coefficients == pytest.approx([-1e-3, 250e-6, -700e-6, 2.5e-3, 0, 0, 0], abs=1e-12)


def test_a_straight_offset_comes_back_with_its_constant_and_sign():
    vout = transfer(FLAT, lambda vin: -1.1e-3 + 300e-6 * (vin - 0.45), LEVELS)
    coefficients, degree, residual = fit.offset_against_level(FLAT, LEVELS, vout, LEVELS - DIVIDER * vout)
    assert degree == fit.MIN_DEGREE and residual < 1e-12
    assert coefficients == pytest.approx([-1.1e-3, 300e-6, 0, 0, 0, 0, 0], abs=1e-12)


def test_settled_levels_that_do_not_match_fail():
    vout = transfer(OWN, knee(1e-3), LEVELS)
    vid = LEVELS - DIVIDER * vout
    with pytest.raises(BenchError, match="input difference"):
        fit.offset_against_level(OWN, LEVELS, vout, vid[1:])
    vid[5] = math.nan
    with pytest.raises(BenchError, match="input difference"):
        fit.offset_against_level(OWN, LEVELS, vout, vid)
    with pytest.raises(BenchError, match="matching"):
        fit.offset_against_level(OWN, LEVELS, vout[1:], vid[1:])


def test_ill_conditioned_or_garbled_levels_fail():
    y = LEVELS - 0.45
    with pytest.raises(BenchError, match="condition"):
        fit.offset_polynomial(np.linspace(0.25, 0.26, 41), y, 0.45)
    with pytest.raises(BenchError, match="at least 14"):
        fit.offset_polynomial(LEVELS[::4], y[::4], 0.45)
    garbled = y.copy()
    garbled[7] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        fit.offset_polynomial(LEVELS, garbled, 0.45)
    with pytest.raises(BenchError, match="do not rise"):
        fit.offset_polynomial(LEVELS[::-1], y, 0.45)
    with pytest.raises(BenchError, match="matching"):
        fit.offset_polynomial(LEVELS, y[1:], 0.45)


def write_distance(path, rows, header="vin               distance_uv"):
    path.write_text(f" {header}\n" + "".join(f" {vin:.10e}  {distance:.10e} \n" for vin, distance in rows))
    return path


def test_distance_file_read(tmp_path):
    path = write_distance(tmp_path / "inl_distance.dat", [(0.25, 0.0), (0.26, 12.8), (0.27, -3.5)])
    data = spice.named_table(path, ("vin", "distance_uv"))
    assert data.tolist() == [[0.25, 0.0], [0.26, 12.8], [0.27, -3.5]]


def test_distance_file_missing_garbled_or_short(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        spice.named_table(tmp_path / "inl_distance.dat", ("vin", "distance_uv"))

    path = tmp_path / "inl_distance.dat"
    path.write_text(" vin distance_uv\n 0.25 0.0\n 0.26 1.2e+01x\n 0.27 3.0\n")
    with pytest.raises(BenchError, match="line 3"):
        spice.named_table(path, ("vin", "distance_uv"))
    path.write_text(" vin distance_uv\n 0.25 0.0\n 0.26\n 0.27 3.0\n")
    with pytest.raises(BenchError, match="1 columns"):
        spice.named_table(path, ("vin", "distance_uv"))
    path.write_text(" vin distance_uv\n 0.25 0.0\n 0.26 nan\n")
    with pytest.raises(BenchError, match="not finite"):
        spice.named_table(path, ("vin", "distance_uv"))
    write_distance(path, [(0.25, 0.0), (0.26, 1.0)], header="vin               distance")
    with pytest.raises(BenchError, match="header"):
        spice.named_table(path, ("vin", "distance_uv"))
    write_distance(path, [(0.25, 0.0)])
    with pytest.raises(BenchError, match="1 rows"):
        spice.named_table(path, ("vin", "distance_uv"))


def test_inl_deck_shared_with_the_model_head():
    head = decks.model_head("/kit/header.spice", "/run/cells.spice", "/run/romad_fit.lib")
    deck = decks.bench_deck(ROOT / decks.INL_DECK, head)
    bench = (ROOT / decks.INL_DECK).read_text().splitlines()
    assert deck.startswith(head)
    assert not any(line.startswith(".include cells/") for line in deck.splitlines())
    kept = [line for line in bench[1:] if not line.startswith(".include")]
    assert deck.splitlines()[-len(kept):] == kept

    # the model's romad has the ports of the circuit's
    circuit = next(line for line in (ROOT / "cells/romad.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert circuit in head.splitlines()

    with pytest.raises(BenchError, match="cannot read"):
        decks.bench_deck(ROOT / "benches/none.sp", head)


def test_the_netlist_must_define_every_leaf(tmp_path):
    netlist = tmp_path / "cells.spice"
    leaves = ["romad_bias", "romad_core", "romad_stage2", "romad_pd", "romad_fb"]
    netlist.write_text("".join(f".subckt {leaf} a b\n.ends {leaf}\n" for leaf in leaves))
    assert decks.missing_leaves(netlist) == []
    # romad_core alone, as a bench of one cell gets it; a name that only starts like a leaf does not count
    netlist.write_text(".SUBCKT romad_core a b\n.ends\n.subckt romad_fbx a b\n.ends\n")
    assert decks.missing_leaves(netlist) == ["romad_bias", "romad_stage2", "romad_pd", "romad_fb"]
    with pytest.raises(BenchError, match="cannot read"):
        decks.missing_leaves(tmp_path / "none.spice")


def test_input_difference_is_the_model_leak_over_its_gm1():
    assert fit.input_difference(FLAT, 0.45, 0.9) == pytest.approx(0.0, abs=1e-15)
    assert fit.input_difference(FLAT, 0.45, 1.0) == pytest.approx(0.1 / 6550, rel=1e-9)
    bent = {**FLAT, "gm1_k1": -0.5, "gout_k1": 0.4, "gout_k2": 0.3}
    leak = 0.1 + 0.4 * 0.1 ** 2 / 2 + 0.3 * 0.1 ** 3 / 3
    assert fit.input_difference(bent, 0.65, 1.0) == pytest.approx(leak / 6550 / (1 - 0.5 * 0.2), rel=1e-9)
    assert fit.input_difference(bent, 0.25, 0.8) == pytest.approx(-(0.1 - 0.4 * 0.01 / 2 + 0.3 * 0.001 / 3) / 6550 / 1.1, rel=1e-9)
