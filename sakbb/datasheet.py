"""Datasheet of sakbb (doc/datasheet.md): the runs of `make datasheet` read into tables."""

import argparse
import csv
import math
import numbers
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sakbb import plots
from sakbb.measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sakbb.toml"
TOP_CONFIG = ROOT / "signoff" / "sakbb_top.toml"
DOC = ROOT / "doc"
TEMPLATE = DOC / "datasheet_template.md"
CHANGES = DOC / "datasheet_changes.md"
OUTPUT = DOC / "datasheet.md"
LAYOUTS = {
    "sakbb": "The macro: the core on the right, the network at the upper left and the bias generator, turned round, at the lower left.",
    "sakbb_ota": "The op-amp core, with the Miller plates and Cg over the device rows.",
    "sakbb_bias": "The bias generator, eleven pieces of the reference above the diode and its dummies.",
    "sakbb_sk": "The network, R1 and R2 side by side between the pole's plate and C2, and C1's two units above.",
}
RECORDS = ROOT / "runs"
CROSSINGS = RECORDS / "crossings.txt"
CROSSING_CORNERS = ROOT / "sweeps" / "crossings.toml"
LOADS = RECORDS / "load.txt"
BLOCKER = RECORDS / "blocker.txt"

# make datasheet runs each configuration into a folder of its own under the run folder
LEAVES = "leaves"
MACRO = "macro"
SCHEMATIC = "schematic"

# Rows that the specification states on the schematic, run there too
SCHEMATIC_ROWS = ("offset_sigma", "noise")

MODEL_BENCH = "model"
STEP_BENCH = "filter_step"
THD_FUNDAMENTAL = 200e3
STOPBAND_ROW = "stopband"

# The transistors' in-channel distortion with and without the blocker (make blocker)
BLOCKER_BENCH = "filter_blocker"
BLOCKER_FIGURES = ("sdr_tone_db", "sdr_blocker_db")
BLOCKER_HEADERS = ("SDR, tone alone (dB)", "SDR, with the 4 MHz blocker (dB)")

# The corner's move from finite gain: model bench figure, and where it is measured
FINITE_GAIN = (
    ("f3db_shift_model_pct", "in the model"),
    ("f3db_shift_transistor_pct", "on the transistors against the model's ideal op-amp"),
)
STOPBAND_BAND = (40e6, 1e9)

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
_BENCH_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?: (?P<qualifier>[^:]+))?: (?P<body>.*)")
_FIGURE = re.compile(rf"(?P<name>\w+)=(?P<value>{_NUMBER})")
_MORE = re.compile(r"(?P<body>.*) and (?P<count>\d+) more")
_PRINTED = re.compile(rf"\s*(?P<name>\w+)\s*=\s*(?P<value>{_NUMBER})\s*")
_SPREAD = re.compile(
    rf"(?P<name>\w+)=(?P<low>{_NUMBER})\.\.(?P<high>{_NUMBER})(?:\(sigma (?P<sigma>{_NUMBER})\))?"
)


# Numeric helpers

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite ({value!r})")
    return number


def limit_margin(value, minimum=None, maximum=None):
    """Return how far value lies inside its limits, in its own unit, negative when outside."""
    value = _finite("value", value)
    if minimum is None and maximum is None:
        raise ValueError("a limit needs a minimum, a maximum or both")
    margins = []
    if minimum is not None:
        margins.append(value - _finite("minimum", minimum))
    if maximum is not None:
        margins.append(_finite("maximum", maximum) - value)
    if minimum is not None and maximum is not None and minimum > maximum:
        raise ValueError(f"minimum {minimum} lies above maximum {maximum}")
    return min(margins)


def worst_corner(figures, higher_is_worse):
    """Return the corner of the worst figure in a mapping of corner to figure.

    On a tie the corner named first wins.
    """
    if not figures:
        raise ValueError("no figures to pick the worst corner from")
    checked = {corner: _finite(f"figure at {corner}", value) for corner, value in figures.items()}
    sign = 1.0 if higher_is_worse else -1.0
    return max(checked, key=lambda corner: sign * checked[corner])


def worst_margin(figures, minimum=None, maximum=None):
    """Return the corner with the least margin against the limits, and that margin."""
    margins = {
        corner: limit_margin(value, minimum, maximum) for corner, value in figures.items()
    }
    corner = worst_corner(margins, higher_is_worse=False)
    return corner, margins[corner]


# Specification

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    stretch: bool
    project: bool
    sampling: str


@dataclass
class Specification:
    corners: list
    corner_entries: list
    benches: list
    rows: list = field(default_factory=list)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise ValueError(f"the specification has no row {name}")


def _load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as error:
        raise ValueError(f"{path}: missing") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error


def _rows(entries, path, corners, project):
    rows = []
    for entry in entries:
        name = entry.get("name")
        figure = entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise ValueError(
                f"{path}: a [[spec]] entry needs a name and a figure BENCH.NAME: {entry}"
            )
        if "min" not in entry and "max" not in entry:
            raise ValueError(f"{path}: row {name} has neither min nor max")
        row_corners = entry.get("corners", corners)
        unknown = [corner for corner in row_corners if corner not in corners]
        if unknown:
            raise ValueError(f"{path}: row {name} names unknown corners {unknown}")
        bench, figure_name = figure.split(".", 1)
        rows.append(
            Row(
                name=name,
                bench=bench,
                figure=figure_name,
                unit=entry.get("unit", ""),
                minimum=entry.get("min"),
                maximum=entry.get("max"),
                corners=list(row_corners),
                stretch=bool(entry.get("stretch", False)),
                project=project,
                sampling=(
                    f"{entry.get('statistic', 'every one')} of {entry['samples']} samples"
                    if "samples" in entry else ""
                ),
            )
        )
    return rows


