"""Datasheet of sakbb (doc/datasheet.md and its plots) from a signoff sim run at three corners."""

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

from sakbb.measure import f3db_hz, read_wrdata, thd_db

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sakbb.toml"
DOC = ROOT / "doc"
TEMPLATE = DOC / "datasheet_template.md"
CHANGES = DOC / "datasheet_changes.md"
OUTPUT = DOC / "datasheet.md"
LAYOUTS = {
    "sakbb_ota": "The op-amp core, with the Miller plates and Cg over the device rows.",
    "sakbb_bias": "The bias generator, eleven pieces of the reference above the diode and its dummies.",
    "sakbb_sk": "The network, R1 and R2 side by side between the pole's plate and C2, and C1's two units above.",
}
CROSSINGS = ROOT / "runs" / "crossings.txt"

MODEL_BENCH = "model"
STEP_BENCH = "filter_step"
THD_FUNDAMENTAL = 200e3
THD_HARMONICS = 9

RUN_NOTE = (
    "From `make datasheet` (signoff sim at the three corners on the extracted leaves, "
    "log in build/datasheet/sim.log)."
)

# 640 x 400 px
FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
_BENCH_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?: (?P<qualifier>[^:]+))?: (?P<body>.*)")
_FIGURE = re.compile(rf"(?P<name>\w+)=(?P<value>{_NUMBER})")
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


def group_delay(frequency, response):
    """Return the group delay in seconds, -d(phase)/d(omega), of a complex response.

    frequency (Hz) must be positive and increasing, and dense enough that the phase
    moves by less than half a turn from one point to the next.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.ndim != 1:
        raise ValueError("frequency and response must be one-dimensional")
    if frequency.size != response.size:
        raise ValueError(
            f"frequency has {frequency.size} points and response has {response.size}"
        )
    if frequency.size < 3:
        raise ValueError(f"sweep too short: {frequency.size} points, at least 3 needed")
    if not np.isfinite(frequency).all() or not np.isfinite(response).all():
        raise ValueError("frequency and response must be finite")
    if (frequency <= 0.0).any() or (np.diff(frequency) <= 0.0).any():
        raise ValueError("frequency must be positive and strictly increasing")
    if (response == 0.0).any():
        index = int(np.argmax(response == 0.0))
        raise ValueError(f"response is zero at {frequency[index]:.6g} Hz, so it has no phase")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2.0 * math.pi * frequency, edge_order=2)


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


def row_source(row, specification):
    if row.bench == MODEL_BENCH:
        return "model"
    if row.bench in specification.benches:
        return "extracted leaves"
    raise ValueError(
        f"row {row.name} reads bench {row.bench}, which is neither in {CONFIG.name} nor the model"
    )


# Run outputs

@dataclass
class Figure:
    text: str
    value: float | None


def parse_sim_log(text, corners=None, source="sim.log"):
    """Return the figures of a signoff sim log as {bench: {(corner, qualifier): {name: Figure}}}.

    With corners None, any corner name is taken, as in the records under runs/.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith(("row ", "Not a sign-off.", "#")):
            continue
        match = _BENCH_LINE.fullmatch(line)
        if not match or (corners is not None and match["corner"] not in corners):
            raise ValueError(f"{source}, line {number}: not a bench's figures: {line!r}")
        bench, corner, qualifier = match["bench"], match["corner"], match["qualifier"] or ""
        values = {}
        for item in match["body"].split(", "):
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
        place = (corner, qualifier)
        if place in figures.setdefault(bench, {}):
            raise ValueError(f"{source}, line {number}: a second line for {bench} at {corner}")
        figures[bench][place] = values
    return figures


def read_sim_log(run, specification):
    path = run / "sim.log"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    figures = parse_sim_log(path.read_text(encoding="utf-8"), specification.corners, str(path))
    for bench in figures:
        if bench not in specification.benches:
            raise ValueError(f"{path}: bench {bench} is not in {CONFIG.name}")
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


