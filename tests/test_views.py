import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VERILOG = ROOT / "verilog" / "sakbb.v"
SPICE = ROOT / "circuits" / "sakbb.sp"
LEF = ROOT / "build" / "views" / "sakbb.lef"
POWER = {"vdd": "POWER", "vss": "GROUND"}


def verilog_ports(path, folder, power=True):
    """[(name, direction)] of module sakbb as Icarus Verilog elaborates it."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not on PATH")
    output = Path(folder) / "sakbb.vvp"
    command = [iverilog, "-o", str(output), str(path)]
    if power:
        command.insert(1, "-DUSE_POWER_PINS")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {path}:\n{result.stdout}{result.stderr}")

    ports, inside = [], False
    for line in output.read_text().splitlines():
        if ".scope module" in line:
            inside = '"sakbb"' in line
        match = re.match(r'\s*\.port_info \d+ /(\w+) \d+ "(\w+)";', line)
        if inside and match:
            ports.append((match.group(2), match.group(1)))
    if not ports:
        raise RuntimeError(f"no module sakbb with ports in {path}")
    return ports


def spice_ports(path):
    """Port names of .subckt sakbb, continuation lines included."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(r"^\.subckt\s+sakbb\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise RuntimeError(f"no .subckt sakbb in {path}")
    return [word for word in match.group(1).split() if "=" not in word]


def lef_pins(path):
    """{name: (direction, use)} of every PIN of MACRO sakbb."""
    pins, pin = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = words[1]
            pins[pin] = (None, None)
        elif pin and words[0] == "DIRECTION":
            pins[pin] = (words[1], pins[pin][1])
        elif pin and words[0] == "USE":
            pins[pin] = (pins[pin][0], words[1])
        elif pin and words == ["END", pin]:
            pin = None
    return pins


def disagreements(verilog, spice, lef):
    """Every way in which the three views' ports differ, in words; none for views that agree."""
    found = []
    verilog_names = [name for name, _ in verilog]
    if verilog_names != spice:
        found.append(f"Verilog ports {verilog_names} against the SPICE subcircuit's {spice}")
    if set(lef) != set(spice):
        found.append(f"LEF pins {sorted(lef)} against the SPICE subcircuit's {sorted(spice)}")
    for name, direction in verilog:
        if name in lef and lef[name][0] != direction:
            found.append(f"{name} is {direction} in Verilog and {lef[name][0]} in the LEF")
    for name, (_, use) in lef.items():
        wanted = POWER.get(name, "SIGNAL")
        if use != wanted:
            found.append(f"{name} has USE {use} in the LEF, not {wanted}")
    return found


@pytest.fixture
def lef_text():
    if not LEF.exists():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: run make views first")
    return LEF.read_text()


def views(tmp_path, verilog_text, lef_text, spice_text=None):
    """The disagreements of copies of the views, as given."""
    verilog = tmp_path / "sakbb.v"
    lef = tmp_path / "sakbb.lef"
    spice = tmp_path / "sakbb.sp"
    verilog.write_text(verilog_text)
    lef.write_text(lef_text)
    spice.write_text(spice_text if spice_text is not None else SPICE.read_text())
    return disagreements(verilog_ports(verilog, tmp_path), spice_ports(spice), lef_pins(lef))


def test_views_agree(tmp_path, lef_text):
    assert views(tmp_path, VERILOG.read_text(), lef_text) == []


def test_views_hold_the_five_pins(tmp_path, lef_text):
    assert spice_ports(SPICE) == ["vdd", "vss", "in", "out", "ena"]
    assert verilog_ports(VERILOG, tmp_path) == [
        ("vdd", "INOUT"), ("vss", "INOUT"), ("in", "INPUT"), ("out", "OUTPUT"), ("ena", "INPUT")]
    assert lef_pins(LEF) == {
        "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
        "in": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL"), "ena": ("INPUT", "SIGNAL")}


def test_power_pins_only_under_use_power_pins(tmp_path):
    assert verilog_ports(VERILOG, tmp_path, power=False) == [("in", "INPUT"), ("out", "OUTPUT"), ("ena", "INPUT")]


def test_lef_states_antenna_areas_on_out(lef_text):
    pin = lef_text[lef_text.index("PIN out"):lef_text.index("END out")]
    assert "ANTENNAGATEAREA" in pin
    assert "ANTENNADIFFAREA" in pin


def test_lef_states_the_diode_on_ena(lef_text):
    pin = lef_text[lef_text.index("PIN ena"):lef_text.index("END ena")]
    assert "ANTENNAGATEAREA" in pin
    assert "ANTENNADIFFAREA" in pin


def test_misspelt_verilog_port_fails(tmp_path, lef_text):
    found = views(tmp_path, VERILOG.read_text().replace("output out", "output outp"), lef_text)
    assert any("Verilog ports" in line for line in found)


def test_missing_verilog_port_fails(tmp_path, lef_text):
    text = VERILOG.read_text()
    assert "    input in,\n" in text
    found = views(tmp_path, text.replace("    input in,\n", ""), lef_text)
    assert any("Verilog ports" in line for line in found)


def test_missing_power_pin_fails(tmp_path, lef_text):
    text = VERILOG.read_text()
    assert "    inout vss,\n" in text
    found = views(tmp_path, text.replace("    inout vss,\n", ""), lef_text)
    assert any("Verilog ports" in line for line in found)


def test_misspelt_lef_pin_fails(tmp_path, lef_text):
    found = views(tmp_path, VERILOG.read_text(), lef_text.replace("PIN in\n", "PIN inp\n").replace("END in\n", "END inp\n"))
    assert any("LEF pins" in line for line in found)


def test_wrong_use_fails(tmp_path, lef_text):
    assert "USE GROUND" in lef_text
    found = views(tmp_path, VERILOG.read_text(), lef_text.replace("USE GROUND", "USE SIGNAL"))
    assert found == ["vss has USE SIGNAL in the LEF, not GROUND"]


def test_wrong_direction_fails(tmp_path, lef_text):
    found = views(tmp_path, VERILOG.read_text().replace("input in", "inout in"), lef_text)
    assert found == ["in is INOUT in Verilog and INPUT in the LEF"]


def test_misspelt_spice_port_fails(tmp_path, lef_text):
    spice = SPICE.read_text().replace(".subckt sakbb vdd vss in out ena", ".subckt sakbb vdd gnd in out ena")
    found = views(tmp_path, VERILOG.read_text(), lef_text, spice)
    assert any("SPICE" in line for line in found)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog is not on PATH"):
        verilog_ports(VERILOG, tmp_path)
