"""The model bench: block runs at one corner, the model's parameters, and the model against the transistors."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np
from romad_trim.cli import run_options

from . import decks, fit, held, spectrum
from .spice import BenchError, named_table, need, run, table, write_init

LEVELS = (0.25, 0.45, 0.65)
CODES = (1, -1, 2, -2, 4, -4, 8, -8, 16, -16)
OSDI = "build/model/romad.osdi"

# held levels after a pd release: vin at LEVELS and then the trim codes at mid-scale, inp - inn at
# -DIFFERENCE and +DIFFERENCE about each level, and the output moved by SHIFTS. With 2 us holds
# every level at ss_cold lies within 0.002 uV of the same level held 4 us; 1 us left vout 3.6 uV short.
HOLD = 2e-6
DIFFERENCE = 1e-3
SHIFTS = tuple(round(0.21 - 0.01 * index, 2) for index in range(43))
CLOSED_LOOP = held.Staircase(len(LEVELS) + len(CODES), hold=HOLD)
FIRST_STAGE = held.Staircase(2 * len(LEVELS), hold=HOLD)
OUTPUT_LEVEL = held.Staircase(len(SHIFTS), hold=HOLD)

# largest input-referred change of a level over the end of its hold
DRIFT = 0.1e-6

# every parameter of the card, with the unit and scale it is printed in
PRINTED = {
    "a0": ("a0", 1), "fp1": ("fp1_hz", 1), "fp2": ("fp2_hz", 1), "fz": ("fz_hz", 1), "cc": ("cc_pf", 1e12),
    "cin": ("cin_pf", 1e12), "vmid": ("vmid_v", 1), "vcm_mid": ("vcm_mid_v", 1), "isat": ("isat_ua", 1e6),
    "isource": ("isource_ua", 1e6), "isink": ("isink_ma", 1e3), "headroom": ("headroom_v", 1),
    "footroom": ("footroom_v", 1), "gm1_k1": ("gm1_k1", 1), "gm1_k2": ("gm1_k2", 1), "gout_k1": ("gout_k1", 1),
    "gout_k2": ("gout_k2", 1), "vos0": ("vos0_uv", 1e6), "vos_k1": ("vos_k1_uv_per_v", 1e6),
    **{f"vos_k{power}": (f"vos_k{power}_uv_per_v{power}", 1e6) for power in range(2, fit.MAX_DEGREE + 1)},
    "vcm_low": ("vcm_low_v", 1), "vcm_high": ("vcm_high_v", 1), "trim_w0": ("trim_w0_uv", 1e6), "trim_w1": ("trim_w1_uv", 1e6),
    "trim_w2": ("trim_w2_uv", 1e6), "trim_w3": ("trim_w3_uv", 1e6), "trim_w4": ("trim_w4_uv", 1e6),
    "tau_wake": ("tau_wake_ns", 1e9), "iq": ("iq_ua", 1e6), "gpark": ("gpark_ms", 1e3),
}

# not shown by any block run: M5 never limits a falling step, and the rails are the model's own
FIXED = {"isink": 5e-3, "headroom": 0.2, "footroom": 0.05}


def check_parameters(parameters):
    """Every parameter of the card present and a finite number, the poles ordered and the zero in the left half-plane."""
    missing = [name for name in PRINTED if name not in parameters]
    if missing:
        raise BenchError("model parameters missing: " + ", ".join(missing))
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"model parameter {name} = {value!r} is not a finite number")
    for name in ("a0", "fp1", "fp2", "fz", "cc", "isat", "isource", "isink", "tau_wake", "gpark"):
        if parameters[name] <= 0:
            raise BenchError(f"model parameter {name} = {parameters[name]:g} must be positive")
    if not parameters["fp1"] < parameters["fp2"]:
        raise BenchError(f"poles out of order: fp1 {parameters['fp1']:g} Hz is not below fp2 {parameters['fp2']:g} Hz")
    if not parameters["vcm_low"] < parameters["vcm_mid"] < parameters["vcm_high"]:
        raise BenchError(f"the offset's input range {parameters['vcm_low']:g} to {parameters['vcm_high']:g} V "
                         f"does not hold vcm_mid {parameters['vcm_mid']:g} V")
    return parameters


def write_card(path, parameters):
    check_parameters(parameters)
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PRINTED if name != "cin")
    Path(path).write_text(f"* romad model card, fitted by the model bench\n.subckt romad_fit vdd vss inp inn out pd trim5 trim4 trim3 trim2 trim1 trim0\n"
                          f"Namp vdd vss inp inn out pd trim5 trim4 trim3 trim2 trim1 trim0 romad_card\n"
                          f"Cinn inn vss {parameters['cin']:.6g}\nCinp inp vss {parameters['cin']:.6g}\n"
                          f".model romad_card romad {values}\n.ends romad_fit\n")


def read_parameters(path):
    """A parameters.csv that the bench wrote (name,value); a missing file, a garbled line or a missing name fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"parameter file {path} not found")
    parameters = {}
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["name", "value"]:
        raise BenchError(f"{path} does not begin with the header name,value")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 2:
            raise BenchError(f"{path}, line {number}: expected name,value")
        try:
            parameters[row[0]] = float(row[1])
        except ValueError:
            raise BenchError(f"{path}, line {number}: {row[1]!r} is not a number") from None
    return check_parameters(parameters)


