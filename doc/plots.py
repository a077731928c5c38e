"""Datasheet plots from the run folders of `signoff sim`.

python3 doc/plots.py --runs build/plots --out doc/plots [--trim FOLDER] [--model FOLDER]
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/romad.toml"
CROSSINGS_CONFIG = "signoff/romad_crossings.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND_V = 160e-6
STEP_S = 500e-9
FINAL_WINDOW_S = (2.3e-6, 2.5e-6)
RELEASE_S = 1e-6
TRIM_LIMIT_UV = 300
DRIFT_LIMIT_UV_PER_C = 3
INL_LIMIT_UV = 160
INPUT_RANGE_V = (0.25, 0.65)
FIGURE = dict(figsize=(6.4, 4.0), dpi=100)
# what the runs simulate; a change elsewhere (the documents, these plots) leaves the sources clean
SIMULATED = ("cells", "benches", "layout", "model", "romad_model", "romad_trim", "signoff", "Makefile")


class PlotError(Exception):
    pass


# readers
def read_columns(path, names):
    """Columns of a wrdata file (one header line of names, then numbers) as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; run the bench first (make plots)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two data lines")
    header = lines[0]
    if missing := [name for name in names if name not in header]:
        raise PlotError(f"{path}: column {', '.join(missing)} missing (header {' '.join(header)})")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise PlotError(f"{path}: rows do not all have {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: {header[0]} does not rise from line to line")
    return {name: table[:, header.index(name)] for name in [header[0], *names]}


def read_figures(path):
    """The `name = number` lines that a deck printed into its log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def read_settle(path):
    columns = read_columns(path, ["v(vout)"])
    return columns["time"], columns["v(vout)"]


def window_average(time, value, start, stop):
    """Time-weighted average, as ngspice's meas avg takes it."""
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    if start < time[0] or stop > time[-1]:
        raise PlotError(f"the record ends before {stop * 1e6:g} us")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return integrate(np.interp(grid, time, value), grid) / (stop - start)