def read_specification(config_path):
    config = _load_toml(config_path)
    include = config.get("include")
    if not isinstance(include, str):
        raise ValueError(f"{config_path}: no include of the specification's limits file")
    limits_path = ROOT / include
    limits = _load_toml(limits_path)
    corner_entries = limits.get("corner", [])
    if not corner_entries:
        raise ValueError(f"{limits_path}: no [[corner]] entries")
    corners = [entry["name"] for entry in corner_entries]
    benches = [entry["name"] for entry in config.get("bench", [])]
    if not benches:
        raise ValueError(f"{config_path}: no [[bench]] entries")
    specification = Specification(corners, corner_entries, benches)
    specification.rows += _rows(limits.get("spec", []), limits_path, corners, project=False)
    specification.rows += _rows(config.get("spec", []), config_path, corners, project=True)
    return specification


# Run outputs

@dataclass
class Figure:
    text: str
    value: float | None


def parse_sim_log(text, corners=None, source="sim.log", complete=None):
    """Return the figures of a signoff sim log as {bench: {(corner, qualifier): {name: Figure}}}.

    With corners None, any corner name is taken, as in the records under runs/.
    signoff sim cuts a long line short ("... and 11 more"). complete(bench,
    corner, qualifier) then gives the bench's whole set from its own log, and
    without it such a line is refused.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith(("row ", "Not a sign-off.", "#")):
            continue
        match = _BENCH_LINE.fullmatch(line)
        if not match or (corners is not None and match["corner"] not in corners):
            raise ValueError(f"{source}, line {number}: not a bench's figures: {line!r}")
        bench, corner, qualifier = match["bench"], match["corner"], match["qualifier"] or ""
        body, more = match["body"], 0
        cut = _MORE.fullmatch(body)
        if cut:
            body, more = cut["body"], int(cut["count"])
        values = {}
        for item in body.split(", "):
            plain = _FIGURE.fullmatch(item)
            spread = _SPREAD.fullmatch(item)
            if plain:
                values[plain["name"]] = Figure(plain["value"], float(plain["value"]))
            elif spread and spread["sigma"]:
                text_value = f"{spread['low']} to {spread['high']}, sigma {spread['sigma']}"
                values[spread["name"]] = Figure(text_value, float(spread["sigma"]))
            elif spread:
                # A figure printed more than once (the rising and falling slew) comes as a range.
                text_value = f"{spread['low']} to {spread['high']}"
                values[spread["name"]] = Figure(text_value, None)
            else:
                raise ValueError(
                    f"{source}, line {number}: {bench} at {corner} gave no figures "
                    f"(a failed run?): {match['body']!r}"
                )
        if more:
            if complete is None:
                raise ValueError(
                    f"{source}, line {number}: {bench} at {corner} is cut short by {more} figures"
                )
            whole = complete(bench, corner, qualifier)
            if len(whole) != len(values) + more or any(name not in whole for name in values):
                raise ValueError(
                    f"{source}, line {number}: {bench} at {corner} does not match its own log"
                )
            values = whole
        place = (corner, qualifier)
        if place in figures.setdefault(bench, {}):
            raise ValueError(f"{source}, line {number}: a second line for {bench} at {corner}")
        figures[bench][place] = values
    return figures


def read_command_log(path):
    """Return {name: Figure} of the "name = value" lines that a command bench printed."""
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    values = {}
    for line in path.read_text(encoding="utf-8").splitlines():
        printed = _PRINTED.fullmatch(line)
        if printed:
            if printed["name"] in values:
                raise ValueError(f"{path}: {printed['name']} printed twice")
            values[printed["name"]] = Figure(printed["value"], float(printed["value"]))
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def read_sim_log(folder, specification, config):
    path = folder / "sim.log"
    if not path.is_file():
        raise ValueError(f"{path}: missing")

    def complete(bench, corner, qualifier):
        if qualifier:
            raise ValueError(f"{path}: {bench} at {corner} {qualifier} is cut short")
        return read_command_log(folder / "spec" / bench / corner / "command.log")

    figures = parse_sim_log(
        path.read_text(encoding="utf-8"), specification.corners, str(path), complete
    )
    for bench in figures:
        if bench not in specification.benches:
            raise ValueError(f"{path}: bench {bench} is not in {config.name}")
    for bench in specification.benches:
        for corner in specification.corners:
            if not any(place[0] == corner for place in figures.get(bench, {})):
                raise ValueError(f"{path}: no figures of {bench} at {corner}")
    return figures

def bench_figure(figures, bench, name, corners):
    """Return {corner: value} of one figure that a bench printed without a qualifier."""
    result = {}
    for corner in corners:
        try:
            figure = figures[bench][(corner, "")][name]
        except KeyError as error:
            raise ValueError(f"sim.log has no {bench} {name} at {corner}") from error
        if figure.value is None:
            raise ValueError(f"sim.log gives {bench} {name} at {corner} as a range ({figure.text})")
        result[corner] = figure.value
    return result


def read_values(run, specification):
    """Return {row: {corner: value}} from spec/values.csv, the worst where a corner has several."""
    path = run / "spec" / "values.csv"
    try:
        handle = open(path, newline="", encoding="utf-8")
    except FileNotFoundError as error:
        raise ValueError(f"{path}: missing") from error
    units = {row.name: row for row in specification.rows}
    collected = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, entry in enumerate(reader, start=2):
            name = entry["row"]
            corner = (entry["where"] or "").split(",")[0].strip()
            if name not in units:
                raise ValueError(f"{path}, line {number}: row {name!r} is not in the specification")
            if corner not in specification.corners:
                raise ValueError(f"{path}, line {number}: unknown corner in {entry['where']!r}")
            if entry["unit"] != units[name].unit:
                raise ValueError(
                    f"{path}, line {number}: unit {entry['unit']!r} of {name}, "
                    f"the specification has {units[name].unit!r}"
                )
            try:
                value = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(
                    f"{path}, line {number}: {entry['value']!r} is not a number"
                ) from error
            collected.setdefault(name, {}).setdefault(corner, []).append(value)
    values = {}
    for name, by_corner in collected.items():
        row = units[name]
        values[name] = {}
        for corner, candidates in by_corner.items():
            values[name][corner] = min(
                candidates, key=lambda value: limit_margin(value, row.minimum, row.maximum)
            )
    return values


def read_record(path, bench, target):
    """Return {(corner, qualifier): {name: Figure}} of one bench in a record under runs/."""
    if not path.is_file():
        raise ValueError(f"{path}: missing, run make {target}")
    figures = parse_sim_log(path.read_text(encoding="utf-8"), source=str(path))
    if bench not in figures:
        raise ValueError(f"{path}: no {bench} lines")
    return figures[bench]


def read_crossings(path=CROSSINGS):
    """Return {corner: f3db_mhz} of the filter_ac lines in the crossings record."""
    result = {}
    for (corner, qualifier), printed in read_record(path, "filter_ac", "crossings").items():
        figure = printed.get("f3db_mhz")
        if qualifier or figure is None or figure.value is None:
            raise ValueError(f"{path}: filter_ac at {corner} {qualifier} has no plain f3db_mhz")
        result[corner] = figure.value
    return result


@dataclass
class Crossings:
    """The record of make crossings, and its corners whose passives move with the process
    as in the locked corners (named as "ss, 1.62 V, 85 C")."""

    figures: dict
    paired: dict

    def misses(self, row):
        """[(margin, corner)] of a row at the paired crossings where the record misses it."""
        misses = []
        for (corner, qualifier), printed in self.figures.get(row.bench, {}).items():
            if corner not in self.paired:
                continue
            figure = printed.get(row.figure)
            if qualifier or figure is None or figure.value is None:
                raise ValueError(
                    f"make crossings: {row.bench} at {corner} {qualifier} has no plain {row.figure}"
                )
            margin = limit_margin(figure.value, row.minimum, row.maximum)
            if margin < 0:
                misses.append((margin, self.paired[corner]))
        return misses


def read_crossing_record(specification, path=CROSSINGS, corners_path=CROSSING_CORNERS):
    if not path.is_file():
        raise ValueError(f"{path}: missing, run make crossings")
    figures = parse_sim_log(path.read_text(encoding="utf-8"), source=str(path))
    entries = _load_toml(corners_path).get("corner", [])
    if not entries:
        raise ValueError(f"{corners_path}: no [[corner]] entries")
    names = {entry["name"] for entry in entries}
    unknown = {corner for lines in figures.values() for corner, _ in lines} - names
    if unknown:
        raise ValueError(f"{path}: corners not in {corners_path.name}: {sorted(unknown)}")

    locked = {}
    for entry in specification.corner_entries:
        locked.setdefault(entry["process"], set()).add((entry.get("res"), entry.get("cap")))
    paired = {
        entry["name"]: f"{entry['process']}, {entry['vdd']} V, {entry['temp']} C"
        for entry in entries
        if locked.get(entry["process"]) == {(entry.get("res"), entry.get("cap"))}
    }
    return Crossings(figures, paired)


@dataclass
class Run:
    """The figures of one configuration's run in make datasheet."""

    source: str
    folder: Path
    config: Path
    specification: Specification
    figures: dict
    values: dict

    @property
    def place(self):
        try:
            return str(self.folder.resolve().relative_to(ROOT))
        except ValueError:
            return str(self.folder)

    @property
    def note(self):
        return (
            f"From `make datasheet` on the {self.source} (signoff sim of "
            f"{self.config.relative_to(ROOT)} at the three corners, log in {self.place}/sim.log)."
        )


