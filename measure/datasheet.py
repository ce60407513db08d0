"""Datasheet tables from the values.csv of sign-off runs."""

import argparse
import csv
import fnmatch
import itertools
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

from measure.waves import MeasureError, spice_number

GENERATOR = "measure/datasheet.py (make datasheet-table)"
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("schematic", "layout", "configured")

# Leakage of each bench where the run's place does not give it. The detector fixture holds
# 1 nA unless a run sets ileak; None marks a bench without the detector.
BENCH_LEAKAGE = {
    "pulse": "1n",
    "train": "1n",
    "noise": "1n",
    "mismatch": "1n",
    "loop": "1n",
    "startup": "1n",
    "power": "1n",
    "leakage": "1n to 10n",
    "shaper_loop": None,
    "bias_startup": None,
    "offset": None,
}

# Rows that print one figure several times at one place, in this order
REPEATS = {
    "csa_margin": ({"leakage": "1n"}, {"leakage": "10n"}),
    # the model bench runs both leakages itself, 1 nA first (measure/model.py LEAKAGES)
    "model_agreement": ({"leakage": "1n"}, {"leakage": "10n"}),
    "asymptotic_shift": ({"leakage": "1n"}, {"leakage": "10n"}),
    "rate_step": ({"leakage": "1n"}, {"leakage": "10n"}),
    "shaper_margin": ({"condition": "stage 1"}, {"condition": "stage 2"}),
}