def read_crossings(path=CROSSINGS):
    """Return {corner: f3db_mhz} of the filter_ac lines in the crossings record."""
    if not path.is_file():
        raise ValueError(f"{path}: missing, run make crossings")
    figures = parse_sim_log(path.read_text(encoding="utf-8"), source=str(path))
    if "filter_ac" not in figures:
        raise ValueError(f"{path}: no filter_ac lines")
    result = {}
    for (corner, qualifier), printed in figures["filter_ac"].items():
        figure = printed.get("f3db_mhz")
        if qualifier or figure is None or figure.value is None:
            raise ValueError(f"{path}: filter_ac at {corner} {qualifier} has no plain f3db_mhz")
        result[corner] = figure.value
    return result


def _wrdata(run, bench, corner, columns, layout):
    path = run / "spec" / bench / corner / f"{bench}.txt"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    return read_wrdata(path, columns, layout)


def _gain_phase(run, bench, corner):
    data = _wrdata(run, bench, corner, 4, "frequency, gain, frequency, phase")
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


def spec_table(specification, values, project):
    corners = specification.corners
    lines = []
    for row in specification.rows:
        if row.project != project:
            continue
        label = f"{row.name} ({row.unit})" if row.unit else row.name
        if row.sampling:
            label += f", {row.sampling}"
        if row.stretch:
            label += ", stretch"
        if row.corners != corners:
            label += ", " + " and ".join(row.corners) + " only"
        source = row_source(row, specification)
        figures = values.get(row.name, {})
        missing = [corner for corner in row.corners if corner not in figures]
        if missing:
            raise ValueError(
                f"spec/values.csv has no figure of row {row.name} at {', '.join(missing)}"
            )
        judged = {corner: figures[corner] for corner in row.corners}
        corner, margin = worst_margin(judged, row.minimum, row.maximum)
        cells = [_number(figures[corner_name]) if corner_name in row.corners else ""
                 for corner_name in corners]
        lines.append([label, _limit_text(row), *cells, source, f"{_number(margin, 3)} at {corner}"])
    if not lines:
        raise ValueError("no rows for the table")
    return _table(["Row", "Limit", *corners, "Source", "Margin"], lines)


def characterisation_table(figures, specification):
    corners = specification.corners
    lines = []
    for bench in specification.benches:
        places = figures[bench]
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
            lines.append([bench, label, *cells])
    return _table(["Bench", "Figure", *corners], lines)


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


def parameter_table(figures, specification):
    corners = specification.corners
    lines = []
    for label, bench, name, qualifier, unit in PARAMETERS:
        if bench not in figures:
            raise ValueError(f"sim.log has no figures of {bench} for the parameter table")
        cells = []
        for corner in corners:
            figure = figures[bench].get((corner, qualifier), {}).get(name)
            if figure is None:
                raise ValueError(f"sim.log has no {bench} {name} at {corner}")
            cells.append(figure.text)
        lines.append([f"{label} ({unit})", *cells, bench])
    return _table(["Parameter", *corners, "Bench"], lines)


def original_table(figures):
    lines = []
    for label, original, bench, name, conditions in ORIGINAL:
        try:
            figure = figures[bench][("tt", "")][name]
        except KeyError as error:
            raise ValueError(f"sim.log has no {bench} {name} at tt") from error
        lines.append([label, original, f"{figure.text} {conditions}"])
    return _table(["Parameter", "Bipolar original", "sakbb at tt"], lines)


# Plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "lines.linewidth": 1.0})
    return pyplot


def _save(pyplot, figure, name):
    path = DOC / f"datasheet_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    return path.name


def _image(name, title, caption):
    return f"![{title}]({name})\n\n{caption}"


def _corner_colours(corners):
    palette = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]
    return {corner: palette[index % len(palette)] for index, corner in enumerate(corners)}