def write_parameters(path, parameters):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        for name in PRINTED:
            writer.writerow([name, f"{parameters[name]:.9g}"])


def inl_run(folder, name, head, deck):
    """The inl bench's deck on the circuit of head: its printed gain and inl, its distances in V, and its settled
    levels (vin, vout, vin - inn)."""
    found = run(folder, name, decks.bench_deck(deck, head))
    gain, inl_uv = need(found, ("gain", "inl_uv"), name)
    written = folder / "inl_distance.dat"
    distance = named_table(written, ("vin", "distance_uv"))
    written.replace(folder / f"{name}.dat")
    written = folder / "inl_levels.dat"
    levels = named_table(written, ("vin", "vout", "vid"))
    written.replace(folder / f"{name}_levels.dat")
    if distance.shape[0] != levels.shape[0] or np.max(np.abs(distance[:, 0] - levels[:, 0])) > 1e-9:
        raise BenchError(f"{name}: the distances and the levels are not at the same inputs")
    return gain, inl_uv, distance[:, 1] * 1e-6, levels


def held_run(folder, name, text, staircase, columns):
    """A deck of held levels: each column's level at every hold, and each column's largest drift."""
    run(folder, name, text)
    record = table(folder / f"{name}.txt", columns)
    found = [held.levels(record[:, 0], record[:, column], staircase) for column in range(1, columns + 1)]
    return [values for values, _ in found], [drift for _, drift in found]


def check_drift(name, drift):
    """drift input-referred in V; a level still moving at the end of its hold fails."""
    if not drift <= DRIFT:
        raise BenchError(f"{name}: a level moved {drift * 1e6:.3g} uV input-referred over the end of its hold, "
                         f"more than {DRIFT * 1e6:g} uV")
    return drift


