import pytest

from sakbb import compare

BASE = """# capacitance only
opamp_ol tt: gain_db=65.0, ugf_mhz=92.5
opamp_ol ff_hot: gain_db=63.9, ugf_mhz=102.4
opamp_slew tt: sr_fall_vus=49.5, sr_vus=49.511..71.34
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_moves_are_relative_to_the_base_with_their_sign(tmp_path):
    base = compare.read_record(write(tmp_path, "c.txt", BASE))
    other = compare.read_record(write(tmp_path, "rc.txt", BASE.replace("92.5", "83.25").replace("102.4", "104.96")))
    rows = compare.compare(base, other, ["opamp_ol.ugf_mhz"], 2.0)
    assert [(corner, round(move, 6), within) for _, corner, _, _, move, within in rows] == [
        ("tt", -10.0, False),
        ("ff_hot", 2.5, False),
    ]


def test_a_small_move_either_way_is_within(tmp_path):
    base = compare.read_record(write(tmp_path, "c.txt", BASE))
    for ugf in ("91.6", "93.4"):
        other = compare.read_record(write(tmp_path, "rc.txt", BASE.replace("92.5", ugf)))
        rows = compare.compare(base, other, ["opamp_ol.ugf_mhz"], 2.0)
        assert rows[0][5] and rows[0][1] == "tt"


def test_a_missing_figure_or_corner_fails(tmp_path):
    base = compare.read_record(write(tmp_path, "c.txt", BASE))
    other = compare.read_record(write(tmp_path, "rc.txt", BASE.replace("opamp_ol ff_hot", "opamp_ol ss_cold")))
    with pytest.raises(ValueError, match="ff_hot"):
        compare.compare(base, other, ["opamp_ol.ugf_mhz"], 2.0)
    with pytest.raises(ValueError, match="pm_deg"):
        compare.compare(base, base, ["filter_loop.pm_deg"], 2.0)


def test_a_range_is_not_one_figure(tmp_path):
    base = compare.read_record(write(tmp_path, "c.txt", BASE))
    with pytest.raises(ValueError, match="range"):
        compare.compare(base, base, ["opamp_slew.sr_vus"], 2.0)


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="not a bench"):
        compare.read_record(write(tmp_path, "c.txt", BASE + "ngspice: segmentation fault\n"))
    with pytest.raises(ValueError, match="no figures"):
        compare.read_record(write(tmp_path, "c.txt", "opamp_ol tt: gain_db=, ugf_mhz=92.5\n"))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    base = write(tmp_path, "c.txt", BASE)
    assert compare.main([str(base), str(tmp_path / "none.txt"), "--figures", "opamp_ol.ugf_mhz", "--limit", "2"]) == 1
    assert compare.main([str(base), str(base), "--figures", "opamp_ol.ugf_mhz", "--limit", "2"]) == 0
    assert "2 within 2%, 0 over" in capsys.readouterr().out