def plot_filter_ac(run, corners):
    pyplot = _pyplot()
    colours = _corner_colours(corners)
    figure, (magnitude_axes, delay_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for corner in corners:
        data = _wrdata(run, "filter_ac", corner, 3, "frequency, real, imaginary")
        frequency = data[:, 0]
        response = data[:, 1] + 1j * data[:, 2]
        corner_hz = f3db_hz(frequency, response)
        label = f"{corner}, -3 dB at {corner_hz / 1e6:.3f} MHz"
        magnitude = 20 * np.log10(np.abs(response))
        delay = group_delay(frequency, response) * 1e9
        magnitude_axes.semilogx(frequency, magnitude, color=colours[corner], label=label)
        delay_axes.semilogx(frequency, delay, color=colours[corner])
    magnitude_axes.set_ylabel("magnitude (dB)")
    magnitude_axes.set_ylim(-60, 5)
    magnitude_axes.legend(loc="lower left")
    delay_axes.set_ylabel("group delay (ns)")
    delay_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, delay_axes):
        axes.grid(True, alpha=0.3)
    name = _save(pyplot, figure, "filter_ac")
    return _image(
        name, "filter_ac magnitude and group delay",
        "Magnitude and group delay of the whole filter from the 1 kOhm source to out, with "
        "2 pF load (filter_ac). " + RUN_NOTE,
    )


def plot_opamp_ol(run, corners, figures):
    pyplot = _pyplot()
    colours = _corner_colours(corners)
    gain_at_dc = bench_figure(figures, "opamp_ol", "gain_db", corners)
    unity = bench_figure(figures, "opamp_ol", "ugf_mhz", corners)
    figure, axes = pyplot.subplots(2, 2, sharex="col", figsize=FIGURE_SIZE)
    for corner in corners:
        frequency, gain, phase = _gain_phase(run, "opamp_ol", corner)
        colour = colours[corner]
        axes[0, 0].semilogx(
            frequency, gain, color=colour, label=f"{corner}, UGF {unity[corner]:.1f} MHz"
        )
        axes[1, 0].semilogx(frequency, phase, color=colour)
        window = (frequency >= 1e3) & (frequency <= 1e6)
        peak = int(np.argmax(np.where(window, gain, -np.inf)))
        rise = gain[peak] - gain_at_dc[corner]
        label = f"{corner}, peak +{rise:.1f} dB at {frequency[peak] / 1e3:.0f} kHz"
        axes[0, 1].semilogx(frequency[window], gain[window], color=colour, label=label)
        axes[1, 1].semilogx(frequency[window], phase[window], color=colour)
    axes[0, 0].set_title("1 Hz to 10 GHz")
    axes[0, 1].set_title("1 kHz to 1 MHz, Miller branch doublet")
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    for column in (0, 1):
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(loc="lower left", fontsize=6)
    for each in axes.flat:
        each.grid(True, alpha=0.3)
    name = _save(pyplot, figure, "opamp_ol")
    return _image(
        name, "opamp_ol gain and phase",
        "Open-loop gain and phase of the op-amp between its input pins, with 2 pF load "
        "(opamp_ol). The right-hand panels show the doublet of Rb in the Miller branch. "
        "The peak is given against the DC gain. " + RUN_NOTE,
    )


def plot_filter_loop(run, corners, figures):
    pyplot = _pyplot()
    colours = _corner_colours(corners)
    margin = bench_figure(figures, "filter_loop", "pm_deg", corners)
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for corner in corners:
        frequency, gain, phase = _gain_phase(run, "filter_loop", corner)
        label = f"{corner}, PM {margin[corner]:.1f} deg"
        gain_axes.semilogx(frequency, gain, color=colours[corner], label=label)
        phase_axes.semilogx(frequency, phase, color=colours[corner])
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(loc="lower left")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.3)
    name = _save(pyplot, figure, "filter_loop")
    return _image(
        name, "filter_loop gain and phase",
        "Gain and phase of the follower loop, broken at the op-amp output with the network "
        "and 2 pF load in place (filter_loop). " + RUN_NOTE,
    )