def read_run(folder, config, source):
    specification = read_specification(config)
    figures = read_sim_log(folder, specification, config)
    return Run(source, folder, config, specification, figures, read_values(folder, specification))


def read_runs(folder):
    """The leaves' and the macro's runs, which must share their corners and rows."""
    leaves = read_run(folder / LEAVES, CONFIG, "extracted leaves")
    macro = read_run(folder / MACRO, TOP_CONFIG, "extracted macro")
    if macro.specification.corners != leaves.specification.corners:
        raise ValueError(f"{TOP_CONFIG.name} and {CONFIG.name} name different corners")
    names = {row.name for row in leaves.specification.rows}
    extra = [row.name for row in macro.specification.rows if row.name not in names]
    if extra:
        raise ValueError(f"{TOP_CONFIG.name} has rows that {CONFIG.name} lacks: {extra}")
    return leaves, macro


def source_of(bench, leaves, macro):
    """The run that gives a bench's figures, the macro's where it has the bench, and its source."""
    if bench == MODEL_BENCH and bench in leaves.specification.benches:
        return leaves, "model"
    if bench in macro.specification.benches:
        return macro, macro.source
    if bench in leaves.specification.benches:
        return leaves, leaves.source
    raise ValueError(f"bench {bench} is in neither {CONFIG.name} nor {TOP_CONFIG.name}")


