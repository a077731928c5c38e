import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from romad_trim import FULL_SCALE, Measurement, Settings, TrimError, TrimSearch, input_offset, pins, trim  # noqa: E402
from romad_trim.ngspice import Session, write_deck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
LSB = 0.32e-3
FALLBACK_LOG = ("Note: Starting spice3 gmin stepping", "Warning: spice3 gmin stepping failed",
                "Note: Starting source stepping", "Warning: source stepping failed",
                "Note: Transient op started", "Note: Transient op finished successfully")


class SyntheticPart:
    """An amplifier of gain 2 (1 + gain_error) with an input-referred offset and a sign-magnitude DAC."""

    def __init__(self, offset, gain_error=0.0, step_pos=LSB, step_neg=LSB, weights=(1.01, 1.98, 4.02, 7.97, 16.03),
                 drift_cold=0.0, drift_hot=0.0, dac_tempco=0.0, current=235e-6, vout_shift=None):
        self.offset_27 = offset
        self.gain = 2 * (1 + gain_error)
        self.step_pos = step_pos
        self.step_neg = step_neg
        self.weights = weights
        self.drift_cold = drift_cold
        self.drift_hot = drift_hot
        self.dac_tempco = dac_tempco
        self.current = current
        self.vout_shift = vout_shift or {}
        self.asked = []

    def correction(self, code, temp=27.0):
        levels = pins(code)
        units = sum(weight for bit, weight in enumerate(self.weights) if levels[f"trim{bit}"])
        step = self.step_pos if levels["trim5"] else -self.step_neg
        return units * step * (1 + self.dac_tempco * (temp - 27))

    def offset(self, code, temp=27.0):
        slope = self.drift_cold if temp < 27 else self.drift_hot
        return self.offset_27 + slope * (temp - 27) + self.correction(code, temp)

    def current_at(self, code, temp):
        return self.current(code, temp) if callable(self.current) else self.current

    def log_at(self, code, temp):
        return ()

    def measure(self, code, temp):
        self.asked.append((code, temp))
        offset = self.offset(code, temp)
        shift = self.vout_shift.get(code, 0.0)
        return Measurement(self.gain * (0.25 + offset) + shift, self.gain * (0.65 + offset) + shift,
                           self.current_at(code, temp), tuple(self.log_at(code, temp)))


class ScriptedPart(SyntheticPart):
    """A synthetic part that returns a chosen Measurement at one code."""

    def __init__(self, at_code, replace, **options):
        super().__init__(4e-3, **options)
        self.at_code = at_code
        self.replace = replace

    def measure(self, code, temp):
        healthy = super().measure(code, temp)
        return self.replace(healthy) if code == self.at_code else healthy


def best_code(part):
    return min(range(-FULL_SCALE, FULL_SCALE + 1), key=lambda code: abs(part.offset(code)))


# offset from the transfer line

def test_offset_is_the_input_intercept():
    measured = Measurement(2.008 * (0.25 + 1.3e-3), 2.008 * (0.65 + 1.3e-3), 235e-6)
    assert input_offset(measured, Settings()) == pytest.approx(1.3e-3, abs=1e-12)

    measured = Measurement(1.994 * (0.25 - 2.1e-3), 1.994 * (0.65 - 2.1e-3), 235e-6)
    assert input_offset(measured, Settings()) == pytest.approx(-2.1e-3, abs=1e-12)