def plot_filter_step(run, corners, specification):
    if STEP_BENCH not in specification.benches:
        raise ValueError(f"{STEP_BENCH} is not a bench of {CONFIG.name}")
    records = {}
    for corner in corners:
        data = _wrdata(run, STEP_BENCH, corner, 2, "time, value")
        time, value = data[:, 0], data[:, 1]
        step = value[-1] - value[0]
        if abs(step) < 1e-6:
            raise ValueError(f"{STEP_BENCH}.txt at {corner}: the output holds no step")
        progress = (value - value[0]) / step
        halfway = time[int(np.argmax(progress >= 0.5))]
        arrival = time[int(np.argmax(progress >= 1.0))]
        records[corner] = (time, value, halfway, arrival)

    # The record runs for tens of microseconds after the edge, so only the edge is shown.
    start = min(record[2] for record in records.values()) - 0.5e-6
    end = max(record[2] for record in records.values()) + 2.5e-6
    pyplot = _pyplot()
    colours = _corner_colours(corners)
    figure, (value_axes, error_axes) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    largest = 0.0
    for corner, (time, value, halfway, arrival) in records.items():
        shown = (time >= start) & (time <= end)
        error = (value - value[-1]) * 1e3
        largest = max(largest, float(np.max(np.abs(error[time >= arrival]))))
        value_axes.plot(time[shown] * 1e6, value[shown], color=colours[corner], label=corner)
        error_axes.plot(time[shown] * 1e6, error[shown], color=colours[corner])
    error_axes.set_ylim(-1.5 * largest, 1.5 * largest)
    value_axes.set_ylabel("v(out) (V)")
    value_axes.legend(loc="lower right")
    error_axes.set_ylabel("v(out) - final (mV)")
    error_axes.set_xlabel("time (us)")
    for axes in (value_axes, error_axes):
        axes.grid(True, alpha=0.3)
    name = _save(pyplot, figure, "filter_step")
    return _image(
        name, "filter_step response",
        f"Output of the whole filter around the input step ({STEP_BENCH}), and its distance from "
        "the final value at the end of the record, scaled to show the overshoot. " + RUN_NOTE,
    )