def _wrdata(run, bench, corner, columns, layout):
    path = run.folder / "spec" / bench / corner / f"{bench}.txt"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    return read_wrdata(path, columns, layout)


def _two_curves(run, bench, corner, layout):
    data = _wrdata(run, bench, corner, 4, layout)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{bench}.txt at {corner}: the two frequency columns differ")
    return data[:, 0], data[:, 1], data[:, 3]

# Tables

def _number(value, digits=4):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def _limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{_number(row.minimum)} to {_number(row.maximum)}"
    if row.minimum is not None:
        return f">= {_number(row.minimum)}"
    return f"<= {_number(row.maximum)}"


def _table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def corner_table(specification):
    lines = []
    for entry in specification.corner_entries:
        passives = []
        for part in ("res", "cap"):
            if part in entry:
                passives.append(f"{part} {entry[part]}")
        lines.append([
            entry["name"], entry.get("process", ""), f"{entry['vdd']} V", f"{entry['temp']} C",
            ", ".join(passives) or "typical",
        ])
    return _table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def _row_label(row, corners):
    label = f"{row.name} ({row.unit})" if row.unit else row.name
    if row.sampling:
        label += f", {row.sampling}"
    if row.stretch:
        label += ", stretch"
    if row.corners != corners:
        label += ", " + " and ".join(row.corners) + " only"
    return label


def margin_text(margin, corner, misses=()):
    text = f"{_number(margin, 3)} at {corner}"
    if not misses:
        return text
    missed = " and ".join(f"{_number(value, 3)} at {where}" for value, where in misses)
    return f"{missed} (make crossings), {text}"


def spec_table(leaves, macro, project, crossings=None):
    """The rows of signoff/sakbb.toml, each on the macro where the macro runs its bench.

    With crossings, a row's margin names first the paired crossings where it is missed.
    """
    corners = leaves.specification.corners
    lines = []
    for row in leaves.specification.rows:
        if row.project != project:
            continue
        run, source = source_of(row.bench, leaves, macro)
        if run is macro and not row.sampling:
            figures = bench_figure(macro.figures, row.bench, row.figure, row.corners)
        else:
            run, figures = leaves, leaves.values.get(row.name, {})
        missing = [corner for corner in row.corners if corner not in figures]
        if missing:
            raise ValueError(
                f"{run.place}: no figure of row {row.name} at {', '.join(missing)}"
            )
        judged = {corner: figures[corner] for corner in row.corners}
        corner, margin = worst_margin(judged, row.minimum, row.maximum)
        cells = [_number(figures[corner_name]) if corner_name in row.corners else ""
                 for corner_name in corners]
        misses = crossings.misses(row) if crossings else []
        lines.append([
            _row_label(row, corners), _limit_text(row), *cells, source, run.place,
            margin_text(margin, corner, misses),
        ])
    if not lines:
        raise ValueError("no rows for the table")
    return _table(["Row", "Limit", *corners, "Source", "Run", "Margin"], lines)


def characterisation_table(leaves, macro):
    corners = leaves.specification.corners
    benches = list(leaves.specification.benches)
    benches += [bench for bench in macro.specification.benches if bench not in benches]
    lines = []
    for bench in benches:
        run, source = source_of(bench, leaves, macro)
        places = run.figures[bench]
        names = []
        for (_, qualifier), printed in places.items():
            for name in printed:
                if (name, qualifier) not in names:
                    names.append((name, qualifier))
        for name, qualifier in names:
            label = f"{name}, {qualifier}" if qualifier else name
            cells = []
            for corner in corners:
                figure = places.get((corner, qualifier), {}).get(name)
                cells.append(figure.text if figure else "")
            lines.append([bench, label, *cells, source])
    return _table(["Bench", "Figure", *corners, "Source"], lines)

