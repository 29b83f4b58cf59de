import os
import subprocess
import sys
from pathlib import Path

import pytest

from sakbb import antenna

ROOT = Path(__file__).resolve().parents[1]

# A minimum nfet from the kit's generator with 600 um of met1 on its gate bar and nothing
# else on the gate, about 17 times the kit's met1 ratio of 400
PLANTED = """
import sys
from pathlib import Path

sys.path.insert(0, sys.argv[1])
import kit

kit.GDS = Path(sys.argv[2])
canvas = kit.Canvas("planted")
canvas.generate({"gate": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1))})
bar = canvas.place("gate", 0, 0).top_bars[0]
canvas.rect(kit.MET1, bar.left, bar.top - 140, bar.left + 600000, bar.top)
canvas.write()
"""


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run([python, "-c", PLANTED, str(ROOT / "layout"), str(folder)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "planted.gds"


def run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "sakbb.antenna", *arguments], cwd=cwd,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_long_met1_on_a_minimum_gate_is_a_violation(planted, tmp_path):
    result = run(str(planted), "--work", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 1"]
    assert "Antenna violation detected at plane metal1" in result.stderr
    assert "limit 400" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "sakbb.gds"), "--work", str(tmp_path / "work"))
    assert result.returncode != 0
    assert "violations" not in result.stdout
    assert "is missing" in result.stderr


def test_missing_cell_fails(planted, tmp_path):
    result = run(str(planted), "--cell", "sakbb", "--work", str(tmp_path))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_missing_magic_fails(planted, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError, match="magic is not on PATH"):
        antenna.check(planted, "planted", tmp_path)


def test_output_without_the_end_line_fails():
    with pytest.raises(antenna.AntennaError, match="antennacheck finished"):
        antenna.violations("Running antenna checks.\nAntenna violation detected at plane metal1\n")


def test_reports_are_counted_one_for_each_violation():
    output = """Running antenna checks.
Cell: gate_0
Antenna violation detected at plane metal1
Effective antenna ratio 6866.63 > limit 400
Gate rect (-15 -42) to (15 42)
Antenna rect (-29 -120) to (29 -114)
Antenna violation detected at plane metal2
Effective antenna ratio 512.00 > limit 400
antennacheck finished.
"""
    reports = antenna.violations(output)
    assert len(reports) == 2
    assert reports[0][1] == "Effective antenna ratio 6866.63 > limit 400"
    assert antenna.violations("Running antenna checks.\nantennacheck finished.\n") == []