CELL_NAMES = {"blh": "holder"}
EXTRACTED = re.compile(r"(?m)^\*\s+(\w+), extracted by ")
STATISTIC = re.compile(r"^(\w[\w/]*) of (\d+) samples$")


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    about: str = ""
    least: float = None
    most: float = None
    stretch: bool = False
    corners: tuple = ()
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside (as signoff judges)."""
        return min([sign * (value - bar) for sign, bar in ((1, self.least), (-1, self.most)) if bar is not None], default=0.0)

    @property
    def limit(self):
        if self.least is not None and self.most is not None:
            text = f"{number(self.least)} to {number(self.most)}"
        elif self.least is not None:
            text = f"at least {number(self.least)}"
        elif self.most is not None:
            text = f"at most {number(self.most)}"
        else:
            text = "none"
        return text + " (stretch)" * self.stretch


@dataclass
class Figure:
    row: Row
    corner: str
    value: float
    leakage: str = ""
    condition: str = ""
    source: str = ""

    @property
    def met(self):
        return self.row.margin(self.value) >= 0

    @property
    def place(self):
        return ", ".join(part for part in (self.corner, show_leakage(self.leakage), self.condition) if part)


def number(value):
    """A figure as printed in the tables, with a true minus sign."""
    text = f"{value:,.0f}" if abs(value) >= 1000 else f"{value:.4g}"
    return text.replace("-", "\u2212")


def show_leakage(leakage):
    if not leakage:
        return ""
    return " to ".join(f"{spice_number(part) * 1e9:g}" for part in leakage.split(" to ")) + " nA"


def read_limits(path):
    """Corners and rows of a limits file, as (corners, {name: Row})."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as stream:
        try:
            limits = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: unreadable ({error})") from error
    corners = tuple(corner["name"] for corner in limits.get("corner", []))
    if not corners:
        raise MeasureError(f"{path}: no corners")
    rows = {}
    for entry in limits.get("spec", []):
        bench, _, quantity = entry.get("figure", "").rpartition(".")
        if not bench or not quantity:
            raise MeasureError(f"{path}: row {entry.get('name')} has no figure of the form BENCH.NAME")
        rows[entry["name"]] = Row(
            name=entry["name"], bench=bench, unit=entry.get("unit", ""), about=entry.get("about", ""),
            least=entry.get("min"), most=entry.get("max"), stretch=entry.get("stretch", False),
            corners=tuple(entry.get("corners", corners)), at=entry.get("at", {}),
            samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return corners, rows


def read_pending(path):
    """Keys of a pending file, one a line before the reason."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        return [line.split()[0] for line in stream if line.strip() and not line.startswith("#")]


def is_pending(config, row, keys):
    return any(fnmatch.fnmatchcase(f"{config}:spec:{row}", key) for key in keys if key.count(":") == 2)


def parse_where(where, corners):
    """The corner, the parameters set there, a sample number and a statistic, from signoff's place."""
    words = where.replace(",", " ").split()
    if not words or words[0] not in corners:
        raise MeasureError(f"place {where!r} does not start with a corner of {', '.join(corners)}")
    params, sample, statistic = {}, None, None
    rest = " ".join(words[1:])
    match = STATISTIC.match(rest)
    if match:
        statistic = (match.group(1), int(match.group(2)))
    elif len(words) == 3 and words[1] == "sample" and words[2].isdigit():
        sample = int(words[2])
    else:
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not name or not value:
                raise MeasureError(f"place {where!r}: cannot read {word!r}")
            params[name] = value
    return words[0], params, sample, statistic


def expected_places(row):
    """Every (corner, parameters) at which the row must hold a figure."""
    names = sorted(row.at)
    values = [row.at[name] if isinstance(row.at[name], list) else [row.at[name]] for name in names]
    return [(corner, dict(zip(names, combination))) for corner in row.corners for combination in itertools.product(*values)]


def bench_source(spec_folder, bench, netlist):
    """Schematic, extracted, or the extracted cells of a bench's runs, from their cells.spice."""
    if bench == "model":
        return "model"
    if netlist in ("layout", "configured"):
        return "extracted"
    folder = os.path.join(spec_folder, bench)
    runs = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    found = set()
    for run in runs:
        path = os.path.join(folder, run, "cells.spice")
        if os.path.isfile(path):
            with open(path, errors="replace") as stream:
                found.add(frozenset(EXTRACTED.findall(stream.read())))
    if not found:
        raise MeasureError(f"{folder}: no run holds a cells.spice, so the netlists of bench {bench} are not known")
    if len(found) > 1:
        raise MeasureError(f"{folder}: the runs of bench {bench} extract different cells")
    cells = sorted(found.pop())
    return "extracted " + ", ".join(CELL_NAMES.get(cell, cell) for cell in cells) if cells else "schematic"


def read_values(path, corners, rows):
    """Every line of a values.csv as [(Row, corner, params, sample, statistic, value, netlist)]."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        lines = []
        for line in reader:
            place = f"{path}:{reader.line_num}"
            if None in line or any(line[column] is None for column in COLUMNS):
                raise MeasureError(f"{place}: the line does not have the file's columns")
            if line["row"] not in rows:
                raise MeasureError(f"{place}: unknown row {line['row']!r}")
            row = rows[line["row"]]
            try:
                value = float(line["value"])
            except ValueError as error:
                raise MeasureError(f"{place}: the value of {row.name} is not a number: {line['value']!r}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{place}: the value of {row.name} is {line['value']}")
            if line["unit"] != row.unit:
                raise MeasureError(f"{place}: {row.name} is in {line['unit']!r}, the limits give {row.unit!r}")
            if line["netlist"] not in NETLISTS:
                raise MeasureError(f"{place}: unknown netlist {line['netlist']!r}")
            try:
                corner, params, sample, statistic = parse_where(line["where"], corners)
            except MeasureError as error:
                raise MeasureError(f"{place}: {error}") from error
            lines.append((row, corner, params, sample, statistic, value, line["netlist"]))
    if not lines:
        raise MeasureError(f"{path}: no figures")
    return lines


def statistic_labels(row, values):
    """Names of the figures of a statistic over samples: 3sigma gives mean less and plus three sigma."""
    if row.statistic == "3sigma":
        if len(values) != 2:
            raise MeasureError(f"row {row.name} holds {len(values)} figures of 3sigma at one place, not 2")
        lower = 0 if values[0] <= values[1] else 1
        labels = [None, None]
        labels[lower], labels[1 - lower] = "mean \u2212 3\u03c3", "mean + 3\u03c3"
        return labels
    if len(values) != 1:
        raise MeasureError(f"row {row.name} holds {len(values)} figures of {row.statistic} at one place")
    return [row.statistic]


def canonical(value):
    try:
        return float(f"{spice_number(str(value)):.12g}")
    except MeasureError:
        return str(value)


def normal(params):
    return tuple(sorted((name, canonical(value)) for name, value in params))


def check_places(row, groups):
    """The row's figures must cover exactly the places that its limits ask for."""
    if row.samples and row.statistic == "worst":
        wanted = {(corner, (), sample, None) for corner in row.corners for sample in range(1, row.samples + 1)}
    elif row.samples:
        wanted = {(corner, (), None, (row.statistic, row.samples)) for corner in row.corners}
    else:
        wanted = {(corner, normal(params.items()), None, None) for corner, params in expected_places(row)}
    found = {(corner, normal(params), sample, statistic) for corner, params, sample, statistic in groups}
    lacking, extra = sorted(wanted - found, key=str), sorted(found - wanted, key=str)
    if lacking:
        raise MeasureError(f"row {row.name} has no figure at {describe(lacking[0])}")
    if extra:
        raise MeasureError(f"row {row.name} has a figure at {describe(extra[0])}, where its limits ask for none")


def describe(key):
    corner, params, sample, statistic = key
    parts = [corner] + [f"{name}={value}" for name, value in params]
    if sample is not None:
        parts.append(f"sample {sample}")
    if statistic is not None:
        parts.append(f"{statistic[0]} of {statistic[1]} samples")
    return " ".join(parts)


def told_apart(row, key, values):
    """What tells apart the figures of one row at one place, one dictionary a figure."""
    statistic = key[3]
    if statistic is not None:
        return [{"condition": f"{label} of {statistic[1]} samples"} for label in statistic_labels(row, values)]
    if row.name in REPEATS:
        if len(values) != len(REPEATS[row.name]):
            raise MeasureError(f"row {row.name} holds {len(values)} figures at {describe(key)}, not {len(REPEATS[row.name])}")
        return REPEATS[row.name]
    if len(values) > 1:
        raise MeasureError(f"row {row.name} holds {len(values)} figures at {describe(key)}, and nothing tells them apart")
    return [{}]


def place_figures(row, key, values, source):
    corner, params, sample, _ = key
    params = dict(params)
    leakage = params.pop("ileak", None)
    conditions = [show_parameter(name, value) for name, value in sorted(params.items())]
    if sample is not None:
        conditions.append(f"sample {sample}")
    result = []
    for value, extra in zip(values, told_apart(row, key, values)):
        if leakage is None and "leakage" not in extra and row.bench not in BENCH_LEAKAGE:
            raise MeasureError(f"the leakage of bench {row.bench} is not known: give it in BENCH_LEAKAGE")
        result.append(Figure(
            row=row, corner=corner, value=value,
            leakage=leakage or extra.get("leakage") or BENCH_LEAKAGE.get(row.bench) or "",
            condition=", ".join(conditions + ([extra["condition"]] if "condition" in extra else [])),
            source=source))
    return result


def figures(values_path, limits_path, pending_keys=()):
    """Every figure of a run's values.csv, and the rows that stand pending, as ([Figure], [Row])."""
    config = os.path.basename(limits_path).split(".")[0]
    corners, rows = read_limits(limits_path)
    lines = read_values(values_path, corners, rows)
    spec_folder = os.path.dirname(os.path.abspath(values_path))

    groups = {}
    for row, corner, params, sample, statistic, value, netlist in lines:
        key = (corner, tuple(sorted(params.items())), sample, statistic)
        groups.setdefault(row.name, {}).setdefault(key, []).append((value, netlist))

    lacking = [row for row in rows.values() if row.name not in groups]
    for row in lacking:
        if not is_pending(config, row.name, pending_keys):
            raise MeasureError(f"row {row.name} of {limits_path} has no figure in {values_path}, and it is not pending")

    result, sources = [], {}
    for name, places in groups.items():
        row = rows[name]
        check_places(row, places)
        for key, entries in places.items():
            netlists = {netlist for _, netlist in entries}
            if len(netlists) > 1:
                raise MeasureError(f"row {name} at {describe(key)} comes from more than one netlist")
            netlist = netlists.pop()
            if (row.bench, netlist) not in sources:
                sources[row.bench, netlist] = bench_source(spec_folder, row.bench, netlist)
            result += place_figures(row, key, [value for value, _ in entries], sources[row.bench, netlist])
    return result, lacking


def show_parameter(name, value):
    units = {"vdd": "V", "temp": "C"}
    if name in units:
        return f"{value} {units[name]}"
    return f"{name}={value}"


def worst(row_figures):
    """The figure nearest to or furthest past its limits; the first of equals."""
    if not row_figures:
        raise MeasureError("no figures to choose a worst from")
    return min(row_figures, key=lambda figure: figure.row.margin(figure.value))


def simple_table(title, header, lines):
    """An RST table directive around a simple table, one line a row."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    body = [rule, line(header), rule, *map(line, lines), rule]
    return [f".. table:: {title}", "", *("   " + text for text in body), ""]


def met_word(figure):
    return "yes" if figure.met else "no"


def config_tables(title, all_figures, pending):
    rows = list(dict.fromkeys(figure.row.name for figure in all_figures))
    by_row = {name: [figure for figure in all_figures if figure.row.name == name] for name in rows}

    summary = []
    for name in rows:
        figure = worst(by_row[name])
        summary.append([name, figure.row.limit, number(figure.value), figure.row.unit, figure.place,
                        met_word(figure), figure.source, figure.row.about])
    for row in pending:
        summary.append([row.name, row.limit, "pending", row.unit, "", "pending", "model" * (row.bench == "model"), row.about])

    every = [[figure.row.name, figure.corner, show_leakage(figure.leakage) or "none", figure.condition,
              number(figure.value), figure.row.unit, figure.row.limit, met_word(figure), figure.source]
             for figure in all_figures]
    every += [[row.name, "", "", "", "pending", row.unit, row.limit, "pending", ""] for row in pending]

    lines = simple_table(f"{title}: worst figure of each row",
                         ["Row", "Limit", "Worst", "Unit", "Where", "Met", "Source", "Description"], summary)
    lines += simple_table(f"{title}: every figure",
                          ["Row", "Corner", "Leakage", "Conditions", "Value", "Unit", "Limit", "Met", "Source"], every)
    return lines


def document(run, configs, pending_keys=()):
    """The generated RST: for each (title, values.csv, limits) a summary and a full table."""
    lines = [f".. Generated by {GENERATOR} from the {run}. Do not edit.", "",
             f"The figures below come from the {run}.", ""]
    for title, values_path, limits_path in configs:
        all_figures, pending = figures(values_path, limits_path, pending_keys)
        lines += config_tables(title, all_figures, pending)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet", description="Datasheet tables from sign-off runs.")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI run of commit 04c7d2d"')
    parser.add_argument("--output", required=True, help="the RST file to write")
    parser.add_argument("--pending-file", help="a pending list whose NAME:spec:ROW keys stand for rows with no figure yet")
    parser.add_argument("--pending", action="append", default=[], metavar="KEY", help="one more pending key")
    parser.add_argument("config", nargs="+", help="TITLE=VALUES_CSV=LIMITS_TOML for each configuration")
    args = parser.parse_args(argv)
    try:
        if not args.run.strip():
            raise MeasureError("the run has no name")
        keys = list(args.pending) + (read_pending(args.pending_file) if args.pending_file else [])
        configs = []
        for entry in args.config:
            parts = entry.split("=")
            if len(parts) != 3 or not all(parts):
                raise MeasureError(f"{entry!r} is not TITLE=VALUES_CSV=LIMITS_TOML")
            configs.append(tuple(parts))
        text = document(args.run.strip(), configs, keys)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
