import math

import numpy as np
import pytest

from sakbb.datasheet import (
    Figure,
    Row,
    Specification,
    fill_template,
    limit_margin,
    load_table,
    margin_text,
    parse_sim_log,
    read_command_log,
    read_crossing_record,
    worst_corner,
    worst_margin,
)
from sakbb.plots import group_delay

CORNERS = ["tt", "ss_cold", "ff_hot"]


def reversed_mapping(mapping):
    return dict(reversed(list(mapping.items())))


# Group delay

def test_group_delay_of_a_pure_delay():
    delay = 50e-9
    frequency = np.logspace(3, 7, 401)
    response = 0.7 * np.exp(-2j * math.pi * frequency * delay)
    assert np.allclose(group_delay(frequency, response), delay, rtol=1e-9, atol=0)


def test_group_delay_of_a_first_order_low_pass():
    corner = 1e6
    tau = 1.0 / (2 * math.pi * corner)
    frequency = np.logspace(3, 8, 2001)
    omega = 2 * math.pi * frequency
    response = 1.0 / (1.0 + 1j * omega * tau)
    expected = tau / (1.0 + (omega * tau) ** 2)
    assert np.allclose(group_delay(frequency, response), expected, rtol=1e-3, atol=0)
    at_corner = np.argmin(np.abs(frequency - corner))
    assert group_delay(frequency, response)[at_corner] == pytest.approx(tau / 2, rel=1e-3)


@pytest.mark.parametrize(
    "frequency, response",
    [
        ([1e3, 2e3, 3e3], [1, 1]),
        ([1e3, 3e3, 2e3], [1, 1, 1]),
        ([0, 1e3, 2e3], [1, 1, 1]),
        ([1e3, 2e3, 3e3], [1, 0, 1]),
        ([1e3, 2e3, 3e3], [1, math.nan, 1]),
        ([1e3, 2e3], [1, 1]),
    ],
    ids=["lengths", "not increasing", "zero frequency", "zero response", "nan", "too short"],
)
def test_group_delay_refuses_a_bad_sweep(frequency, response):
    with pytest.raises(ValueError):
        group_delay(np.array(frequency, dtype=float), np.array(response, dtype=complex))


# Margin against a limit

@pytest.mark.parametrize(
    "value, minimum, maximum, expected",
    [
        (65.0, 60, None, 5.0),
        (-57.8, None, -50, 7.8),
        (1.612, 1.6, 2.4, 0.012),
        (2.381, 1.6, 2.4, 0.019),
        (53.6, 60, None, -6.4),
        (2.5, 1.6, 2.4, -0.1),
    ],
)
def test_limit_margin(value, minimum, maximum, expected):
    assert limit_margin(value, minimum, maximum) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize(
    "value, minimum, maximum",
    [
        (1.0, None, None),
        (math.nan, 0, None),
        ("1.0", 0, None),
        (None, 0, None),
        (True, 0, None),
        (1.0, 2, 1),
        (1.0, None, math.inf),
    ],
    ids=["no limit", "nan", "text", "none", "bool", "crossed limits", "infinite limit"],
)
def test_limit_margin_refuses_bad_input(value, minimum, maximum):
    with pytest.raises(ValueError):
        limit_margin(value, minimum, maximum)


# Worst corner

def test_worst_corner_highest_thd_in_both_orders():
    thd = {"tt": -78.66, "ss_cold": -57.82, "ff_hot": -78.1}
    assert worst_corner(thd, higher_is_worse=True) == "ss_cold"
    assert worst_corner(reversed_mapping(thd), higher_is_worse=True) == "ss_cold"


def test_worst_corner_lowest_gain_in_both_orders():
    gain = {"tt": 65.03, "ss_cold": 64.48, "ff_hot": 63.85}
    assert worst_corner(gain, higher_is_worse=False) == "ff_hot"
    assert worst_corner(reversed_mapping(gain), higher_is_worse=False) == "ff_hot"


@pytest.mark.parametrize(
    "figures",
    [{}, {"tt": math.nan}, {"tt": 1.0, "ss_cold": "2.0"}, {"tt": None}],
    ids=["empty", "nan", "text", "none"],
)
def test_worst_corner_refuses_bad_figures(figures):
    with pytest.raises(ValueError):
        worst_corner(figures, higher_is_worse=True)


def test_worst_margin_of_a_window_in_both_orders():
    f3db = {"tt": 1.932, "ss_cold": 1.612, "ff_hot": 2.381}
    for figures in (f3db, reversed_mapping(f3db)):
        corner, margin = worst_margin(figures, minimum=1.6, maximum=2.4)
        assert corner == "ss_cold"
        assert margin == pytest.approx(0.012, abs=1e-12)


