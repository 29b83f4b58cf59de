import math
import re
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from sakbb import model, model_bench


def test_prepare_puts_the_corner_after_the_title_and_renames_extracted_nets():
    text = model_bench.prepare("benches/model/opamp.sp", "/run/header.spice", "/run/cells.spice", True)
    lines = text.splitlines()
    assert lines[0].startswith("* model opamp")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "v(xota.x2_a)" in text and "v(xota.x2_b)" in text
    assert "xota.x2." not in text


def test_prepare_keeps_schematic_names_and_fills_the_root():
    text = model_bench.prepare("benches/model/follower.sp", "h.spice", "c.spice", False)
    assert "$ROOT" not in text
    assert f".include {model_bench.ROOT}/circuits/sakbb_opamp.sp" in text
    opamp = model_bench.prepare("benches/model/opamp.sp", "h.spice", "c.spice", False)
    assert "v(xota.x2.a)" in opamp


@pytest.mark.parametrize("value, expected", [("1.5e-04", 1.5e-4), ("-2.25", -2.25)])
def test_printed_reads_a_named_value(value, expected):
    log = f"Circuit: follower\noffset_other = 7\noffset_v = {value}\n"
    assert model_bench.printed(log, "offset_v") == expected


@pytest.mark.parametrize("log", ["nothing here\n", "offset_v = nan\n", "offset_v = oops\n"])
def test_printed_refuses_a_missing_or_garbled_value(log):
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.printed(log, "offset_v")


def test_complex_columns_splits_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1e3 1 2 1e3 3 4\n 2e3 5 6 2e3 7 8\n")
    frequency, (first, second) = model_bench.complex_columns(path, 2)
    assert np.array_equal(frequency, [1e3, 2e3])
    assert np.array_equal(first, [1 + 2j, 5 + 6j])
    assert np.array_equal(second, [3 + 4j, 7 + 8j])