# Datasheet parameters: label, bench, figure, qualifier, unit
PARAMETERS = (
    ("Input offset, systematic", "model", "offset_mv", "", "mV"),
    ("Input offset, 30 fixed seeds", "opamp_offset", "vos_mv", "mismatch", "mV"),
    ("Differential gain, 1 kHz", "opamp_cmrr", "dm_gain_db", "", "dB"),
    ("Common-mode gain, 1 kHz", "opamp_cmrr", "cm_gain_db", "", "dB"),
    ("CMRR, 1 kHz", "opamp_cmrr", "cmrr_db", "", "dB"),
    ("CMRR, 200 kHz", "opamp_cmrr", "cmrr_200k_db", "", "dB"),
    ("CMRR, 2 MHz", "opamp_cmrr", "cmrr_2m_db", "", "dB"),
    ("PSRR+ of the follower, 1 kHz", "opamp_psrr", "psrr_pos_db", "", "dB"),
    ("PSRR+ of the follower, 200 kHz", "opamp_psrr", "psrr_pos_200k_db", "", "dB"),
    ("PSRR+ of the follower, 2 MHz", "opamp_psrr", "psrr_pos_2m_db", "", "dB"),
    ("PSRR- of the follower, 1 kHz", "opamp_psrr", "psrr_neg_db", "", "dB"),
    ("PSRR- of the follower, 200 kHz", "opamp_psrr", "psrr_neg_200k_db", "", "dB"),
    ("PSRR- of the follower, 2 MHz", "opamp_psrr", "psrr_neg_2m_db", "", "dB"),
    ("PSRR+ of the filter, 1 kHz", "filter_psrr", "filter_psrr_pos_db", "", "dB"),
    ("PSRR+ of the filter, 200 kHz", "filter_psrr", "filter_psrr_pos_200k_db", "", "dB"),
    ("PSRR+ of the filter, 2 MHz", "filter_psrr", "filter_psrr_pos_2m_db", "", "dB"),
    ("PSRR- of the filter, 1 kHz", "filter_psrr", "filter_psrr_neg_db", "", "dB"),
    ("PSRR- of the filter, 200 kHz", "filter_psrr", "filter_psrr_neg_200k_db", "", "dB"),
    ("PSRR- of the filter, 2 MHz", "filter_psrr", "filter_psrr_neg_2m_db", "", "dB"),
    ("PSRR+ of the filter, 20 MHz", "filter_psrr", "filter_psrr_pos_20m_db", "", "dB"),
    ("PSRR+ of the filter, 100 MHz", "filter_psrr", "filter_psrr_pos_100m_db", "", "dB"),
    ("PSRR+ of the filter, 200 MHz", "filter_psrr", "filter_psrr_pos_200m_db", "", "dB"),
    ("PSRR+ of the filter, worst to 200 MHz", "filter_psrr", "filter_psrr_pos_worst_db", "", "dB"),
    ("PSRR- of the filter, worst to 200 MHz", "filter_psrr", "filter_psrr_neg_worst_db", "", "dB"),
    ("Output resistance, open loop", "opamp_zout", "rout_ohm", "", "Ohm"),
    ("Output impedance of the follower, 200 kHz", "opamp_zout", "zout_200k_ohm", "", "Ohm"),
    ("Output impedance of the follower, 2 MHz", "opamp_zout", "zout_2m_ohm", "", "Ohm"),
    ("Unity-gain frequency, 2 pF", "opamp_ol", "ugf_mhz", "", "MHz"),
    ("GBW of the fitted model, gm1/(2 pi Cc)", "model", "gbw_mhz", "", "MHz"),
    ("Phase margin, open loop with 2 pF", "opamp_ol", "ol_pm_deg", "", "deg"),
    ("Phase margin, follower loop with the network", "filter_loop", "pm_deg", "", "deg"),
    ("Gain margin, follower loop with the network", "filter_loop", "gm_db", "", "dB"),
    ("Slew rate, rising", "opamp_slew", "sr_rise_vus", "", "V/us"),
    ("Slew rate, falling", "opamp_slew", "sr_fall_vus", "", "V/us"),
    ("Follower THD by .four, 0.3 Vpp 200 kHz", "opamp_four", "thd_four_db", "", "dB"),
    ("Follower HD2 by .four", "opamp_four", "hd2_db", "", "dB"),
    ("Follower HD3 by .four", "opamp_four", "hd3_db", "", "dB"),
    ("Filter THD by FFT, 0.3 Vpp 200 kHz", "filter_thd", "thd_db", "", "dB"),
    ("Step overshoot, 100 mV", "filter_step", "step_overshoot_pct", "", "%"),
    ("Settling to 1 mV", "filter_step", "settle_1pct_ns", "", "ns"),
    ("Settling to 0.1 mV", "filter_step", "settle_01pct_ns", "", "ns"),
    ("Supply current, idle", "filter_power", "idd_ua", "", "uA"),
    ("Output noise, 10 kHz to 2 MHz", "filter_noise", "vn_uvrms", "", "uVrms"),
    ("Output noise of the model, 10 kHz to 2 MHz", "model", "vn_uvrms", "", "uVrms"),
    ("Model -3 dB error against the transistors", "model", "f3db_error_pct", "", "%"),
    ("Model SNDR in channel, 10 MHz blocker", "model", "sndr_db", "", "dB"),
    ("Model SNDR in channel, 4 MHz blocker", "model", "sndr_4m_db", "", "dB"),
)

OVERLOAD = (
    ("Overshoot after 5 us at 0 V, upward", "filter_overload", "overload_low_overshoot_mv", "", "mV"),
    ("Settling to 0.1 mV after 5 us at 0 V", "filter_overload", "overload_low_settle_us", "", "us"),
    ("Overshoot after 5 us at vdd, downward", "filter_overload", "overload_high_overshoot_mv", "", "mV"),
    ("Settling to 0.1 mV after 5 us at vdd", "filter_overload", "overload_high_settle_us", "", "us"),
)

POWER_DOWN = (
    ("Supply current, ena low", "filter_standby", "standby_low_ua", "", "uA"),
    ("Supply current, ena let go", "filter_standby", "standby_float_ua", "", "uA"),
    ("Wake, out within 10 mV", "filter_wake", "wake_out_us", "", "us"),
    ("Wake, g within 30 mV", "filter_wake", "wake_g_us", "", "us"),
    ("Wake, both", "filter_wake", "wake_us", "", "us"),
    ("Excursion of out during wake", "filter_wake", "excursion_mv", "", "mV"),
    ("ena rising threshold", "ena_receiver", "vth_rise_v", "", "V"),
    ("ena falling threshold", "ena_receiver", "vth_fall_v", "", "V"),
    ("ena hysteresis", "ena_receiver", "hysteresis_mv", "", "mV"),
    ("ena pull-down current, ena at vdd", "ena_receiver", "iena_ua", "", "uA"),
    ("ena input capacitance of the bias generator, ena low", "ena_receiver", "cin_low_ff", "", "fF"),
    ("ena input capacitance of the bias generator, ena high", "ena_receiver", "cin_high_ff", "", "fF"),
    ("ena pin capacitance of the macro, ena low", "filter_standby", "cin_ena_ff", "", "fF"),
)