def fit_parameters(folder, header, netlist, cells, vdd, inl_deck):
    """Runs the blocks at this corner and returns the card's parameters and the fit's own figures."""
    found = run(folder, "open_loop", decks.open_loop(header, netlist, cells))
    iq, vout_mid, cin = need(found, ("iq", "vout_mid", "cin"), "open_loop")
    found = run(folder, "stage2", decks.bench_deck(decks.STAGE2_DECK, decks.transistor_head(header, netlist, cells)))
    gm5_us, i6_ua, rz, cc_pf = need(found, ("gm5_us_mid", "i6_ua_mid", "rz_ohm_mid", "cc_pf_mid"), "stage2")
    gm5, i6, cc = gm5_us * 1e-6, i6_ua * 1e-6, cc_pf * 1e-12
    response = table(folder / "open_loop.txt", 2)
    zero = fit.zero_from_stage2(rz, cc, gm5)
    a0, fp1, fp2, misfit_db, misfit_deg = fit.fit_poles(response[:, 0], response[:, 1] + 1j * response[:, 2], zero)

    # the static transfer: the inl staircase on the transistors
    closed_gain, inl_uv, distance, settled = inl_run(folder, "inl_transistors", decks.transistor_head(header, netlist, cells), inl_deck)
    vin, vout, vid = settled.T
    # vmid is the open-loop deck's operating point, which only its AC response checks otherwise
    middle = float(np.interp(LEVELS[1], vin, vout))
    if abs(vout_mid - middle) > 1e-3:
        raise BenchError(f"the open-loop operating point holds vout at {vout_mid:.6g} V, the staircase {middle:.6g} V at vin {LEVELS[1]} V")

    # o1 at the three levels, then the trim codes at mid-scale
    holds = [(level, 0) for level in LEVELS] + [(LEVELS[1], code) for code in CODES]
    (code_vout, code_o1), (drift, _) = held_run(folder, "closed_loop", decks.closed_loop(header, netlist, cells, vdd, holds, CLOSED_LOOP),
                                                CLOSED_LOOP, 2)
    closed_drift = check_drift("closed_loop", drift / closed_gain)
    by_code = dict(zip(CODES, code_vout[len(LEVELS):]))
    weights, step = fit.trim_table(by_code, closed_gain)

    holds = [(level, sign * DIFFERENCE, o1) for level, o1 in zip(LEVELS, code_o1[:len(LEVELS)]) for sign in (-1, 1)]
    (current,), (drift,) = held_run(folder, "first_stage", decks.first_stage(header, netlist, cells, holds, FIRST_STAGE), FIRST_STAGE, 1)
    gm1 = [fit.transconductance(low, high, DIFFERENCE) for low, high in zip(current[0::2], current[1::2])]
    first_drift = check_drift("first_stage", drift / np.min(np.abs(gm1)))
    gm1_k1, gm1_k2 = fit.quadratic(LEVELS, gm1, LEVELS[1])

    # gain against output level at a fixed input level: the integrator's leak conductance goes as 1/A
    (shifted_vid, shifted_vout), (drift, _) = held_run(folder, "output_level", decks.output_level(header, netlist, cells, SHIFTS, OUTPUT_LEVEL),
                                                       OUTPUT_LEVEL, 2)
    output_drift = check_drift("output_level", drift)
    order = np.argsort(shifted_vout)
    out_levels = np.interp(LEVELS, vin, vout)
    gain = fit.gain_against_output(shifted_vid[order], shifted_vout[order], out_levels)
    gout_k1, gout_k2 = fit.quadratic(out_levels, 1 / gain, vout_mid)

    # offset against input level: the staircase's input difference, less what the model's own leak and gm1 give
    own = {"a0": a0, "fp1": fp1, "cc": cc, "vmid": vout_mid, "vcm_mid": LEVELS[1], "gm1_k1": gm1_k1, "gm1_k2": gm1_k2,
           "gout_k1": gout_k1, "gout_k2": gout_k2}
    vos, degree, residual = fit.offset_against_level(own, vin, vout, vid)

    found = run(folder, "step", decks.step(header, netlist, cells))
    slew = fit.slew(*need(found, ("slew_rise", "slew_fall"), "step"))
    found = run(folder, "wake", decks.wake(decks.transistors(header, netlist, cells), bias=True))
    tau_wake, wake_ns, release = need(found, ("tau_wake", "wake_ns", "release"), "wake")

    # the clamp on out lets go where isource s = gpark (1 - s)^2 vmid, at the bias fraction of the circuit's release
    awake = 1 - math.exp(-release / tau_wake)
    if not 0 < awake < 1:
        raise BenchError(f"release at {release * 1e9:.1f} ns with a bias time constant of {tau_wake * 1e9:.1f} ns")
    gpark = i6 * awake / ((1 - awake) ** 2 * vout_mid)

    parameters = {
        **own, "fp2": fp2, "fz": zero, "cin": cin, "isat": slew * cc, "isource": i6, **FIXED,
        "vos0": vos[0], **{f"vos_k{power}": value for power, value in enumerate(vos) if power},
        "vcm_low": float(vin[0]), "vcm_high": float(vin[-1]),
        **{f"trim_w{bit}": weight for bit, weight in enumerate(weights)}, "tau_wake": tau_wake, "iq": iq, "gpark": gpark,
    }
    extra = {"model_trim_step_uv": step * 1e6, "inl_transistors_uv": inl_uv, "vos_fit_degree": degree,
             "vos_fit_residual_uv": residual * 1e6, "fit_misfit_db": misfit_db, "fit_misfit_deg": misfit_deg,
             "slew_v_per_us": slew / 1e6, "release_ns": release * 1e9, "wake_transistors_ns": wake_ns, "gm5_ms": gm5 * 1e3, "rz_ohm": rz, "closed_gain": closed_gain,
             "closed_loop_drift_uv": closed_drift * 1e6, "first_stage_drift_uv": first_drift * 1e6, "output_level_drift_uv": output_drift * 1e6,
             **{f"gm1_{index}_us": value * 1e6 for index, value in enumerate(gm1)},
             **{f"gain_{index}_db": 20 * math.log10(value) for index, value in enumerate(gain)}}
    return check_parameters(parameters), extra, (vin, distance)