def test_complex_columns_refuses_the_wrong_count(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 1e3 1 2\n")
    with pytest.raises(ValueError):
        model_bench.complex_columns(path, 2)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Rows of the model bench on a saved tt run (tests/cases/README.md)

CASE = model_bench.ROOT / "tests" / "cases" / "model_tt"
SIGNOFF = model_bench.ROOT / "signoff"


def spec_bound(figure):
    with open(SIGNOFF / "sakbb.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    (row,) = [row for row in rows if row["figure"] == f"model.{figure}"]
    return row["max"]


def typical_temperature():
    with open(SIGNOFF / "sakbb.limits.toml", "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    (corner,) = [corner for corner in corners if corner["name"] == "tt"]
    return float(corner["temp"])


@pytest.fixture(scope="module")
def saved_run():
    printed = (CASE / "printed.txt").read_text(encoding="utf-8")
    opamp, frequency, simulated = model_bench.fit_opamp(CASE, printed)
    network = model_bench.fit_network(CASE)
    return dict(
        opamp=opamp, frequency=frequency, simulated=simulated, network=network,
        transistor_noise=model_bench.printed(printed, "vn_uvrms"),
    )


def rows_of(run, opamp):
    """The three project rows' figures for opamp against the saved run."""
    return {
        "open_loop_magnitude_error_db": model_bench.open_loop_magnitude_error_db(
            opamp, run["frequency"], run["simulated"]
        ),
        "open_loop_phase_error_deg": model_bench.open_loop_phase_error_deg(
            opamp, run["frequency"], run["simulated"]
        ),
        "noise_error_pct": model_bench.noise_error_pct(
            run["network"], opamp, typical_temperature(), run["transistor_noise"]
        ),
    }


def failed_rows(run, opamp):
    return {name for name, value in rows_of(run, opamp).items() if value > spec_bound(name)}


def test_the_fitted_opamp_meets_every_row_with_room(saved_run):
    for name, value in rows_of(saved_run, saved_run["opamp"]).items():
        assert value < 0.5 * spec_bound(name), name


def test_an_ideal_opamp_fails_every_row(saved_run):
    ideal = model.ideal_opamp(saved_run["opamp"])
    assert failed_rows(saved_run, ideal) == {
        "open_loop_magnitude_error_db", "open_loop_phase_error_deg", "noise_error_pct",
    }


@pytest.mark.parametrize("change", ["gm1", "cc"])
def test_the_fitted_opamp_with_twice_its_gbw_fails_the_magnitude_row(saved_run, change):
    opamp = saved_run["opamp"]
    if change == "gm1":
        faster = replace(opamp, gm1=2.0 * opamp.gm1)
    else:
        faster = replace(opamp, ca=opamp.ca / 2.0, cb=opamp.cb / 2.0)
    assert faster.gbw == pytest.approx(2.0 * opamp.gbw, rel=1e-12, abs=0)
    assert "open_loop_magnitude_error_db" in failed_rows(saved_run, faster)


def test_a_noiseless_opamp_fails_the_noise_row(saved_run):
    opamp = saved_run["opamp"]
    quiet = replace(opamp, noise_density=np.zeros_like(opamp.noise_density))
    assert failed_rows(saved_run, quiet) == {"noise_error_pct"}


def test_the_rows_read_the_band_they_name(saved_run):
    # A 1 dB step above 50 MHz in the run must not reach the rows.
    frequency, simulated = saved_run["frequency"], saved_run["simulated"].copy()
    simulated[frequency > 50e6] *= 10.0 ** (1.0 / 20.0)
    opamp = saved_run["opamp"]
    clean = model_bench.open_loop_magnitude_error_db(opamp, frequency, saved_run["simulated"])
    assert model_bench.open_loop_magnitude_error_db(opamp, frequency, simulated) == clean
    assert model_bench.open_loop_misfit_db(opamp, frequency, simulated) > 0.9


# The Miller plates' first guess

def mim_capacitance(name):
    """A plate of circuits/sakbb_stage2.sp as signoff's kit models it at tt.

    The combined models give 2 fF/um2 on the plate grown by 0.15 um in w and l
    (sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_nom.spice), with no
    separate edge term.
    """
    text = (model_bench.ROOT / "circuits" / "sakbb_stage2.sp").read_text(encoding="utf-8")
    match = re.search(rf"^{name} .*cap_mim_m3_1 w=([\d.]+) l=([\d.]+)", text, re.MULTILINE)
    width, length = float(match.group(1)), float(match.group(2))
    return 2e-15 * (width + 0.15) * (length + 0.15)


def test_the_miller_plates_come_out_at_their_drawn_values(saved_run):
    # The layout splits each plate in four units and wires them, which adds
    # about 1.6 % to Cb against the single plate of the schematic.
    opamp = saved_run["opamp"]
    assert opamp.ca == pytest.approx(mim_capacitance("xca"), rel=0.02, abs=0)
    assert opamp.cb == pytest.approx(mim_capacitance("xcb"), rel=0.02, abs=0)


# Shift of the corner from finite gain

def test_the_shift_from_finite_gbw_is_twice_the_squared_ratio():
    # Butterworth at 2 MHz: the corner moves by -2 (f0/ft)^2 to first order.
    resistance, corner = 10e3, 2e6
    capacitance = 1.0 / (2.0 * math.pi * corner * resistance * math.sqrt(2.0))
    network = model.Network(
        source=1e3, r1=resistance - 1e3, r2=resistance, c1=2.0 * capacitance,
        c_in=1e-18, c_mid=1e-18, c_inp=capacitance,
    )
    frequency = np.logspace(4, 8, 8001)
    ideal = model.ideal_opamp(model.OpAmp(**dict.fromkeys(model.PARAMETERS, 1.0)))
    ideal_f3db = model.filter_f3db_hz(network, ideal, frequency)
    assert model_bench.f3db_shift_pct(ideal_f3db, network, ideal, frequency) == pytest.approx(0.0, abs=1e-6)

    slow = model.ideal_opamp(ideal, unity_gain_hz=80e6)
    shift = model_bench.f3db_shift_pct(model.filter_f3db_hz(network, slow, frequency), network, slow, frequency)
    assert shift == pytest.approx(-200.0 * (corner / 80e6) ** 2, rel=0.1, abs=0)
