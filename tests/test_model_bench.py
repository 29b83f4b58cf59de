import numpy as np
import pytest

from sakbb import model_bench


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