def test_pins_follow_sign_and_magnitude():
    assert pins(5) == {"trim5": 1, "trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    assert pins(-20) == {"trim5": 0, "trim4": 1, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 0}
    assert pins(0) == dict.fromkeys(["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"], 0)
    assert pins(31)["trim5"] == 1 and pins(-31)["trim5"] == 0


@pytest.mark.parametrize("code", [32, -32, 100, 2.5, "7", None])
def test_pins_refuse_a_code_out_of_range(code):
    with pytest.raises(TrimError):
        pins(code)


# searches on synthetic parts

@pytest.mark.parametrize("gain_error", [+0.004, -0.004])
@pytest.mark.parametrize("offset, expected", [(+0.2e-3, -1), (+4e-3, -13), (-8.5e-3, +27)])
def test_search_trims_known_parts(offset, expected, gain_error):
    part = SyntheticPart(offset, gain_error=gain_error)
    result = trim(part)

    assert result.offset == pytest.approx(offset, abs=1e-9)
    assert result.code == expected == best_code(part)
    assert abs(result.trimmed_offset) <= 1.05 * LSB / 2
    assert result.trimmed_offset == pytest.approx(part.offset(expected), abs=1e-12)
    assert result.gain / 2 - 1 == pytest.approx(gain_error, abs=1e-9)
    assert len(result.steps) <= 16


def test_search_handles_a_dac_with_dnl():
    # the MSB is 0.8 LSB short, so codes 15 and 16 sit 0.2 LSB apart
    part = SyntheticPart(5.0e-3, weights=(1.02, 1.97, 4.05, 7.95, 15.2))
    result = trim(part)

    assert result.code == best_code(part) < 0
    assert abs(result.trimmed_offset) <= 0.6 * LSB
    assert result.figures()["trimmed_offset_uv"] == pytest.approx(result.trimmed_offset * 1e6)


def test_search_checks_the_opposite_sign_near_zero():
    part = SyntheticPart(-0.2e-3)
    result = trim(part)
    assert result.code == +1
    assert result.trimmed_offset == pytest.approx(-0.2e-3 + 1.01 * LSB, abs=1e-9)


def test_positive_offset_is_corrected_with_trim5_low():
    part = SyntheticPart(3e-3)
    trim(part)
    trials = [code for code, temp in part.asked if code not in (0, FULL_SCALE, -FULL_SCALE)]
    assert trials and all(pins(code)["trim5"] == 0 for code in trials)


@pytest.mark.parametrize("step_pos, step_neg", [(0.33e-3, 0.30e-3), (0.30e-3, 0.33e-3)])
def test_range_takes_the_smaller_full_scale(step_pos, step_neg):
    part = SyntheticPart(1.1e-3, step_pos=step_pos, step_neg=step_neg, weights=(1, 2, 4, 8, 16))
    figures = trim(part).figures()
    assert figures["range_pos_mv"] == pytest.approx(31 * step_pos * 1e3)
    assert figures["range_neg_mv"] == pytest.approx(31 * step_neg * 1e3)
    assert figures["range_mv"] == pytest.approx(9.3)


@pytest.mark.parametrize("cold, hot, expected", [(+1.5e-6, -2.5e-6, -2.5), (-2.5e-6, +1.5e-6, -2.5),
                                                 (+3.0e-6, -1.0e-6, +3.0), (-1.0e-6, +3.0e-6, +3.0)])
def test_drift_takes_the_larger_end_with_its_sign(cold, hot, expected):
    figures = trim(SyntheticPart(2.7e-3, drift_cold=cold, drift_hot=hot)).figures()
    assert figures["drift_cold_uv_per_c"] == pytest.approx(cold * 1e6)
    assert figures["drift_hot_uv_per_c"] == pytest.approx(hot * 1e6)
    assert figures["drift_uv_per_c"] == pytest.approx(expected)


def test_drift_is_measured_at_the_trimmed_code():
    # a correction proportional to absolute temperature drifts and a bare offset does not
    part = SyntheticPart(4.8e-3, dac_tempco=1 / 300)
    result = trim(part)
    assert result.code == -15
    assert result.drift == pytest.approx(part.correction(-15) / 300, rel=1e-6)
    assert (-15, -40.0) in part.asked and (-15, 85.0) in part.asked


def test_full_scale_of_19_mv_at_vout_passes():
    step = 19e-3 / (2 * 1.004 * 31)
    part = SyntheticPart(-1.5e-3, step_pos=step, step_neg=step, weights=(1, 2, 4, 8, 16), gain_error=0.004)
    result = trim(part)
    assert result.range_pos * 2 * 1.004 == pytest.approx(19e-3, rel=1e-6)
    assert result.code == best_code(part) > 0


def test_step_far_from_the_code_zero_line_fails():
    # code +31 itself moves vout by about 20 mV
    part = SyntheticPart(4e-3, vout_shift={31: 0.045})
    with pytest.raises(TrimError, match=r"code \+31 at 27 C: .* from the code-zero line"):
        trim(part)

    part = SyntheticPart(4e-3, vout_shift={31: 0.035})
    assert trim(part).code == -13


# guards

def test_dead_bias_at_code_zero_fails():
    with pytest.raises(TrimError, match="supply current"):
        trim(SyntheticPart(4e-3, current=12e-6))


def test_supply_limit_is_half_the_nominal():
    assert trim(SyntheticPart(4e-3, current=0.55 * 235e-6)).code == -13
    with pytest.raises(TrimError, match="supply current"):
        trim(SyntheticPart(4e-3, current=0.45 * 235e-6))


def test_dead_bias_at_the_cold_end_fails():
    part = SyntheticPart(4e-3, current=lambda code, temp: 3e-6 if temp < 0 else 235e-6)
    with pytest.raises(TrimError, match=r"at -40 C: supply current"):
        trim(part)


def test_transient_fallback_fails():
    part = SyntheticPart(4e-3)
    part.log_at = lambda code, temp: FALLBACK_LOG if code == -8 else ("Note: Starting dynamic gmin stepping",)
    with pytest.raises(TrimError, match="code -8 at 27 C: the operating point fell back to a transient"):
        trim(part)


def test_ngspice_error_in_the_log_fails():
    part = SyntheticPart(4e-3)
    part.log_at = lambda code, temp: ("Error: no such device or model name vtrim3",) if code == -8 else ()
    with pytest.raises(TrimError, match="ngspice reported"):
        trim(part)


@pytest.mark.parametrize("bad", [math.nan, None, "0.5012", math.inf])
@pytest.mark.parametrize("field", ["vout_low", "vout_high", "supply_current"])
def test_missing_or_garbled_value_fails(field, bad):
    def garble(measured):
        values = {"vout_low": measured.vout_low, "vout_high": measured.vout_high,
                  "supply_current": measured.supply_current, field: bad}
        return Measurement(values["vout_low"], values["vout_high"], values["supply_current"], measured.log)

    with pytest.raises(TrimError, match="missing or not a number"):
        trim(ScriptedPart(-8, garble))


def test_amplifier_off_its_gain_fails():
    with pytest.raises(TrimError, match="closed-loop gain"):
        trim(SyntheticPart(4e-3, gain_error=-0.5))


def test_settings_refuse_swapped_edges():
    with pytest.raises(ValueError):
        Settings(vin_low=0.65, vin_high=0.25)
    with pytest.raises(ValueError):
        Settings(cold=85, hot=-40)


def test_search_never_asks_a_code_outside_the_range():
    for offset in (-12e-3, 12e-3):
        part = SyntheticPart(offset)
        result = TrimSearch(part).run()
        assert all(abs(code) <= FULL_SCALE for code, temp in part.asked)
        assert abs(result.code) == FULL_SCALE


# the real ngspice session, on the stand-in

def test_session_keeps_its_draw_and_follows_pins_and_temperature(tmp_path):
    deck = tmp_path / "trim.sp"
    write_deck(deck, CASES / "header.spice", CASES / "leaves.spice", [CASES / "romad.spice"])
    settings = Settings()
    with Session(deck, 1.8, folder=tmp_path) as session:
        def offset(code, temp=27.0):
            return input_offset(session.measure(code, temp), settings)

        first = offset(0)
        positive = offset(31)
        negative = offset(-31)
        mixed = offset(-21)
        hot = offset(0, 85.0)
        again = offset(0)
        with pytest.raises(TrimError, match="outside"):
            session.measure(32, 27.0)
        measured = session.measure(0, 27.0)

    # the stand-in draws 0.3 mV sigma about 2.4 mV once, at load
    assert first == again
    assert first != pytest.approx(2.4e-3, abs=1e-6)
    assert first == pytest.approx(2.4e-3, abs=1.5e-3)
    assert positive - first == pytest.approx(31 * 0.32e-3, abs=1e-9)
    assert negative - first == pytest.approx(-31 * 0.30e-3, abs=1e-9)
    assert mixed - first == pytest.approx(-21 * 0.30e-3, abs=1e-9)
    assert hot / first == pytest.approx(1 + 1e-3 * 58 + 1e-5 * 58 ** 2, rel=1e-6)
    assert measured.supply_current == pytest.approx(235e-6, rel=1e-9)

    log = (tmp_path / "ngspice.log").read_text()
    assert log.count("> source ") == 1
    assert "Doing analysis at TEMP = 85" in log


# the command line

def run_cli(tmp_path, *options, environment=None):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ |= environment or {}
    return subprocess.run([sys.executable, "-m", "romad_trim", *options], cwd=ROOT, env=environ,
                          capture_output=True, text=True, timeout=120)


def standin_environment(tmp_path, header=CASES / "header.spice", netlist=CASES / "leaves.spice"):
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "5"}


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d*)?(?:e[-+]\d+)?)", line)
        assert match, f"not a figure line: {line!r}"
        found[match[1]] = float(match[2])
    return found