# The bipolar original, from Investigation of operational amplifier parameters, a
# PSPICE example: its sections "Simulation results for presented OA (in open loop
# without load)" and "... (in follower configuration with 5k load)", at +-5 V.
ORIGINAL = (
    ("Open-loop DC gain", "79.6 dB (9513 V/V), no load", "opamp_ol", "gain_db", "dB, 2 pF"),
    ("GBW", "1.1 MHz", "opamp_ol", "ugf_mhz", "MHz, unity-gain frequency with 2 pF"),
    ("Phase margin", "44.3 deg, open loop, no load", "opamp_ol", "ol_pm_deg",
     "deg, open loop with 2 pF"),
    ("Slew rate, rising", "0.343 V/us, follower with 5 kOhm", "opamp_slew", "sr_rise_vus",
     "V/us, follower with 2 pF"),
    ("Slew rate, falling", "0.454 V/us, follower with 5 kOhm", "opamp_slew", "sr_fall_vus",
     "V/us, follower with 2 pF"),
    ("Follower THD by .four", "-49.2 dB (0.3479 %), 4 V amplitude at 10 kHz, 5 kOhm",
     "opamp_four", "thd_four_db", "dB, 0.15 V amplitude at 200 kHz, 2 pF"),
    ("CMRR", "89.1 dB, DC", "opamp_cmrr", "cmrr_db", "dB at 1 kHz"),
    ("Input offset, systematic", "8.278 mV", "model", "offset_mv", "mV, follower"),
    ("Output resistance, open loop", "81.56 kOhm", "opamp_zout", "rout_ohm", "Ohm"),
)


def _cell(run, bench, name, qualifier, corner):
    figure = run.figures.get(bench, {}).get((corner, qualifier), {}).get(name)
    if figure is None:
        raise ValueError(f"{run.place}/sim.log has no {bench} {name} at {corner}")
    return figure.text


def figure_table(entries, leaves, macro, first="Parameter"):
    """One line an entry (label, bench, figure, qualifier, unit), from the bench's source."""
    corners = leaves.specification.corners
    lines = []
    for label, bench, name, qualifier, unit in entries:
        run, source = source_of(bench, leaves, macro)
        cells = [_cell(run, bench, name, qualifier, corner) for corner in corners]
        lines.append([f"{label} ({unit})", *cells, bench, source])
    return _table([first, *corners, "Bench", "Source"], lines)


def original_table(leaves, macro):
    lines = []
    for label, original, bench, name, conditions in ORIGINAL:
        run, _ = source_of(bench, leaves, macro)
        lines.append([label, original, f"{_cell(run, bench, name, '', 'tt')} {conditions}"])
    return _table(["Parameter", "Bipolar original", "sakbb at tt"], lines)


def load_table(corners, path=LOADS):
    """Phase margin of the follower loop against its load, from make load."""
    places = read_record(path, "filter_loop", "load")
    loads = []
    for _, qualifier in places:
        if not qualifier.startswith("load=") or not qualifier.endswith("p"):
            raise ValueError(f"{path}: filter_loop line with {qualifier!r}, not load=...p")
        if qualifier not in loads:
            loads.append(qualifier)
    lines = []
    for qualifier in loads:
        cells = []
        for corner in corners:
            figure = places.get((corner, qualifier), {}).get("pm_deg")
            if figure is None or figure.value is None:
                raise ValueError(f"{path}: no pm_deg at {corner} with {qualifier}")
            cells.append(_number(figure.value, 3))
        lines.append([qualifier[len("load="):-1], *cells])
    return _table(["Load (pF)", *[f"{corner} (deg)" for corner in corners]], lines)


def blocker_table(leaves, path=BLOCKER):
    """In-channel distortion on transistors with and without the 4 MHz blocker, beside the model."""
    places = read_record(path, BLOCKER_BENCH, "blocker")
    lines = []
    for (corner, qualifier), printed in places.items():
        if qualifier:
            raise ValueError(f"{path}: {BLOCKER_BENCH} at {corner} has a qualifier {qualifier!r}")
        cells = []
        for name in BLOCKER_FIGURES:
            figure = printed.get(name)
            if figure is None:
                raise ValueError(f"{path}: no {name} at {corner}")
            cells.append(figure.text)
        model = _cell(leaves, MODEL_BENCH, "sndr_4m_db", "", corner)
        lines.append([corner, *cells, model])
    if not lines:
        raise ValueError(f"{path}: no lines")
    return _table(["Corner", *BLOCKER_HEADERS, "Model SNDR, 4 MHz blocker (dB)"], lines)


def schematic_benches():
    specification = read_specification(CONFIG)
    return [specification.row(name).bench for name in SCHEMATIC_ROWS]


def schematic_table(folder, leaves, macro):
    """The rows stated on the schematic, on the schematic and on their drawn source."""
    corners = leaves.specification.corners
    path = folder / SCHEMATIC / "sim.log"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    schematic = parse_sim_log(path.read_text(encoding="utf-8"), corners, str(path))
    lines = []
    for name in SCHEMATIC_ROWS:
        row = leaves.specification.row(name)
        qualifier = "mismatch" if row.sampling else ""
        cells = []
        for corner in corners:
            figure = schematic.get(row.bench, {}).get((corner, qualifier), {}).get(row.figure)
            if figure is None or figure.value is None:
                raise ValueError(f"{path}: no {row.bench} {row.figure} at {corner}")
            cells.append(_number(figure.value))
        label = _row_label(row, corners)
        lines.append([label, _limit_text(row), *cells, "schematic", f"{folder / SCHEMATIC}"])
        run, source = source_of(row.bench, leaves, macro)
        if run is macro and not row.sampling:
            drawn = bench_figure(macro.figures, row.bench, row.figure, corners)
        else:
            run, source = leaves, leaves.source
            drawn = leaves.values.get(row.name, {})
        lines.append([label, _limit_text(row),
                      *[_number(drawn[corner]) if corner in drawn else "" for corner in corners],
                      source, run.place])
    return _table(["Row", "Limit", *corners, "Source", "Run"], lines)