def test_worst_margin_of_a_maximum_in_both_orders():
    power = {"tt": 0.851, "ss_cold": 0.581, "ff_hot": 1.211}
    for figures in (power, reversed_mapping(power)):
        assert worst_margin(figures, maximum=1.6) == ("ff_hot", pytest.approx(0.389))


# Log and template

LOG = """\
filter_ac tt: c1_pf=2.6136, f3db_mhz=1.932
opamp_offset tt mismatch: vos_mv=-2.3734..3.1634(sigma 1.39)
opamp_slew tt: sr_rise_vus=71.34, sr_vus=49.511..71.34
row f3db, met on the schematic: 1.932 MHz (at least 1.6, at most 2.4) at tt
Not a sign-off. Schematic of sakbb_sk, sakbb_bias; runs in build/datasheet/spec
"""


def test_parse_sim_log():
    figures = parse_sim_log(LOG, CORNERS)
    assert figures["filter_ac"][("tt", "")]["f3db_mhz"].value == 1.932
    assert figures["opamp_offset"][("tt", "mismatch")]["vos_mv"].value == 1.39
    assert figures["opamp_slew"][("tt", "")]["sr_vus"].value is None
    assert set(figures) == {"filter_ac", "opamp_offset", "opamp_slew"}


@pytest.mark.parametrize(
    "line",
    [
        "filter_ac tt: ngspice: Error: no such vector",
        "filter_ac tt: f3db_mhz=1.9x",
        "filter_ac tt: f3db_mhz=nan",
        "filter_ac typical: f3db_mhz=1.932",
        "filter_ac tt f3db_mhz=1.932",
        "Error: something went wrong",
        "filter_ac tt: c1_pf=2.6136\nfilter_ac tt: c1_pf=2.6136",
    ],
    ids=["failed run", "garbled number", "nan", "unknown corner", "no colon", "stray", "twice"],
)
def test_parse_sim_log_refuses_a_bad_line(line):
    with pytest.raises(ValueError):
        parse_sim_log(line + "\n", CORNERS)


def test_fill_template():
    assert fill_template("a {{x}} b {{y}}", {"x": "1", "y": "2\n"}) == "a 1 b 2"
    with pytest.raises(ValueError):
        fill_template("a {{x}} b {{z}}", {"x": "1"})
    with pytest.raises(ValueError):
        fill_template("a {{x}}", {"x": "1", "y": "2"})


# Records under runs/

LOAD_RECORD = """\
# Generated by 'make load'
filter_loop tt load=0.5p: crossover_mhz=91.491, pm_deg=85.807
filter_loop tt load=10p: crossover_mhz=52.413, pm_deg=45.022
filter_loop ss_cold load=0.5p: crossover_mhz=91.421, pm_deg=90.116
filter_loop ss_cold load=10p: crossover_mhz=50.163, pm_deg=49.996
"""