def test_cli_trims_the_standin(tmp_path):
    done = run_cli(tmp_path, "--cells", str(CASES / "romad.spice"), environment=standin_environment(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    offset = found["offset_mv"] * 1e-3
    assert offset == pytest.approx(2.4e-3, abs=1.5e-3)
    assert found["code"] == -round(offset / 0.30e-3)
    assert abs(found["trimmed_offset_uv"]) <= 150
    assert found["range_pos_mv"] == pytest.approx(9.92)
    assert found["range_neg_mv"] == pytest.approx(9.3)
    assert found["range_mv"] == pytest.approx(9.3)
    assert found["drift_cold_uv_per_c"] == pytest.approx(offset * (1e-3 - 67e-5) * 1e6, rel=1e-4)
    assert found["drift_uv_per_c"] == found["drift_hot_uv_per_c"] == pytest.approx(offset * (1e-3 + 58e-5) * 1e6, rel=1e-4)
    assert found["gain_error_pct"] == pytest.approx(0.3)
    assert found["operating_points"] <= 32
    assert {path.name for path in tmp_path.iterdir()} == {"trim.sp", "ngspice.log", "console.log", "steps.csv"}


def test_cli_fails_on_a_dead_bias(tmp_path):
    done = run_cli(tmp_path, "--cells", str(CASES / "romad_dead.spice"), environment=standin_environment(tmp_path))
    assert done.returncode != 0
    assert "supply current" in done.stderr
    assert done.stdout == ""


def test_cli_fails_on_an_ngspice_error(tmp_path):
    done = run_cli(tmp_path, "--cells", str(CASES / "romad_broken.spice"), environment=standin_environment(tmp_path))
    assert done.returncode != 0
    assert "standin_nowhere" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_cli_fails_without_an_input(tmp_path, missing):
    environment = standin_environment(tmp_path)
    del environment[missing]
    done = run_cli(tmp_path, "--cells", str(CASES / "romad.spice"), environment=environment)
    assert done.returncode != 0
    assert "error" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("which", ["header", "netlist", "cells"])
def test_cli_fails_on_a_file_not_found(tmp_path, which):
    nowhere = str(tmp_path / "nokit" / "missing.spice")
    environment = standin_environment(tmp_path, **{which: nowhere} if which != "cells" else {})
    cells = nowhere if which == "cells" else str(CASES / "romad.spice")
    done = run_cli(tmp_path, "--cells", cells, environment=environment)
    assert done.returncode != 0
    assert "not found" in done.stderr and done.stdout == ""