def finite_gain_text(leaves):
    """The corner's move from finite gain, in the model and on the transistors."""
    corners = leaves.specification.corners
    parts = []
    for name, where in FINITE_GAIN:
        figures = bench_figure(leaves.figures, MODEL_BENCH, name, corners)
        values = ", ".join(f"{figures[corner]:+.2f}" for corner in corners)
        parts.append(f"{values} % {where}")
    return (" and ".join(parts) + f" at {', '.join(corners)} (bench {MODEL_BENCH}, "
            f"{leaves.place}/sim.log)")


# Plots

def _image(name, title, caption):
    return f"![{title}]({name})\n\n{caption}"


def _plot_path(name):
    return DOC / f"datasheet_{name}.png"


def _responses(run, bench, corners):
    responses = {}
    for corner in corners:
        data = _wrdata(run, bench, corner, 3, "frequency, real, imaginary")
        responses[corner] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    return responses


def plot_filter_ac(leaves, macro, corners):
    run, _ = source_of("filter_ac", leaves, macro)
    path = _plot_path("filter_ac")
    plots.filter_ac(_responses(run, "filter_ac", corners), path)
    return _image(
        path.name, "filter_ac magnitude and group delay",
        "Magnitude and group delay of the whole filter from the 1 kOhm source to out, with "
        "2 pF load (filter_ac). " + run.note,
    )


def plot_stopband(leaves, macro, corners):
    run, _ = source_of("filter_stopband", leaves, macro)
    row = leaves.specification.row(STOPBAND_ROW)
    path = _plot_path("filter_stopband")
    level = bench_figure(run.figures, "filter_stopband", "stopband_db", corners)
    at_mhz = bench_figure(run.figures, "filter_stopband", "stopband_mhz", corners)
    worst = {corner: (level[corner], at_mhz[corner]) for corner in corners}
    plots.stopband(
        _responses(run, "filter_stopband", corners), worst, row.maximum, STOPBAND_BAND, path
    )
    return _image(
        path.name, "filter_stopband magnitude to 1 GHz",
        f"Magnitude of the whole filter from 40 kHz to 1 GHz, with the row {row.name} "
        f"(at most {_number(row.maximum)} dB from 40 MHz to 1 GHz) drawn over its band "
        "(filter_stopband). " + run.note,
    )


def plot_filter_psrr(leaves, macro, corners):
    run, _ = source_of("filter_psrr", leaves, macro)
    curves = {
        corner: _two_curves(run, "filter_psrr", corner, "frequency, PSRR+, frequency, PSRR-")
        for corner in corners
    }
    path = _plot_path("filter_psrr")
    plots.supply_rejection(curves, path)
    return _image(
        path.name, "filter_psrr to 200 MHz",
        "Gain from vdd (PSRR+) and from the vss pin (PSRR-) to the filter output, with the "
        "input and the 2 pF load referred to the test bench's ground (filter_psrr). "
        + run.note,
    )


def plot_opamp_ol(leaves, macro, corners):
    run, _ = source_of("opamp_ol", leaves, macro)
    curves = {
        corner: _two_curves(run, "opamp_ol", corner, "frequency, gain, frequency, phase")
        for corner in corners
    }
    gain_at_dc = bench_figure(run.figures, "opamp_ol", "gain_db", corners)
    unity = bench_figure(run.figures, "opamp_ol", "ugf_mhz", corners)
    path = _plot_path("opamp_ol")
    plots.opamp_ol(curves, gain_at_dc, unity, path)
    return _image(
        path.name, "opamp_ol gain and phase",
        "Open-loop gain and phase of the op-amp between its input pins, with 2 pF load "
        "(opamp_ol). The right-hand panels show the doublet of Rb in the Miller branch. "
        "The peak is given against the DC gain. " + run.note,
    )


def plot_filter_loop(leaves, macro, corners):
    run, _ = source_of("filter_loop", leaves, macro)
    curves = {
        corner: _two_curves(run, "filter_loop", corner, "frequency, gain, frequency, phase")
        for corner in corners
    }
    path = _plot_path("filter_loop")
    plots.filter_loop(curves, bench_figure(run.figures, "filter_loop", "pm_deg", corners), path)
    return _image(
        path.name, "filter_loop gain and phase",
        "Gain and phase of the follower loop, broken at the op-amp output with the network "
        "and 2 pF load in place (filter_loop). " + run.note,
    )


def plot_filter_step(leaves, macro, corners):
    run, _ = source_of(STEP_BENCH, leaves, macro)
    records = {}
    for corner in corners:
        data = _wrdata(run, STEP_BENCH, corner, 2, "time, value")
        records[corner] = (data[:, 0], data[:, 1])
    path = _plot_path("filter_step")
    plots.filter_step(records, path)
    return _image(
        path.name, "filter_step response",
        f"Output of the whole filter around the input step ({STEP_BENCH}), and its distance from "
        "the final value at the end of the record, scaled to show the overshoot. " + run.note,
    )