def test_load_table_puts_a_line_to_each_load(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text(LOAD_RECORD)
    lines = load_table(["tt", "ss_cold"], path).splitlines()
    assert lines[0] == "| Load (pF) | tt (deg) | ss_cold (deg) |"
    assert lines[2] == "| 0.5 | 85.8 | 90.1 |"
    assert lines[3] == "| 10 | 45 | 50 |"


@pytest.mark.parametrize(
    "record",
    [
        "",
        LOAD_RECORD.replace("load=10p", "load=10"),
        LOAD_RECORD.replace("pm_deg=49.996", "gm_db=17.7"),
        LOAD_RECORD.replace("filter_loop ss_cold load=10p", "filter_ac ss_cold"),
    ],
    ids=["empty", "no unit", "missing margin", "other bench"],
)
def test_load_table_refuses_a_short_record(tmp_path, record):
    path = tmp_path / "load.txt"
    path.write_text(record)
    with pytest.raises(ValueError):
        load_table(["tt", "ss_cold", "ff_hot"][:2], path)


def test_load_table_needs_the_record(tmp_path):
    with pytest.raises(ValueError, match="make load"):
        load_table(["tt"], tmp_path / "load.txt")


# A long line cut short by signoff sim

CUT_LOG = "model tt: f3db_mhz=1.9327, model_f3db_mhz=1.9277 and 2 more\n"
WHOLE = {"f3db_mhz": 1.93267, "model_f3db_mhz": 1.9277, "hd4_db": -106.3, "hd5_db": -113.7}


def whole_set(bench, corner, qualifier):
    assert (bench, corner, qualifier) == ("model", "tt", "")
    return {name: Figure(str(value), value) for name, value in WHOLE.items()}


def test_parse_sim_log_takes_a_cut_line_from_the_bench_log():
    figures = parse_sim_log(CUT_LOG, CORNERS, complete=whole_set)
    assert {name: figure.value for name, figure in figures["model"][("tt", "")].items()} == WHOLE


def test_parse_sim_log_refuses_a_cut_line_without_the_bench_log():
    with pytest.raises(ValueError, match="cut short"):
        parse_sim_log(CUT_LOG, CORNERS)


@pytest.mark.parametrize(
    "line",
    [
        CUT_LOG.replace("and 2 more", "and 3 more"),
        CUT_LOG.replace("model_f3db_mhz", "other_mhz"),
    ],
    ids=["count", "name"],
)
def test_parse_sim_log_refuses_a_bench_log_that_does_not_match(line):
    with pytest.raises(ValueError, match="own log"):
        parse_sim_log(line, CORNERS, complete=whole_set)


def test_read_command_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("starting\nf3db_mhz = 1.93267\nhd5_db = -113.7\n")
    assert {name: figure.value for name, figure in read_command_log(path).items()} == {
        "f3db_mhz": 1.93267, "hd5_db": -113.7,
    }
    path.write_text("f3db_mhz = 1.93267\nf3db_mhz = 1.9\n")
    with pytest.raises(ValueError, match="twice"):
        read_command_log(path)
    path.write_text("sakbb.model_bench: error: ngspice exited with 1\n")
    with pytest.raises(ValueError, match="no figures"):
        read_command_log(path)


# Misses at the crossings

LOCKED = [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"},
]

CROSSING_CORNERS = """
[[corner]]
name = "ss_1v62_m40_rclow"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_1v62_85_rchigh"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_1v98_m40_rclow"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
"""

CROSSING_RECORD = """# Generated by 'make crossings'
filter_ac ss_1v62_m40_rclow: f3db_mhz=2.6757
filter_ac ss_1v62_85_rchigh: f3db_mhz=1.533
filter_ac ff_1v98_m40_rclow: f3db_mhz=2.3
opamp_ol ss_1v62_85_rchigh: gain_db=64.077
"""


def f3db_row():
    return Row("f3db", "filter_ac", "f3db_mhz", "MHz", 1.6, 2.4, CORNERS, False, False, "")


def crossings(tmp_path, record=CROSSING_RECORD):
    (tmp_path / "crossings.toml").write_text(CROSSING_CORNERS)
    (tmp_path / "crossings.txt").write_text(record)
    specification = Specification(CORNERS, LOCKED, ["filter_ac"])
    return read_crossing_record(
        specification, tmp_path / "crossings.txt", tmp_path / "crossings.toml"
    )


def test_crossings_pair_the_passives_as_the_locked_corners(tmp_path):
    assert crossings(tmp_path).paired == {
        "ss_1v62_85_rchigh": "ss, 1.62 V, 85 C",
        "ff_1v98_m40_rclow": "ff, 1.98 V, -40 C",
    }


def test_crossings_miss_only_at_paired_corners(tmp_path):
    [(margin, corner)] = crossings(tmp_path).misses(f3db_row())
    assert margin == pytest.approx(-0.067)
    assert corner == "ss, 1.62 V, 85 C"


def test_crossings_find_no_miss_for_a_row_they_do_not_run(tmp_path):
    row = Row("thd", "filter_thd", "thd_db", "dB", None, -50, CORNERS, False, False, "")
    assert crossings(tmp_path).misses(row) == []


@pytest.mark.parametrize(
    "record",
    [
        CROSSING_RECORD.replace("ff_1v98_m40_rclow", "ff_1v98_m40_unknown"),
        CROSSING_RECORD.replace("ff_1v98_m40_rclow: f3db_mhz", "ff_1v98_m40_rclow: f0_mhz"),
    ],
    ids=["unknown corner", "missing figure"],
)
def test_crossings_refuse_a_bad_record(tmp_path, record):
    with pytest.raises(ValueError):
        crossings(tmp_path, record).misses(f3db_row())


def test_crossings_need_the_record(tmp_path):
    (tmp_path / "crossings.toml").write_text(CROSSING_CORNERS)
    with pytest.raises(ValueError, match="make crossings"):
        read_crossing_record(
            Specification(CORNERS, LOCKED, ["filter_ac"]),
            tmp_path / "crossings.txt", tmp_path / "crossings.toml",
        )


def test_margin_text_names_the_missed_crossings_first():
    assert margin_text(0.012, "ss_cold") == "0.012 at ss_cold"
    misses = [(-0.067, "ss, 1.62 V, 85 C"), (-0.1157, "ff, 1.98 V, -40 C")]
    assert margin_text(0.012, "ss_cold", misses) == (
        "-0.067 at ss, 1.62 V, 85 C and -0.116 at ff, 1.98 V, -40 C (make crossings), "
        "0.012 at ss_cold"
    )