def settle_time(time, vout, step=STEP_S, window=FINAL_WINDOW_S, band=BAND_V):
    """Final value and the time after the step at which |vout - final| last falls through the band."""
    final = window_average(time, vout, *window)
    error = np.abs(vout - final)
    inside = (time >= step) & (time <= window[1])
    index = np.flatnonzero(inside[:-1] & inside[1:] & (error[:-1] >= band) & (error[1:] < band))
    if not len(index):
        raise PlotError("vout never enters the error band after the step")
    last = index[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return final, crossing - step


def read_loop(path):
    columns = read_columns(path, ["tdb", "tph"])
    return columns["frequency"], columns["tdb"], columns["tph"]


def crossover(frequency, gain_db, phase_deg):
    """First falling 0 dB crossing, interpolated in log frequency, and the phase margin there."""
    index = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if not len(index):
        raise PlotError("the loop gain never falls through 0 dB")
    first = index[0]
    fraction = gain_db[first] / (gain_db[first] - gain_db[first + 1])
    log_f = np.log10(frequency[first]) + fraction * np.log10(frequency[first + 1] / frequency[first])
    phase = phase_deg[first] + fraction * (phase_deg[first + 1] - phase_deg[first])
    return 10 ** log_f, 180 + phase


def read_wake(path):
    names = ["v(pd)", "v(vout)", "v(xdut.xamp.xbias.rs)", "v(xdut.xamp.vbp)"]
    columns = read_columns(path, names)
    return columns["time"], *(columns[name] for name in names)


def read_noise(path):
    columns = read_columns(path, ["onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"]


def read_inl(path):
    """vin (V) and vout's distance from the line through its end points (uV), as benches/inl.sp writes them."""
    columns = read_columns(path, ["vin", "distance_uv"])
    vin, distance = columns["vin"], columns["distance_uv"]
    if abs(vin[0] - INPUT_RANGE_V[0]) > 5e-3 or abs(vin[-1] - INPUT_RANGE_V[1]) > 5e-3:
        raise PlotError(f"{path}: vin runs from {vin[0]:g} to {vin[-1]:g} V, not over the input range")

    # the line passes through both ends, so anything else there is a file of another kind
    if max(abs(distance[0]), abs(distance[-1])) > 0.01:
        raise PlotError(f"{path}: distance at the end points is {distance[0]:g} and {distance[-1]:g} uV, not 0")
    return vin, distance


def inl_worst(vin, distance):
    """The level farthest from the end-point line, as (vin, signed distance)."""
    index = int(np.argmax(np.abs(distance)))
    return vin[index], distance[index]


def read_inl_run(folder):
    """An inl run's distances and worst level, checked against the inl_uv that the deck printed."""
    vin, distance = read_inl(Path(folder) / "inl_distance.dat")
    at, worst = inl_worst(vin, distance)
    printed = read_figures(Path(folder) / "run.log").get("inl_uv")
    if printed is None:
        raise PlotError(f"{folder}/run.log: no inl_uv line")
    if abs(abs(worst) - printed) > 1e-4 * printed + 1e-3:
        raise PlotError(f"{folder}: inl_distance.dat gives {abs(worst):g} uV, run.log inl_uv = {printed:g}")
    return vin, distance, (at, worst)


def read_steps(path):
    """Untrimmed and trimmed offset (uV) and the drift at both ends (uV/C) from one part's steps.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if missing := [name for name in ("code", "temp_c", "offset_uv") if name not in (reader.fieldnames or [])]:
                raise PlotError(f"{path}: column {', '.join(missing)} missing")
            steps = [(int(row["code"]), float(row["temp_c"]), float(row["offset_uv"])) for row in reader]
    except (ValueError, TypeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not steps or not all(math.isfinite(offset) for _, _, offset in steps):
        raise PlotError(f"{path}: no steps, or an offset that is not finite")

    # the trim temperature is the first step's; the chosen code is the one measured at the ends
    trim_temp = steps[0][1]
    ends = {temp: (code, offset) for code, temp, offset in steps if temp != trim_temp}
    if len(ends) != 2 or len({code for code, _ in ends.values()}) != 1:
        raise PlotError(f"{path}: expected the chosen code at one cold and one hot temperature")
    code = next(iter(ends.values()))[0]
    at_trim = {step_code: offset for step_code, temp, offset in steps if temp == trim_temp}
    if 0 not in at_trim or code not in at_trim:
        raise PlotError(f"{path}: code 0 or the chosen code {code} is not measured at {trim_temp:g} C")
    cold, hot = min(ends), max(ends)
    drift_cold = (ends[cold][1] - at_trim[code]) / (cold - trim_temp)
    drift_hot = (ends[hot][1] - at_trim[code]) / (hot - trim_temp)
    return {"code": code, "untrimmed_uv": at_trim[0], "trimmed_uv": at_trim[code],
            "drift_cold_uv_per_c": drift_cold, "drift_hot_uv_per_c": drift_hot}


def read_trim(folder):
    """Every sample of a trim run, in sample order."""
    runs = Path(folder) / "spec" / "trim"
    samples = sorted(runs.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])) if runs.is_dir() else []
    if not samples:
        raise PlotError(f"{runs}: no sample folders; run the trim bench with --samples")
    return [read_steps(sample / "steps.csv") for sample in samples]


def read_compare(path):
    """settle_compare.csv of the model bench: time_ns, transistors_v, model_v."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; the model bench writes it "
                        f"(signoff sim {CONFIG} model --corner tt)")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["time_ns", "transistors_v", "model_v"]:
            raise PlotError(f"{path}: header {header}, expected time_ns,transistors_v,model_v")
        try:
            table = np.array([[float(word) for word in row] for row in reader if row], dtype=float)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != 3:
        raise PlotError(f"{path}: fewer than two rows of three numbers")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: a value is not finite, or time does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


# run folders
def bench_folder(out, bench, corner, config=CONFIG):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder; run `signoff sim {config} {bench} --corner {corner} --out {out}`")
    return folder


LEAVES = ("romad_core", "romad_stage2", "romad_bias", "romad_pd", "romad_fb")


def netlist_words(out):
    """Which leaves the run simulated extracted, from the netlists that signoff handed over."""
    netlists = Path(out) / "netlists"
    drawn = [leaf for leaf in LEAVES if (netlists / f"{leaf}.spice").is_file()]
    plain = [leaf for leaf in LEAVES if (netlists / f"{leaf}.schematic.spice").is_file()]
    if len(drawn) == len(LEAVES):
        return "every leaf extracted"
    if drawn:
        return f"{', '.join(drawn)} extracted, the rest schematic"
    if plain:
        return "schematics"
    return "leaf netlists unknown"


def sources(root=ROOT):
    """The last commit that changed what the runs simulate, so that a commit of documents alone keeps the name."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *SIMULATED], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *SIMULATED], cwd=root).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "sources unknown"
    if not commit:
        return "sources unknown"
    return f"sources {commit}" + " dirty" * dirty


# drawing
def figure(rows=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(rows, 1, sharex=True, **FIGURE, **options)
    return fig, axes


def finish(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=6, color="0.3", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04 * (caption.count("\n") + 1), 1, 1))
    fig.savefig(path, dpi=FIGURE["dpi"], metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)


def command(bench, corners, out, extra="", config=CONFIG):
    return f"signoff sim {config} {bench} --corner {corners}{extra} --out {out}"


def plot_settle(runs, out):
    fig, (top, bottom) = figure(2)
    words = []
    for corner in CORNERS:
        run = Path(runs) / f"settle_{corner}"
        time, vout = read_settle(bench_folder(run, "settle", corner) / "settle_vout.dat")
        final, settle = settle_time(time, vout)
        shown = (time > 0.45e-6) & (time < 1.0e-6)
        label = f"{corner}, {settle * 1e9:.0f} ns"
        top.plot(time[shown] * 1e9, vout[shown], color=COLORS[corner], lw=1, label=label)
        bottom.plot(time[shown] * 1e9, (vout[shown] - final) * 1e6, color=COLORS[corner], lw=1)
        bottom.axvline((STEP_S + settle) * 1e9, color=COLORS[corner], lw=0.6, ls=":")
        words.append(netlist_words(run))
    bottom.axhspan(-BAND_V * 1e6, BAND_V * 1e6, color="0.85")
    bottom.set_ylim(-800, 800)
    top.set_ylabel("vout (V)")
    bottom.set_ylabel("vout - final (uV)")
    bottom.set_xlabel("time (ns), step at 500 ns")
    top.legend(fontsize=7, title="settled to 160 uV after", title_fontsize=7)
    top.set_title("Rising 0.8 V step into 4 pF", fontsize=9)
    caption = f"{command('settle', 'C', Path(runs) / 'settle_C')}, C = tt, ss_cold, ff_hot; {words[0]}; {sources()}"
    finish(fig, out / "settle.png", caption)


def plot_loop(runs, out):
    run = Path(runs) / "loop_tt"
    folder = bench_folder(run, "loop", "tt")
    fig, (top, bottom) = figure(2)
    for end, vin, color in (("low", 0.25, "tab:blue"), ("high", 0.65, "tab:orange")):
        frequency, gain, phase = read_loop(folder / f"loop_{end}.dat")
        unity, margin = crossover(frequency, gain, phase)
        label = f"vin {vin} V: {unity / 1e6:.2f} MHz, margin {margin:.1f} deg"
        top.semilogx(frequency, gain, color=color, lw=1, label=label)
        bottom.semilogx(frequency, phase, color=color, lw=1)
        bottom.plot(unity, margin - 180, "o", color=color, ms=3)
    top.axhline(0, color="0.5", lw=0.6)
    bottom.axhline(-180, color="0.5", lw=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    top.set_title("Loop gain at gain 2 with 4 pF, tt", fontsize=9)
    finish(fig, out / "loop.png", f"{command('loop', 'tt', run)}; {netlist_words(run)}; {sources()}")


def plot_wake(runs, out):
    run = Path(runs) / "wake_tt"
    folder = bench_folder(run, "wake", "tt")
    figures = read_figures(folder / "run.log")
    fig, (top, middle, bottom) = figure(3, gridspec_kw={"height_ratios": [1, 2, 2]})
    for end, vin, color in (("low", 0.25, "tab:blue"), ("high", 0.65, "tab:orange")):
        time, pd, vout, rs, _ = read_wake(folder / f"wake_{end}.dat")
        after = (time - RELEASE_S) * 1e9
        bias = 100 * rs / window_average(time, rs, 4.6e-6, 5e-6)
        if end == "low":
            top.plot(after, pd, color="k", lw=1)
            bottom.plot(after, bias, color="k", lw=1)
        middle.plot(after, vout, color=color, lw=1, label=f"vin {vin} V")
        if (wake := figures.get(f"wake_{end}_ns")) is not None:
            middle.axvline(wake, color=color, lw=0.6, ls=":")
    if (release := figures.get("release_ns")) is not None:
        for axis in (middle, bottom):
            axis.axvline(release, color="0.4", lw=0.6, ls="--")
    top.set_ylabel("pd (V)")
    middle.set_ylabel("vout (V)")
    bottom.set_ylabel("bias (% of final)")
    bottom.set_xlabel("time after pd falls (ns); dashed: release, dotted: within 160 uV")
    bottom.set_xlim(-200, 2200)
    middle.legend(fontsize=7, loc="center right")
    top.set_title("Wake from power-down, tt", fontsize=9)
    finish(fig, out / "wake.png", f"{command('wake', 'tt', run)}; {netlist_words(run)}; {sources()}")


def plot_samples(trim_run, out, name, series, limit, ylabel, title):
    """One point per mismatch sample for each (key, marker, colour, label) of series."""
    parts = read_trim(trim_run)
    index = np.arange(1, len(parts) + 1)
    fig, axis = figure()
    for key, marker, color, label in series:
        axis.plot(index, [part[key] for part in parts], marker, ms=3, color=color, label=label)
    limit(axis)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    axis.set_title(f"{title}, {len(parts)} samples, tt", fontsize=9)
    caption = f"{command('trim', 'tt', trim_run, f' --samples {len(parts)}')}; {netlist_words(trim_run)}; {sources()}"
    finish(fig, out / name, caption)


def plot_offset(trim_run, out):
    def limit(axis):
        for value in (-TRIM_LIMIT_UV, TRIM_LIMIT_UV):
            axis.axhline(value, color="tab:red", lw=0.6, ls="--")

    plot_samples(trim_run, out, "offset_trim.png",
                 [("untrimmed_uv", "o", "tab:gray", "code 0"), ("trimmed_uv", "o", "tab:blue", "trimmed")],
                 limit, "input-referred offset at 27 C (uV)", "Offset before and after the production trim")


def plot_drift(trim_run, out):
    def limit(axis):
        axis.axhspan(-DRIFT_LIMIT_UV_PER_C, DRIFT_LIMIT_UV_PER_C, color="0.88", label="stretch limit")

    plot_samples(trim_run, out, "drift.png",
                 [("drift_cold_uv_per_c", "v", "tab:green", "27 to -40 C"), ("drift_hot_uv_per_c", "^", "tab:red", "27 to 85 C")],
                 limit, "trimmed offset drift (uV/C)", "Drift of the trimmed offset")


def plot_noise(runs, out):
    run = Path(runs) / "noise_tt"
    folder = bench_folder(run, "noise", "tt")
    frequency, density = read_noise(folder / "noise_density.dat")
    total = read_figures(folder / "run.log").get("noise_uv_rms")
    fig, axis = figure()
    axis.loglog(frequency, density * 1e9, color="tab:blue", lw=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    title = "Output noise density at vout, mid-scale, tt"
    axis.set_title(title + (f", {total:.1f} uV rms to 1 GHz" if total is not None else ""), fontsize=9)
    axis.grid(True, which="both", lw=0.3, color="0.85")
    finish(fig, out / "noise.png", f"{command('noise', 'tt', run)}; {netlist_words(run)}; {sources()}")


def plot_inl(runs, out, crossing):
    fig, (top, bottom) = figure(2, gridspec_kw={"height_ratios": [3, 2]})
    words = []
    for axis, corners, config, kind in ((top, CORNERS, CONFIG, ""), (bottom, (crossing,), CROSSINGS_CONFIG, " crossing")):
        for corner in corners:
            run = Path(runs) / f"inl_{corner}"
            vin, distance, (at, worst) = read_inl_run(bench_folder(run, "inl", corner, config))
            label = f"{corner}{kind}, {abs(worst):.1f} uV at {at:.2f} V"
            axis.plot(vin, distance, ".-", color=COLORS.get(corner, "tab:purple"), lw=1, ms=3, label=label)
            words.append(netlist_words(run))
        axis.axhspan(-INL_LIMIT_UV, INL_LIMIT_UV, color="0.88")
        axis.axhline(0, color="0.5", lw=0.6)
        axis.set_ylabel("vout - line (uV)")
        axis.legend(fontsize=7, loc="best")
    bottom.set_xlabel("vin (V); grey: within the 160 uV limit")
    top.set_title("vout against the line through its end points, gain 2, 10 mV steps", fontsize=9)
    caption = (f"{command('inl', 'C', Path(runs) / 'inl_C')}, C = tt, ss_cold, ff_hot;\n"
               f"{command('inl', crossing, Path(runs) / f'inl_{crossing}', config=CROSSINGS_CONFIG)}; {words[0]}; {sources()}")
    finish(fig, out / "inl.png", caption)


def plot_model(model_run, out):
    time, transistors, model = read_compare(Path(model_run) / "spec" / "model" / "tt" / "settle_compare.csv")
    fig, (top, bottom) = figure(2)
    top.plot(time, transistors, color="tab:blue", lw=1, label="transistors")
    top.plot(time, model, color="tab:orange", lw=1, ls="--", label="model")
    bottom.plot(time, (model - transistors) * 1e3, color="k", lw=1)
    top.set_ylabel("vout (V)")
    bottom.set_ylabel("model - transistors (mV)")
    bottom.set_xlabel("time (ns)")
    top.legend(fontsize=7)
    top.set_title("Settling of the model against the transistors, tt", fontsize=9)
    finish(fig, out / "model.png", f"{command('model', 'tt', model_run)}; {netlist_words(model_run)}; {sources()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n")[0])
    parser.add_argument("--runs", default="build/plots", help="folder of the --out folders settle_C, loop_tt, wake_tt, noise_tt, inl_C")
    parser.add_argument("--trim", help="a trim run with samples (default RUNS/trim_tt)")
    parser.add_argument("--model", help="a model bench run folder; without it the model plot is not made")
    parser.add_argument("--inl-crossing", required=True, help="the crossing of RUNS/inl_CROSSING, plotted with the table corners")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    trim_run = Path(args.trim or Path(args.runs) / "trim_tt")

    try:
        plot_settle(args.runs, out)
        plot_loop(args.runs, out)
        plot_wake(args.runs, out)
        plot_offset(trim_run, out)
        plot_drift(trim_run, out)
        plot_noise(args.runs, out)
        plot_inl(args.runs, out, args.inl_crossing)
        if args.model:
            plot_model(Path(args.model), out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