def plot_filter_thd(leaves, macro, corners):
    run, _ = source_of("filter_thd", leaves, macro)
    thd = bench_figure(run.figures, "filter_thd", "thd_db", corners)
    corner = worst_corner(thd, higher_is_worse=True)
    data = _wrdata(run, "filter_thd", corner, 2, "time, value")
    path = _plot_path("filter_thd")
    periods, _ = plots.filter_thd(data[:, 0], data[:, 1], THD_FUNDAMENTAL, corner, path)
    return _image(
        path.name, "filter_thd spectrum",
        f"Spectrum of the output with a 0.3 Vpp 200 kHz tone about 0.95 V at {corner}, the "
        f"corner with the highest THD, over {periods} whole periods with no window. The "
        "harmonics are marked with their order. " + run.note,
    )


def plot_f3db_corners(leaves, macro, corners):
    run, _ = source_of("filter_ac", leaves, macro)
    locked = bench_figure(run.figures, "filter_ac", "f3db_mhz", corners)
    crossings = read_crossings()
    row = leaves.specification.row("f3db")
    path = _plot_path("f3db_corners")
    groups = [
        (f"{run.source}, make datasheet", "o", locked),
        ("extracted leaves, make crossings", "s", crossings),
    ]
    plots.f3db_corners(groups, (row.minimum, row.maximum), path)
    return _image(
        path.name, "-3 dB frequency over corners",
        f"Untrimmed -3 dB frequency with the {_number(row.minimum)} to {_number(row.maximum)} MHz "
        f"window shaded. The {len(locked)} locked corners are on the {run.source} from `make "
        f"datasheet`, the {len(crossings)} crossing corners on the extracted leaves from `make "
        "crossings` (runs/crossings.txt), which sets the passives against the transistors and "
        "the supply against the temperature.",
    )


def layout_image():
    images = []
    for cell, caption in LAYOUTS.items():
        path = DOC / f"{cell}_layout.png"
        if not path.is_file():
            raise ValueError(f"{path}: missing, run make layout-png")
        images.append(_image(path.name, f"{cell} layout",
                             f"{caption} Drawn by layout/{cell}.py, rendered by `make layout-png`."))
    return "\n\n".join(images)


def run_list(leaves, macro):
    lines = []
    for run in (macro, leaves):
        lines.append([run.source, str(run.config.relative_to(ROOT)), run.place + "/sim.log"])
    lines.append(["model", f"bench {MODEL_BENCH} of {CONFIG.relative_to(ROOT)}",
                  leaves.place + "/sim.log"])
    return _table(["Source", "Configuration", "Log"], lines)

# Document

def fill_template(template, values):
    """Replace every {{name}} of the template, and refuse unknown or unused names."""
    used = set(_PLACEHOLDER.findall(template))
    unknown = used - set(values)
    if unknown:
        raise ValueError(f"the template has placeholders with no value: {sorted(unknown)}")
    unused = set(values) - used
    if unused:
        raise ValueError(f"the template lacks placeholders for: {sorted(unused)}")
    return _PLACEHOLDER.sub(lambda match: values[match[1]].strip(), template)


def _read_text(path):
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    return path.read_text(encoding="utf-8")


def build(folder):
    leaves, macro = read_runs(folder)
    corners = leaves.specification.corners
    sections = {
        "corners": corner_table(leaves.specification),
        "runs": run_list(leaves, macro),
        "spec_table": spec_table(
            leaves, macro, project=False, crossings=read_crossing_record(leaves.specification)
        ),
        "project_table": spec_table(leaves, macro, project=True),
        "parameters": figure_table(PARAMETERS, leaves, macro),
        "overload": figure_table(OVERLOAD, leaves, macro, first="Recovery"),
        "power_down": figure_table(POWER_DOWN, leaves, macro, first="Power-down"),
        "schematic": schematic_table(folder, leaves, macro),
        "finite_gain": finite_gain_text(leaves),
        "load": load_table(corners),
        "blocker": blocker_table(leaves),
        "characterisation": characterisation_table(leaves, macro),
        "original": original_table(leaves, macro),
        "plot_filter_ac": plot_filter_ac(leaves, macro, corners),
        "plot_stopband": plot_stopband(leaves, macro, corners),
        "plot_filter_psrr": plot_filter_psrr(leaves, macro, corners),
        "plot_opamp_ol": plot_opamp_ol(leaves, macro, corners),
        "plot_filter_loop": plot_filter_loop(leaves, macro, corners),
        "plot_filter_step": plot_filter_step(leaves, macro, corners),
        "plot_filter_thd": plot_filter_thd(leaves, macro, corners),
        "plot_f3db_corners": plot_f3db_corners(leaves, macro, corners),
        "layout": layout_image(),
        "changes": _read_text(CHANGES),
    }
    document = fill_template(_read_text(TEMPLATE), sections)
    OUTPUT.write_text(document.rstrip() + "\n", encoding="utf-8")
    return OUTPUT


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sakbb.datasheet",
        description="Write doc/datasheet.md and its plots from the folder of make datasheet's runs.",
    )
    parser.add_argument("run", nargs="?", type=Path, metavar="RUN_FOLDER",
                        help=f"holds {LEAVES}/ ({CONFIG.name}) and {MACRO}/ ({TOP_CONFIG.name})")
    parser.add_argument("--benches", choices=(LEAVES, MACRO, SCHEMATIC),
                        help="print the benches of that run's configuration and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.benches == SCHEMATIC:
            print(" ".join(schematic_benches()))
            return 0
        if arguments.benches:
            config = CONFIG if arguments.benches == LEAVES else TOP_CONFIG
            print(" ".join(read_specification(config).benches))
            return 0
        if arguments.run is None:
            parser.error("RUN_FOLDER is needed")
        if not arguments.run.is_dir():
            raise ValueError(f"{arguments.run}: no such run folder")
        path = build(arguments.run)
    except (OSError, ValueError) as error:
        print(f"sakbb.datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
