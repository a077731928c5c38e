"""Datasheet tables from the values.csv files that `signoff run` leaves.

python3 doc/datasheet_table.py --values signoff/romad.toml build/datasheet/romad.values.csv ...
"""

import argparse
import csv
import fnmatch
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_CORNERS = ("tt", "ss_cold", "ff_hot")
LINEARITY = {
    "inl.inl_uv": "DC linearity, end-point",
    "model.thd_db": "THD, 10 kHz over the output range, model",
    "core.x_minus_o1_mv": "x above o1",
    "core.vsd_min_v": "least V_SD of the pair",
    "core.vsd_tail_v": "V_SD of the tail",
}


class TableError(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    corners: list
    low: float = None
    high: float = None
    unit: str = ""
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    extracted_cells: list = field(default_factory=list)
    config_corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def expected(self):
        """The where-keys that signoff writes for this row."""
        if self.samples and self.statistic:
            return [f"{corner}, {self.statistic} of {self.samples} samples" for corner in self.corners]
        if self.samples:
            return [f"{corner} sample {index}" for corner in self.corners for index in range(1, self.samples + 1)]
        return list(self.corners)

    def within(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        """Distance to the nearer limit, negative outside."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides)

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        if self.high is not None:
            return f"at most {number(self.high)}"
        return f"at least {number(self.low)}"


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    return f"{value:.3e}" if "e" in text else text


# configuration
def load_toml(path, root):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_toml(root / include, root).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def rows_of(config_path, root):
    data = load_toml(root / config_path, root)
    name = data.get("name", Path(config_path).stem)
    corners = [corner["name"] for corner in data.get("corner", [])]
    extracted = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if data.get("library", {}).get("layout"):
        extracted += data["library"].get("cells", [])
    rows = []
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{config_path}: row {spec.get('name')} has no limit")
        rows.append(Row(name, spec["name"], spec["figure"], spec.get("corners", corners), spec.get("min"),
                        spec.get("max"), spec.get("unit", ""), spec.get("samples", 0), spec.get("statistic", ""),
                        spec.get("stretch", False), extracted, corners))
    return name, rows


def pending_keys(path):
    if not Path(path).is_file():
        raise TableError(f"{path}: no pending list")
    return [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]


def is_pending(row, keys):
    return any(fnmatch.fnmatchcase(f"{row.config}:spec:{row.name}", key) for key in keys)


# values
def read_values(path):
    """{row: {where: (value, netlist)}} from one values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values file; run `make check` first, or give another file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: column {', '.join(missing)} missing (header {reader.fieldnames})")
        values = {}
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{line}: row {record['row']} at {record['where']}: "
                                 f"value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{line}: row {record['row']} at {record['where']}: value {record['value']}")
            values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    return values


@dataclass
class Result:
    row: Row
    values: dict
    pending: bool
    source: str
    crossing: tuple = None
    crossing_misses: list = field(default_factory=list)
    label: str = ""

    def numbers(self):
        return [value for value, _ in self.values.values()]

    def table_numbers(self):
        if self.row.samples:
            return self.numbers()
        return [self.values[corner][0] for corner in TABLE_CORNERS if corner in self.values]

    def misses(self):
        return [where for where, (value, _) in self.values.items() if not self.row.within(value)]

    def status(self):
        if not self.values:
            words = "not measured"
        elif misses := self.misses():
            if self.row.samples and not self.row.statistic:
                words = f"missed in {len(misses)} of {len(self.values)} samples"
            else:
                words = "missed at " + ", ".join(misses)
        else:
            words = "met"
        if self.crossing_misses:
            crossings = ", ".join(self.crossing_misses)
            words = f"met, missed at crossing {crossings}" if words == "met" else f"{words}, and at crossing {crossings}"
        if self.row.stretch:
            words = "stretch, " + words
        if self.pending:
            words += ", pending"
        return words

    def minimum(self):
        numbers = self.table_numbers()
        return number(min(numbers)) if numbers and not self.row.statistic else ""

    def maximum(self):
        numbers = self.table_numbers()
        return number(max(numbers)) if numbers and not self.row.statistic else ""

    def typical(self):
        if self.row.samples:
            numbers = self.numbers()
            if not numbers:
                return ""
            return number(numbers[0]) if self.row.statistic else number(statistics.median(numbers))
        return number(self.values["tt"][0]) if "tt" in self.values else ""

    def samples(self):
        if not self.row.samples:
            return ""
        return f"{self.row.statistic} of {self.row.samples}" if self.row.statistic else str(self.row.samples)

    def netlist(self):
        """E when the run simulated the netlist extracted from a drawn block, S when it was schematic alone."""
        if not self.values:
            return ""
        return "E" if self.row.extracted_cells else "S"

    def run(self):
        corners = " ".join(self.row.corners)
        if len(self.row.corners) > 3 and self.row.corners == self.row.config_corners:
            corners = f"all {len(self.row.corners)} corners"
        return f"{self.source}, {self.row.bench}, {corners}"


def judge(rows, values, pending, source):
    """Results for one configuration, checked against what it should have run."""
    known = {row.name for row in rows}
    if stray := sorted(set(values) - known):
        raise TableError(f"{source}: rows {', '.join(stray)} are not in the configuration")
    results = []
    for row in rows:
        found = values.get(row.name, {})
        absent = [where for where in row.expected() if where not in found]
        waiting = is_pending(row, pending)
        if absent and not (waiting and not found):
            raise TableError(f"{source}: row {row.name} has no figure at {', '.join(absent[:5])}"
                             + (f" and {len(absent) - 5} more" if len(absent) > 5 else ""))
        if extra := [where for where in found if where not in row.expected()]:
            raise TableError(f"{source}: row {row.name} has figures at {', '.join(extra[:5])}, where it should not run")
        results.append(Result(row, found, waiting, source, label=row.name))
    return results


def label_repeats(results):
    """A row name used by more than one configuration is shown with its configuration."""
    configs = {}
    for result in results:
        configs.setdefault(result.row.name, set()).add(result.row.config)
    for result in results:
        if len(configs[result.row.name]) > 1:
            result.label = f"{result.row.name} ({result.row.config})"


def add_crossings(results, crossing_results):
    """The worst crossing of each row: same name, or else the same figure under a name no row has,
    and in either case the same limits."""
    names = {result.row.name for result in results}
    for result in results:
        limits = (result.row.low, result.row.high)
        alike = [other for other in crossing_results if (other.row.low, other.row.high) == limits]
        matches = [other for other in alike if other.row.name == result.row.name]
        if not matches:
            matches = [other for other in alike if other.row.figure == result.row.figure and other.row.name not in names]
        if len(matches) != 1 or not matches[0].values:
            continue
        other = matches[0]
        where, (value, _) = min(other.values.items(), key=lambda item: other.row.margin(item[1][0]))
        result.crossing = (value, where, other)
        result.crossing_misses = other.misses()


# rendering
def escape(cell):
    """A cell of punctuation alone (a unit of %) would read as a transition line."""
    return "\\" + cell if all(not character.isalnum() and not character.isspace() for character in cell) else cell


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {escape(cell)}" if cell != "" else "     -" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def rows_table(results):
    header = ["row", "limit", "min", "typ (tt)", "max", "samples", "worst crossing", "unit", "E/S", "status", "run"]
    lines = []
    for result in results:
        crossing = crossing_text(result)
        lines.append([result.label, result.row.limit_text(), result.minimum(), result.typical(), result.maximum(),
                      result.samples(), crossing, result.row.unit, result.netlist(), result.status(), result.run()])
    return list_table(header, lines)


def crossing_text(result):
    if not result.crossing:
        return ""
    value, where, _ = result.crossing
    return f"{number(value)} ({where})"


def linearity_table(results):
    """The rows of the LINEARITY figures at each table corner, and a line naming those that no row judges."""
    header = ["figure", "row", "limit", *TABLE_CORNERS, "worst crossing", "unit", "status", "run"]
    lines = []
    for figure, words in LINEARITY.items():
        for result in results:
            if result.row.figure != figure:
                continue
            corners = [number(result.values[corner][0]) if corner in result.values else "" for corner in TABLE_CORNERS]
            lines.append([words, result.label, result.row.limit_text(), *corners, crossing_text(result),
                          result.row.unit, result.status(), result.run()])
    text = list_table(header, lines)
    judged = {result.row.figure for result in results}
    if absent := [f"{figure} ({words})" for figure, words in LINEARITY.items() if figure not in judged]:
        configs = ", ".join(dict.fromkeys(result.row.config for result in results))
        text += f"\nNot judged by any row of {configs}, so not in the table: {', '.join(absent)}.\n"
    return text


def crossings_table(results):
    header = ["row", "limit", "worst", "at", "least", "greatest", "unit", "status", "run"]
    lines = []
    for result in results:
        numbers = result.numbers()
        if not numbers:
            lines.append([result.row.name, result.row.limit_text(), "", "", "", "", result.row.unit, result.status(), result.run()])
            continue
        where, (value, _) = min(result.values.items(), key=lambda item: result.row.margin(item[1][0]))
        lines.append([result.row.name, result.row.limit_text(), number(value), where, number(min(numbers)),
                      number(max(numbers)), result.row.unit, result.status(), result.run()])
    return list_table(header, lines)


def corners_table(config_path, root):
    data = load_toml(root / config_path, root)
    header = ["corner", "process", "vdd (V)", "temperature (C)", "resistors and capacitors"]
    lines = [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]), corner.get("res", "typical")]
             for corner in data.get("corner", [])]
    return list_table(header, lines)


