"""Command line of the production trim, run by signoff once per mismatch sample."""

import argparse
import csv
import os
import sys
from pathlib import Path

from .ngspice import LIBRARY, Session, write_deck
from .search import Settings, TrimError, TrimSearch

# signoff hands over the five leaves; the two levels above come from cells/
CELLS = ("cells/romad_amp.spice", "cells/romad.spice")


def run_options(options):
    """What signoff hands a command bench of the five leaves, and the levels above that it includes itself."""
    environ = os.environ
    options.add_argument("--header", default=environ.get("SIGNOFF_HEADER"), help="kit header (default $SIGNOFF_HEADER)")
    options.add_argument("--netlist", default=environ.get("SIGNOFF_NETLIST"), help="netlist of the five leaves (default $SIGNOFF_NETLIST)")
    options.add_argument("--dir", default=environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options.add_argument("--vdd", type=float, default=environ.get("SIGNOFF_VDD"), help="supply in V (default $SIGNOFF_VDD)")
    options.add_argument("--cells", nargs="*", default=list(CELLS), help="upper levels to include, from the project root")
    return options


def parser():
    options = run_options(argparse.ArgumentParser(prog="python3 -m romad_trim",
                                                  description="Trim the offset of one Romad sample and print its figures."))
    options.add_argument("--temp", type=float, default=27.0, help="trim temperature in C")
    options.add_argument("--cold", type=float, default=-40.0, help="cold end of the drift in C")
    options.add_argument("--hot", type=float, default=85.0, help="hot end of the drift in C")
    options.add_argument("--vin-low", type=float, default=0.25, help="lower input in V")
    options.add_argument("--vin-high", type=float, default=0.65, help="upper input in V")
    options.add_argument("--nominal-ua", type=float, default=235.0, help="nominal supply current in uA")
    options.add_argument("--window-mv", type=float, default=60.0, help="allowed distance of vout from the code-zero line in mV")
    options.add_argument("--library", default=LIBRARY, help="libngspice to load")
    return options


def existing(path, what):
    if not path:
        raise TrimError(f"no {what} given")
    found = Path(path).resolve()
    if not found.is_file():
        raise TrimError(f"{what} {path} not found")
    return found


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        header = existing(arguments.header, "header ($SIGNOFF_HEADER)")
        netlist = existing(arguments.netlist, "netlist ($SIGNOFF_NETLIST)")
        cells = [existing(cell, "cell file") for cell in arguments.cells]
        if not arguments.dir:
            raise TrimError("no run folder given ($SIGNOFF_DIR)")
        folder = Path(arguments.dir).resolve()
        if not folder.is_dir():
            raise TrimError(f"run folder {arguments.dir} not found")
        if arguments.vdd is None:
            raise TrimError("no supply given ($SIGNOFF_VDD)")
        try:
            settings = Settings(vin_low=arguments.vin_low, vin_high=arguments.vin_high, temp=arguments.temp,
                                cold=arguments.cold, hot=arguments.hot, nominal_current=arguments.nominal_ua * 1e-6,
                                window=arguments.window_mv * 1e-3)
        except ValueError as error:
            raise TrimError(str(error)) from None
    except TrimError as error:
        print(f"romad_trim: error: {error}", file=sys.stderr)
        return 2

    deck = folder / "trim.sp"
    write_deck(deck, header, netlist, cells, settings.vin_low)
    search = None
    try:
        with Session(deck, arguments.vdd, settings.vin_low, settings.vin_high, arguments.library, folder) as session:
            search = TrimSearch(session, settings)
            result = search.run()
    except TrimError as error:
        print(f"romad_trim: error: {error}", file=sys.stderr)
        return 1
    finally:
        if search:
            write_steps(folder / "steps.csv", search.steps)

    for name, value in result.figures(settings.gain).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def write_steps(path, steps):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["code", "temp_c", "vout_low_v", "vout_high_v", "supply_ua", "offset_uv"])
        for step in steps:
            measured = step.measurement
            table.writerow([step.code, f"{step.temp:g}", f"{measured.vout_low:.9g}", f"{measured.vout_high:.9g}",
                            f"{measured.supply_current * 1e6:.6g}", f"{step.offset * 1e6:.6g}"])