def thd_spectrum(time, value, fundamental_hz):
    """Return the spectrum of a tone's record cut to whole periods of the tone.

    The result is the frequencies (Hz), the levels (dBc), the number of periods and
    the THD (dB) from sakbb.measure.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    periods = math.floor((time[-1] - time[0]) * fundamental_hz * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"the record is shorter than one period of {fundamental_hz:g} Hz")
    end = time[0] + periods / fundamental_hz
    keep = time <= end + 0.01 * (time[1] - time[0])
    time, value = time[keep], value[keep]
    distortion = thd_db(time, value, fundamental_hz, THD_HARMONICS)

    # The last sample repeats the first one period of the record later.
    record = value[:-1] - value[:-1].mean()
    spectrum = np.abs(np.fft.rfft(record))
    step = (time[-1] - time[0]) / (time.size - 1)
    frequency = np.fft.rfftfreq(record.size, step)
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[periods])
    return frequency, level, periods, distortion


def plot_filter_thd(run, corners, figures):
    thd = bench_figure(figures, "filter_thd", "thd_db", corners)
    corner = worst_corner(thd, higher_is_worse=True)
    data = _wrdata(run, "filter_thd", corner, 2, "time, value")
    frequency, level, periods, distortion = thd_spectrum(data[:, 0], data[:, 1], THD_FUNDAMENTAL)

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    shown = frequency <= (THD_HARMONICS + 1) * THD_FUNDAMENTAL
    floor = -160
    axes.vlines(frequency[shown] / 1e6, floor, np.maximum(level[shown], floor), color="tab:blue")
    for order in range(2, THD_HARMONICS + 1):
        index = order * periods
        axes.plot(frequency[index] / 1e6, level[index], "v", color="tab:red", markersize=4)
        axes.annotate(
            f"{order}", (frequency[index] / 1e6, level[index]),
            textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7,
        )
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"filter_thd at {corner}, THD {distortion:.1f} dB")
    axes.grid(True, alpha=0.3)
    name = _save(pyplot, figure, "filter_thd")
    return _image(
        name, "filter_thd spectrum",
        f"Spectrum of the output with a 0.3 Vpp 200 kHz tone about 0.95 V at {corner}, the "
        f"corner with the highest THD, over {periods} whole periods with no window. The "
        "harmonics are marked with their order. " + RUN_NOTE,
    )


def plot_f3db_corners(corners, figures, specification):
    locked = bench_figure(figures, "filter_ac", "f3db_mhz", corners)
    crossings = read_crossings()
    row = specification.row("f3db")

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    names = list(locked) + list(crossings)
    values = list(locked.values()) + list(crossings.values())
    positions = list(range(len(names)))
    axes.axvspan(row.minimum, row.maximum, color="tab:green", alpha=0.12, zorder=0)
    for limit in (row.minimum, row.maximum):
        axes.axvline(limit, color="tab:green", linewidth=1.0, zorder=1)
    axes.plot(list(locked.values()), positions[:len(locked)], "o", color="tab:blue",
              label="make datasheet")
    axes.plot(list(crossings.values()), positions[len(locked):], "s", color="tab:orange",
              label="make crossings")
    for position, value in zip(positions, values):
        axes.annotate(f"{value:.3f}", (value, position), textcoords="offset points",
                      xytext=(6, -3), fontsize=7)
    axes.set_yticks(positions, names)
    axes.invert_yaxis()
    span = max(values + [row.maximum]) - min(values + [row.minimum])
    left = min(values + [row.minimum]) - 0.1 * span
    axes.set_xlim(left, max(values + [row.maximum]) + 0.2 * span)
    axes.set_xlabel("-3 dB frequency (MHz)")
    axes.legend(loc="lower right")
    axes.grid(True, axis="x", alpha=0.3)
    name = _save(pyplot, figure, "f3db_corners")
    return _image(
        name, "-3 dB frequency over corners",
        f"Untrimmed -3 dB frequency with the {_number(row.minimum)} to {_number(row.maximum)} MHz "
        f"window shaded. The {len(locked)} locked corners are from `make datasheet`, the "
        f"{len(crossings)} crossing corners from `make crossings` (runs/crossings.txt), which "
        "sets the passives against the transistors and the supply against the temperature.",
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


def build(run):
    specification = read_specification(CONFIG)
    corners = specification.corners
    figures = read_sim_log(run, specification)
    values = read_values(run, specification)
    sections = {
        "corners": corner_table(specification),
        "spec_table": spec_table(specification, values, project=False),
        "project_table": spec_table(specification, values, project=True),
        "run_note": RUN_NOTE,
        "parameters": parameter_table(figures, specification),
        "characterisation": characterisation_table(figures, specification),
        "original": original_table(figures),
        "plot_filter_ac": plot_filter_ac(run, corners),
        "plot_opamp_ol": plot_opamp_ol(run, corners, figures),
        "plot_filter_loop": plot_filter_loop(run, corners, figures),
        "plot_filter_step": plot_filter_step(run, corners, specification),
        "plot_filter_thd": plot_filter_thd(run, corners, figures),
        "plot_f3db_corners": plot_f3db_corners(corners, figures, specification),
        "layout": layout_image(),
        "changes": _read_text(CHANGES),
    }
    document = fill_template(_read_text(TEMPLATE), sections)
    OUTPUT.write_text(document.rstrip() + "\n", encoding="utf-8")
    return OUTPUT


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sakbb.datasheet",
        description="Write doc/datasheet.md and its plots from the folder of a signoff sim run.",
    )
    parser.add_argument("run", nargs="?", type=Path, metavar="RUN_FOLDER")
    parser.add_argument("--benches", action="store_true",
                        help=f"print the benches of {CONFIG.name} and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.benches:
            print(" ".join(read_specification(CONFIG).benches))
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