def compare(folder, header, netlist, cells, card):
    """The settle stimulus through the transistors and through the model; settling times and the two records."""
    records = {}
    times = {}
    for name, circuit in (("settle_transistors", decks.transistors(header, netlist, cells)),
                          ("settle_model", decks.model(header, netlist, card))):
        found = run(folder, name, decks.settle(circuit, name))
        rise, fall = need(found, ("settle_rise_ns", "settle_fall_ns"), name)
        times[name] = max(rise, fall)
        records[name] = table(folder / f"{name}.txt", 1)
    grid = np.arange(0, 4.5e-6, 1e-9)
    with (folder / "settle_compare.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "transistors_v", "model_v"])
        transistors = np.interp(grid, *records["settle_transistors"].T)
        model = np.interp(grid, *records["settle_model"].T)
        for row in zip(grid * 1e9, transistors, model):
            writer.writerow([f"{row[0]:.1f}", f"{row[1]:.7f}", f"{row[2]:.7f}"])
    return times["settle_transistors"], times["settle_model"]


def arguments(argv):
    options = run_options(argparse.ArgumentParser(
        prog="python3 -m romad_model", description="Fit the Romad model at one corner and compare its settling with the transistors."))
    options.add_argument("--osdi", default=OSDI, help=f"compiled model (default {OSDI})")
    options.add_argument("--inl-deck", default=decks.INL_DECK, help=f"the linearity bench whose stimulus the fit shares (default {decks.INL_DECK})")
    options.add_argument("--sine", action="store_true", help="also run the 10 kHz distortion record on the transistors, as a check of the model's")
    return options.parse_args(argv)


def inputs(options):
    def existing(path, what):
        if not path:
            raise BenchError(f"no {what} given")
        if not Path(path).is_file():
            raise BenchError(f"{what} {path} not found")
        return Path(path).resolve()

    header = existing(options.header, "header ($SIGNOFF_HEADER)")
    netlist = existing(options.netlist, "netlist ($SIGNOFF_NETLIST)")
    osdi = existing(options.osdi, "compiled model (make model)")
    inl_deck = existing(options.inl_deck, "inl deck")
    if not options.dir or not Path(options.dir).is_dir():
        raise BenchError(f"run folder {options.dir!r} not found ($SIGNOFF_DIR)")
    if options.vdd is None:
        raise BenchError("no supply given ($SIGNOFF_VDD)")
    cells = [existing(cell, "cell file") for cell in options.cells]
    missing = decks.missing_leaves(netlist)
    if missing:
        raise BenchError(f"the netlist {netlist} defines no {', '.join(missing)}: the bench's cell must list the five leaves")
    return header, netlist, osdi, inl_deck, Path(options.dir).resolve(), options.vdd, cells


def main(argv=None):
    options = arguments(argv)
    try:
        header, netlist, osdi, inl_deck, folder, vdd, cells = inputs(options)
        write_init(folder, osdi)
        parameters, extra, (levels, distance) = fit_parameters(folder, header, netlist, cells, vdd, inl_deck)
        write_parameters(folder / "parameters.csv", parameters)
        card = folder / "romad_fit.lib"
        write_card(card, parameters)
        transistors, model = compare(folder, header, netlist, cells, card)
        found = run(folder, "wake_model", decks.wake(decks.model(header, netlist, card)))
        (extra["wake_model_ns"],) = need(found, ("wake_ns",), "wake_model")

        # the inl stimulus again, on the model: its distance against the transistors'
        _, extra["inl_model_uv"], model_distance, model_settled = inl_run(folder, "inl_model", decks.model_head(header, netlist, card), inl_deck)
        model_levels = model_settled[:, 0]
        if model_levels.shape != levels.shape or np.max(np.abs(model_levels - levels)) > 1e-6:
            raise BenchError("the inl levels of the model are not those of the transistors")
        extra["inl_model_error_uv"] = float(np.max(np.abs(model_distance - distance))) * 1e6

        # the model's record, and with --sine a shorter one of the transistors as its check
        distortion = {}
        records = [("model", "", decks.model(header, netlist, card), 16)]
        if options.sine:
            records.append(("transistors", "transistors_", decks.transistors(header, netlist, cells), 4))
        for name, prefix, circuit, periods in records:
            run(folder, f"sine_{name}", decks.sine(circuit, f"sine_{name}", periods))
            measured = spectrum.measure(folder / f"sine_{name}.txt", 10e3)
            distortion.update({f"{prefix}{figure}": value for figure, value in measured.items()})
    except spectrum.SpectrumError as error:
        print(f"romad_model: error: sine record: {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"romad_model: error: {error}", file=sys.stderr)
        return 1

    print(f"settle_error_pct = {100 * (model - transistors) / transistors:.4g}")
    print(f"settle_transistors_ns = {transistors:.5g}")
    print(f"settle_model_ns = {model:.5g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    for name, (printed, scale) in PRINTED.items():
        print(f"{printed} = {parameters[name] * scale:.6g}")
    for name, value in distortion.items():
        print(f"{name} = {value:.6g}")
    return 0