def banner(values_files):
    return (f".. Generated by doc/datasheet_table.py from {', '.join(map(str, values_files))}. "
            "Do not edit by hand: run `make datasheet`.\n\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().split("\n")[0])
    parser.add_argument("--values", nargs=2, action="append", default=[], metavar=("CONFIG", "CSV"),
                        help="a configuration and the values.csv of its run, for the table of rows")
    parser.add_argument("--crossings", nargs=2, metavar=("CONFIG", "CSV"), help="the crossings configuration and its values.csv")
    parser.add_argument("--root", default=str(ROOT), help="project root, where configuration paths start")
    parser.add_argument("--pending", help="the pending list (default ROOT/signoff/pending)")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_rows.rst"))
    parser.add_argument("--crossings-out", default=str(ROOT / "doc/datasheet_crossings.rst"))
    parser.add_argument("--linearity-out", default=str(ROOT / "doc/datasheet_linearity.rst"))
    args = parser.parse_args(argv)
    if not args.values:
        parser.error("give at least one --values CONFIG CSV")
    root = Path(args.root)

    try:
        pending = pending_keys(args.pending or root / "signoff/pending")
        results = []
        for config_path, values_path in args.values:
            _, rows = rows_of(config_path, root)
            results += judge(rows, read_values(values_path), pending, Path(config_path).as_posix())
        crossing_results = []
        if args.crossings:
            config_path, values_path = args.crossings
            _, rows = rows_of(config_path, root)
            crossing_results = judge(rows, read_values(values_path), pending, Path(config_path).as_posix())
            add_crossings(results, crossing_results)
        label_repeats(results)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    values_files = [path for _, path in args.values]
    Path(args.out).write_text(banner(values_files) + rows_table(results))
    crossings_file = [args.crossings[1]] if args.crossings else []
    Path(args.linearity_out).write_text(banner(values_files + crossings_file) + linearity_table(results))
    if args.crossings:
        Path(args.crossings_out).write_text(banner([args.crossings[1]]) + corners_table(args.crossings[0], root)
                                            + "\n" + crossings_table(crossing_results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
